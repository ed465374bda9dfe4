PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test pytest signoff pending channel lane bench plots clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending (open items, each with its reason):"
	@cat signoff/pending

channel:
	$(PYTHON) -m gabrel.channel

bench:
	signoff sim signoff/gabrel.toml $(BENCH) --corner $(CORNER)

lane:
	signoff sim signoff/gabrel.toml lane --corner $(CORNER)

plots:
	$(PYTHON) -m gabrel.plot_channel

clean:
	rm -rf build spec/values.csv
