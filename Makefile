# the project's own environment from .ci/setup, first on PATH so that signoff's python3 commands use it too
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test venv layout extracted pytest signoff netcheck pending channel lane bench flow frontend headroom cold-lane design-benches crossed energy lane-scan plots clean

# pytest runs beside the sign-off runs, which leave cores idle while their last runs end
test: venv
	@mkdir -p build/test_logs
	@$(PYTHON) -m pytest -q tests > build/test_logs/pytest.log 2>&1 & tests=$$!; \
	status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; \
	echo "pytest:"; cat build/test_logs/pytest.log; \
	$(MAKE) --no-print-directory netcheck || status=1; \
	exit $$status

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

# Every configuration runs at once, because the front end's alone leaves most cores idle. Each run's output is
# printed whole once all have ended, and any failed run fails the target.
signoff: venv pending extracted
	@mkdir -p build/signoff_logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff_logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff_logs/$$(basename $$config .toml).log; done; \
	exit $$status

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

# the logic through the kit's OpenROAD flow at its slow and fast corners, in build/flow/run
flow:
	bash flow/run.sh run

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

# energy by block at tt, each block's vdd through its own meter
ENERGY_OUT ?= build/energy

energy: venv extracted
	@mkdir -p doc/records
	{ signoff sim benches/energy.toml energy --corner tt --samples 0 -j 1 --out $(ENERGY_OUT) \
	  || echo "energy at tt: signoff sim exited non-zero, see the rows above"; \
	  log=$(ENERGY_OUT)/spec/energy/tt/command.log; \
	  if [ -f $$log ]; then echo "energy tt, every figure of the command:"; grep -E '^[a-z_0-9]+ = ' $$log; fi; \
	} 2>&1 | tee doc/records/energy_tt.txt

design-benches: venv extracted
	@mkdir -p doc/records
	{ for bench in deser4 delay_ripple limiter; do \
	    signoff sim signoff/gabrel.toml $$bench --corner ss --out build/signoff/design_$$bench || echo "$$bench at ss failed"; \
	  done; } 2>&1 | tee doc/records/design_benches_ss.txt

# crossed corners, one file a run so that make -j2 crossed runs two at once
CROSSED_CORNERS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSED_BENCHES := channel pulse_rx limiter delay_line deser4 model lane
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)_$(bench).txt))

crossed_scripts_channel := gabrel/pulse_check.py
crossed_scripts_pulse_rx := $(wildcard gabrel/pulse_rx_bench.py benches/cosim/*)
crossed_scripts_delay_line := gabrel/delay_post.py
crossed_scripts_deser4 := gabrel/deser_post.py
crossed_scripts_model := $(wildcard gabrel/*.py rtl/*.sv model/*.sv tb/*.sv)
crossed_scripts_lane := $(crossed_scripts_model)

# A run is redone when its deck, script or cells change, and the pulse_rx command bench's when any cell does.
# Remove build/crossed to run everything again, e.g. after a change of benches/crossed.toml.
crossed_cells = $(if $(filter pulse_rx model lane,$(1)),$(wildcard spice/*.spice),$(shell sed -n 's|^\.include \.\./\(spice/[a-z_0-9]*\.spice\).*|\1|p' benches/$(1).sp))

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
	{ echo "Written by make crossed on $$(git describe --always --dirty 2>/dev/null || echo 'a tree outside git'). The pulse_rx bench's front end is its extracted layout, every other cell its schematic."; \
	  cat $(CROSSED_RUNS); } | tee doc/records/crossed_corners.txt

# the logic's eye scan with transistor lane runs at a few phase codes and the model at the rest; about two hours
# on two cores, so outside CI. The record and the plot are copied even when the run fails, and the target then fails.
# LANE_SCAN_SOURCES=DIR in the environment takes the logic's, the model's and the testbenches' sources from DIR.
LANE_SCAN_RUN := build/scan/run/spec/lane_scan/tt

lane-scan: venv extracted
	@mkdir -p doc/records doc/plots
	signoff sim benches/lane_scan.toml lane_scan --corner tt -j 1 --out build/scan/run; status=$$?; \
	  test -f $(LANE_SCAN_RUN)/lane_scan_tt.txt || { echo "lane-scan: the run wrote no record" >&2; exit 1; }; \
	  cp $(LANE_SCAN_RUN)/lane_scan_tt.txt doc/records/lane_scan_tt.txt; \
	  if [ -f $(LANE_SCAN_RUN)/contour_lane_tt.png ]; then cp $(LANE_SCAN_RUN)/contour_lane_tt.png doc/plots/; \
	  else echo "lane-scan: the run drew no contour" >&2; status=1; fi; \
	  exit $$status

# drawn from the sign-off run in build/signoff, named by the checked-out commit
RUN_NAME = sign-off run of $(shell git rev-parse --short HEAD)
SIGNED = build/signoff/gabrel/spec

plots:
	$(PYTHON) -m gabrel.plot_channel
	$(foreach corner,tt ss ff,$(PYTHON) -m gabrel.plot_eye $(SIGNED)/lane/$(corner) --output doc/plots/eye_limiter_$(corner).png \
	  --run "transistor lane at $(corner), extracted front end, $(RUN_NAME)";)
	$(PYTHON) -m gabrel.plot_training $(SIGNED)/model/tt/model/trace.txt --run "model at tt, $(RUN_NAME)"
	$(PYTHON) -m gabrel.plot_contour $(SIGNED)/model/tt/model/train.log --run "model eye scan at tt, $(RUN_NAME)"
	$(PYTHON) -m gabrel.plot_contour_corners --run "model eye scan, tb/train.sv seed 1, $(RUN_NAME)" --output doc/plots/contour_corners.png \
	  $(foreach corner,tt ss ff,$(corner)=$(SIGNED)/model/$(corner)/model/train.log)
	$(PYTHON) -m gabrel.plot_layout build/layout/pulse_frontend.gds doc/plots/layout_frontend.png

clean:
	rm -rf build spec/values.csv
