PYTHON ?= python3

.PHONY: deps tables sizing layout

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest klayout

tables:
	$(PYTHON) -m sizing.sweep --out build/sizing

sizing:
	$(PYTHON) -m sizing.report --tables build/sizing --work build/sizing/check --out doc/sizing_report.rst

TRACK_RUN = build/signoff/gazelle.sim.track/spec/track/tt_027C_1v80

.PHONY: main test

main: deps layout logic
	signoff sim signoff/gazelle.toml track --corner tt_027C_1v80
	$(PYTHON) benches/plot_track.py $(TRACK_RUN)/track.dat build/track_tt.png
	signoff sim signoff/front.toml chain --corner tt_027C_1v80

test: deps tables sizing layout logic
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# The model alone, on the parameters that the model bench extracted at tt and its hold delay there.
MODEL_PARAMETERS ?= model/parameters_tt.txt
MODEL_HOLD_DELAY ?= 0.9984e-9

.PHONY: model

model:
	$(PYTHON) benches/model.py --alone $(MODEL_PARAMETERS) build/model $(MODEL_HOLD_DELAY)

.PHONY: layout plots

layout:
	$(PYTHON) layout/gazelle_core.py build/layout/gazelle_core.gds
	klayout -zz -r layout/core_png.py -rd gds=build/layout/gazelle_core.gds -rd png=build/layout/gazelle_core.png

# The datasheet's curves and tables come from the whole run unless other run folders are given.
# SCHEMATIC_RUN, a whole run on the schematic, adds its table when set.
SHEET_RUN ?= build/signoff/gazelle
SETTLE_CORNER ?= ss_m20C_1v62
SCHEMATIC_RUN ?=

plots: layout
	cp build/layout/gazelle_core.png doc/core_layout.png
	$(PYTHON) doc/plots.py --run $(SHEET_RUN) --settle $(SHEET_RUN)/spec/settle/$(SETTLE_CORNER) --out doc
	$(PYTHON) doc/tables.py --run "Every row at every corner in $(SHEET_RUN)" $(SHEET_RUN)/spec \
	  $(if $(SCHEMATIC_RUN),--run "Every row at every corner in $(SCHEMATIC_RUN)" $(SCHEMATIC_RUN)/spec) \
	  --model tt_027C_1v80 $(SHEET_RUN)/spec/model/tt_027C_1v80 \
	  --gds "Drawn core, build/layout/gazelle_core.gds" build/layout/gazelle_core.gds --out doc/datasheet_tables.rst

CROSSING_BENCHES = startup loop clockgen switch_ron ota track settle
CROSSING_CORNERS = ss_m20C_1v98 ff_085C_1v62 sf_027C_1v80 fs_027C_1v80 ss_085C_1v62_rc_low ff_m20C_1v98_rc_high
CROSSING_JOBS = 2

.PHONY: crossings

# Two runs at a time, one folder and one log for each bench at each crossing. Every run goes ahead even
# after a miss, and the target fails at the end if any run missed a row or could not run.
crossings:
	mkdir -p $(addprefix build/crossings/,$(CROSSING_BENCHES))
	date -u +%Y-%m-%dT%H:%MZ > build/crossings/started
	status=0; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done \
	  | xargs -n 2 -P $(CROSSING_JOBS) sh -c 'signoff sim crossings/gazelle_crossings.toml $$0 --corner $$1 -j 1 --out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1' \
	  || status=$$?; \
	date -u +%Y-%m-%dT%H:%MZ > build/crossings/finished; \
	tail -n +1 build/crossings/*/*.log; \
	exit $$status

# The stage's logic: Yosys onto the kit's cells, then its SPICE netlist on the kit's own cell netlists.
LOGIC_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic

logic:
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c logic/synth.tcl
	$(PYTHON) logic/spice_netlist.py build/logic/gazelle_mdac_logic.v $(LOGIC_KIT_SPICE) build/logic/gazelle_mdac_logic.spice
