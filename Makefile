PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/codgm3.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CORNERS := ss_hot,ff_cold,ss_cold
JOBS ?= 8
export PYTHONPATH := $(CURDIR)

.PHONY: all gdec gmid dc plots typ corners mc pytest logic signoff test clean

all: gdec

# DECODER
gdec: build/gdec/gdec.spice

build/gdec/gdec.spice: rtl/gdec.sv rtl/gdec.tcl codgm3/gdec_netlist.py
	mkdir -p build/gdec
	yosys -q -c rtl/gdec.tcl -l build/gdec/yosys.log > /dev/null
	$(PYTHON) -m codgm3.gdec_netlist build/gdec/gdec.json $@

# DESIGN DATA
gmid:
	$(PYTHON) -m codgm3.gmid

dc:
	$(PYTHON) -m codgm3.dc

# Plots of the design notes, from the last signoff run and the gm/ID tables
plots:
	$(PYTHON) -m codgm3.plots --runs build/signoff/codgm3/spec --out doc/plots

# RF RUNS
typ: gdec
	$(SIGNOFF) sim $(CONFIG) twotone ac noise --corner tt -j 3 --out build/signoff/typ

corners: gdec
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) twotone ac noise --corner $(OTHER_CORNERS) -j $(JOBS) --out build/signoff/corners \
		2>&1 | tee runs/corners.txt

mc: gdec
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 10 -j $(JOBS) --out build/signoff/mc \
		2>&1 | tee runs/mc.txt

# TESTS
pytest: gdec
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

logic: gdec
	$(PYTHON) benches/logic.py

signoff: gdec
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: pytest logic signoff

clean:
	rm -rf build
