# the project's own environment from .ci/setup, first on PATH so that signoff's python3 commands use it too
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test venv layout extracted pytest signoff netcheck pending channel lane bench frontend headroom cold-lane design-benches crossed plots clean

test: pytest signoff netcheck

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn front end; Magic reads the script from a relative path, so that a planted copy of the project builds its own
layout: build/layout/pulse_frontend.gds

build/layout/pulse_frontend.gds: layout/pulse_frontend.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pulse_frontend.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@, see build/layout/magic.log" >&2; tail -20 build/layout/magic.log; exit 1; }

# its netlist for simulation: Magic's extraction after the match, each group of parallel fingers as one device
extracted: build/layout/pulse_frontend.spice

build/layout/pulse_frontend.spice: build/layout/pulse_frontend.gds gabrel/merge_devices.py
	rm -f $@ build/extracted/pulse_frontend.spice
	signoff extract layout/extract.toml pulse_frontend
	python3 -m gabrel.merge_devices build/extracted/pulse_frontend.spice $@

venv:
	@test -x $(PYTHON) || { echo "no $(PYTHON): run bash .ci/setup first" >&2; exit 1; }

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv pending extracted
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# the lane decks as the sign-off run wrote and ran them, at every corner
netcheck: venv
	$(PYTHON) -m gabrel.netcheck $(sort $(wildcard build/signoff/gabrel/spec/lane/*/lane.sp) build/signoff/gabrel/spec/lane/tt/lane.sp)

pending:
	@echo "signoff/pending (open items, each with its reason):"
	@cat signoff/pending

channel:
	$(PYTHON) -m gabrel.channel

bench: venv extracted
	signoff sim signoff/gabrel.toml $(BENCH) --corner $(CORNER)

lane: venv extracted
	signoff sim signoff/gabrel.toml lane --corner $(CORNER)

# the front end's eye on its extraction; SCHEMATIC=1 runs its schematic instead, as before it is drawn
frontend: venv extracted
	signoff sim signoff/frontend.toml frontend --corner $(CORNER)$(if $(SCHEMATIC), --schematic)

headroom: venv extracted
	@mkdir -p doc/records
	{ for bench in pulse_rx limiter; do \
	    signoff sim signoff/gabrel.toml $$bench --corner ss --at vdd=1.68 --samples 0 --out build/signoff/trough_$$bench || echo "$$bench at the trough failed"; \
	    signoff sim signoff/gabrel.toml $$bench --corner ss --at temp=0 --at vdd=1.68 --samples 0 --out build/signoff/cold_$$bench || echo "$$bench at cold ss failed"; \
	  done; } 2>&1 | tee doc/records/headroom_ss.txt

cold-lane: venv extracted
	@mkdir -p doc/records
	{ signoff sim signoff/gabrel.toml lane --corner ss --at temp=0 --out build/signoff/cold_lane || echo "lane at cold ss: signoff sim exited non-zero, see the rows above"; \
	} 2>&1 | tee doc/records/lane_cold_ss.txt

design-benches: venv extracted
	@mkdir -p doc/records
	{ for bench in deser4 delay_ripple limiter; do \
	    signoff sim signoff/gabrel.toml $$bench --corner ss --out build/signoff/design_$$bench || echo "$$bench at ss failed"; \
	  done; } 2>&1 | tee doc/records/design_benches_ss.txt

# crossed corners, one file a run so that make -j2 crossed runs two at once
CROSSED_CORNERS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSED_BENCHES := channel pulse_rx limiter delay_line deser4
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)_$(bench).txt))

crossed_scripts_channel := gabrel/pulse_check.py
crossed_scripts_pulse_rx := $(wildcard gabrel/pulse_rx_bench.py benches/cosim/*)
crossed_scripts_delay_line := gabrel/delay_post.py
crossed_scripts_deser4 := gabrel/deser_post.py

# A run is redone when its deck, script or cells change, and the pulse_rx command bench's when any cell does.
# Remove build/crossed to run everything again, e.g. after a change of benches/crossed.toml.
crossed_cells = $(if $(filter pulse_rx,$(1)),$(wildcard spice/*.spice),$(shell sed -n 's|^\.include \.\./\(spice/[a-z_0-9]*\.spice\).*|\1|p' benches/$(1).sp))

define crossed_run
build/crossed/$(1)_$(2).txt: signoff/gabrel.limits.toml $(wildcard benches/$(2).sp) $(crossed_scripts_$(2)) $(call crossed_cells,$(2)) build/layout/pulse_frontend.spice | venv
	@mkdir -p build/crossed
	{ signoff sim benches/crossed.toml $(2) --corner $(1) --samples 0 -j 1 --out build/crossed/$(1)_$(2) \
	  || echo "$(2) at $(1): signoff sim exited non-zero, see the rows above"; \
	  log=build/crossed/$(1)_$(2)/spec/$(2)/$(1)/command.log; \
	  if [ -f $$$$log ]; then echo "$(2) $(1), every figure of the command:"; grep -E '^[a-z_0-9]+ = ' $$$$log; fi; } > $$@.part 2>&1
	mv $$@.part $$@
endef
$(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),$(eval $(call crossed_run,$(corner),$(bench)))))

crossed: $(CROSSED_RUNS)
	@mkdir -p doc/records
	cat $(CROSSED_RUNS) | tee doc/records/crossed_corners.txt

plots:
	$(PYTHON) -m gabrel.plot_channel
	$(PYTHON) -m gabrel.plot_eye build/signoff/gabrel/spec/lane/tt --run "transistor lane at tt, extracted front end, sign-off run"
	$(PYTHON) -m gabrel.plot_layout build/layout/pulse_frontend.gds doc/plots/layout_frontend.png

clean:
	rm -rf build spec/values.csv
