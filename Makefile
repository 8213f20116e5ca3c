PYTHON ?= python3

.PHONY: deps tables sizing

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest

tables:
	$(PYTHON) -m sizing.sweep --out build/sizing

sizing:
	$(PYTHON) -m sizing.report --tables build/sizing --work build/sizing/check --out doc/sizing_report.rst

TRACK_RUN = build/signoff/gazelle.sim.track/spec/track/tt_027C_1v80

.PHONY: main test

main: deps
	signoff sim signoff/gazelle.toml track --corner tt_027C_1v80
	$(PYTHON) benches/plot_track.py $(TRACK_RUN)/track.dat build/track_tt.png

test: deps tables sizing
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
