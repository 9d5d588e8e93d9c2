PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/asdm.toml

# one BLAS thread, because the model's matrices are tiny and CI has two cores
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all layout asdm benches crossings decision tables passives loop symbols model test pytest signoff checks check-passives check-rings clean

all: layout asdm benches model

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
layout: $(VENV)/installed
	$(PY) -m liclayout build --out build/primitives

# BLOCKS FROM THE PRIMITIVES (netlisted by xschem from xschem/NAME.sch, described in liclayout/layout/NAME.py)
BLOCKS := ota schmitt dac outbuf
asdm: $(BLOCKS:%=asdm-%)

asdm-%: $(VENV)/installed
	$(PY) -m liclayout block --schematic xschem/$*.sch --out build/asdm

# OTA TESTBENCH DECKS (netlisted by xschem from xschem/tb/tb_*.sch)
benches: $(VENV)/installed
	$(PY) -m liclayout benches --out build/asdm/benches

# OTA AT THE CROSSINGS (outside CI: ota_int and ota_cm on the extracted OTA, not a sign-off)
CROSSINGS := ss_fast_supply,ff_slow_supply,ss_low_passives_cold,ss_low_passives_hot,ff_high_passives_hot
crossings: asdm benches
	signoff sim benches/ota/crossings.toml ota_int ota_cm -j 2 --corner $(CROSSINGS) --out build/crossings

# DECISION PATH OUTSIDE CI (the Schmitt trigger, DAC and buffer benches at the crossings and the DAC's power-up, extracted, not a sign-off)
DECISION_CROSSINGS := $(CROSSINGS),tt_slow_supply,tt_fast_supply
LOCKED := tt,ss_cold,ss_hot,ff_cold,ff_hot
decision: asdm benches
	signoff sim benches/decision/decision.toml schmitt dac outbuf -j 2 --corner $(DECISION_CROSSINGS) --out build/decision/crossings
	signoff sim benches/decision/decision.toml dac_powerup -j 2 --corner $(LOCKED) --out build/decision/powerup

# GM/ID AND ON-RESISTANCE TABLES (committed; they need ngspice and the kit, so only this target remakes them)
tables: $(VENV)/installed
	$(PY) -m liclayout.sizing.gmid --out liclayout/sizing/tables
	$(PY) -m liclayout.sizing.ron --out liclayout/sizing/tables

# PASSIVES OF THE INTEGRATOR (committed; ngspice on the primitive cells at every passive corner)
passives: layout
	$(PY) -m liclayout.sizing.passives --cells build/primitives/spice --out liclayout/sizing/tables/passives.csv

# LOOP TABLE (exits non-zero on a missed row)
loop: $(VENV)/installed
	mkdir -p build/loop
	$(PY) -m liclayout.sizing.loop --model > build/loop/table.md; status=$$?; cat build/loop/table.md; exit $$status

# XSCHEM SYMBOLS (committed, and compared with a fresh build by the tests)
symbols: $(VENV)/installed
	$(PY) -m liclayout symbols --out xschem

# BEHAVIOURAL MODEL
model: $(VENV)/installed
	mkdir -p build/model
	$(PY) -m liclayout.model.paper > build/model/paper.txt; status=$$?; cat build/model/paper.txt; exit $$status

# TESTS AND SIGN-OFF
test: pytest signoff checks

pytest: $(VENV)/installed
	$(PY) -m pytest -q

signoff: layout asdm benches
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# OWN LAYOUT CHECKS
checks: check-passives check-rings

check-passives: layout
	signoff extract signoff/primitives.toml $$($(PY) -m liclayout.checks.passives --list)
	$(PY) -m liclayout.checks.passives --extracted build/extracted

check-rings: layout
	$(PY) -m liclayout.checks.rings build/primitives/gds/lic_*_ring.gds build/primitives/gds/lic_dnwell_*.gds

clean:
	rm -rf build
