PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test pytest signoff pending channel lane bench headroom cold-lane design-benches plots clean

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

headroom:
	@mkdir -p doc/records
	{ for bench in pulse_rx limiter; do \
	    signoff sim signoff/gabrel.toml $$bench --corner ss --at vdd=1.68 --samples 0 --out build/signoff/trough_$$bench || echo "$$bench at the trough failed"; \
	    signoff sim signoff/gabrel.toml $$bench --corner ss --at temp=0 --at vdd=1.68 --samples 0 --out build/signoff/cold_$$bench || echo "$$bench at cold ss failed"; \
	  done; } 2>&1 | tee doc/records/headroom_ss.txt

cold-lane:
	@mkdir -p doc/records
	{ signoff sim signoff/gabrel.toml lane --corner ss --at temp=0 --out build/signoff/cold_lane || echo "lane at cold ss: signoff sim exited non-zero, see the rows above"; \
	} 2>&1 | tee doc/records/lane_cold_ss.txt

design-benches:
	@mkdir -p doc/records
	{ for bench in deser4 delay_ripple limiter; do \
	    signoff sim signoff/gabrel.toml $$bench --corner ss --out build/signoff/design_$$bench || echo "$$bench at ss failed"; \
	  done; } 2>&1 | tee doc/records/design_benches_ss.txt

plots:
	$(PYTHON) -m gabrel.plot_channel
	$(PYTHON) -m gabrel.plot_eye build/signoff/gabrel/spec/lane/tt --run "transistor lane at tt, schematic, sign-off run"

clean:
	rm -rf build spec/values.csv
