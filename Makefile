# duclay: layouts, netlists and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
SIGNOFF ?= signoff

.PHONY: all gds netlist test pytest signoff pending clean

all: gds

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

gds netlist: $(VENV)/installed
	$(PY) -m duclay.build $(BUILD)

test: pytest signoff pending

pytest: $(VENV)/installed gds
	$(PY) -m pytest -q

# SIGNOFF OPEN exits 0 and leaves its rows on signoff/pending; FAIL stops the run
signoff: gds
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/strongarm.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf $(BUILD)
