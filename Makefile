# duclay: layouts, netlists and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
SIGNOFF ?= signoff

.PHONY: all gds netlist test pytest signoff check twin-caps offset-check pending clean

all: gds

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

gds netlist: $(VENV)/installed
	$(PY) -m duclay.build $(BUILD)

test: pytest check signoff twin-caps offset-check pending

pytest: $(VENV)/installed gds
	$(PY) -m pytest -q

# own layout check on the GDS and intent files already built; it never rebuilds them,
# so the planted cases of signoff's faults check reach it damaged
check: $(VENV)/installed
	$(PY) -m duclay.check $(BUILD)

# SIGNOFF OPEN exits 0 and leaves its rows on signoff/pending; FAIL stops the run
signoff: gds
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/strongarm.toml

# wiring capacitance of the twin nets, and of the budget nets against their shares, from the
# netlists that sign-off has just extracted
twin-caps: $(VENV)/installed
	$(PY) -m duclay.twincap $(BUILD)/signoff/primitives/netlists $(BUILD)/signoff/strongarm/netlists $(BUILD)/intent

# the Pelgrom estimate against the Monte Carlo that sign-off has just run
offset-check: $(VENV)/installed
	$(PY) -m duclay.offset_check $(BUILD)/signoff/strongarm/report.json

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf $(BUILD)
