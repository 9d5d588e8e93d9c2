PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/asdm.toml

.PHONY: all layout test pytest signoff clean

all: layout

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
layout: $(VENV)/installed
	$(PY) -m liclayout build --out build/primitives

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: $(VENV)/installed
	$(PY) -m pytest -q

# A run passes only when its last line is SIGNOFF PASS or SIGNOFF OPEN.
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		mkdir -p build/logs; \
		signoff run $$config 2>&1 | tee build/logs/signoff-$$name.txt; \
		last=$$(tail -n 1 build/logs/signoff-$$name.txt); \
		case "$$last" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "make: $$config did not pass: $$last"; status=1 ;; \
		esac; \
	done; \
	exit $$status

clean:
	rm -rf build
