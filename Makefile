PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/asdm.toml

.PHONY: all layout test pytest signoff clean

all: layout

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
layout: $(VENV)/installed
	$(PY) -m liclayout build --out build/primitives

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: $(VENV)/installed
	$(PY) -m pytest -q

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
