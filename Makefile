PYTHON ?= python3

.PHONY: tables sizing

tables:
	$(PYTHON) -m sizing.sweep --out build/sizing

sizing:
	$(PYTHON) -m sizing.report --tables build/sizing --work build/sizing/check --out doc/sizing_report.rst
