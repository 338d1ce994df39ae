PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/codgm3.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CORNERS := ss_hot,ff_cold,ss_cold,ff_hot_lowv
JOBS ?= 8
export PYTHONPATH := $(CURDIR)

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

CAPS_CORNER ?= ss_cold
CAPS_CODE ?= 8

.PHONY: all gdec ctrl flow model datasheet core extracted core-plot core-rc caps gmid dc plots typ corners mc crossings pytest logic signoff test clean

all: gdec ctrl core extracted

# DECODER
gdec: build/gdec/gdec.spice

build/gdec/gdec.spice: rtl/gdec.sv rtl/gdec.tcl codgm3/gdec_netlist.py
	mkdir -p build/gdec
	yosys -q -c rtl/gdec.tcl -l build/gdec/yosys.log > /dev/null
	$(PYTHON) -m codgm3.gdec_netlist build/gdec/gdec.json $@

# CONTROL REGISTERS
ctrl: build/ctrl/codgm3_ctrl.spice

build/ctrl/codgm3_ctrl_netlist.v build/ctrl/codgm3_ctrl.json &: rtl/codgm3_ctrl.sv rtl/ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -c rtl/ctrl.tcl -l build/ctrl/yosys.log > /dev/null

build/ctrl/codgm3_ctrl.spice: build/ctrl/codgm3_ctrl.json codgm3/gdec_netlist.py
	$(PYTHON) -m codgm3.gdec_netlist build/ctrl/codgm3_ctrl.json $@

# CASCADE MODEL
# Filled at tt at both temperature ends and 27 C, which lets it interpolate any temperature between them
MODEL_INPUTS := build/gdec/gdec.spice build/extracted/dmgtr_merged.spice $(wildcard cells/*.spice) top/codgm3.spice \
	$(wildcard benches/common/*.spice) benches/model.py codgm3/model.py codgm3/measure.py codgm3/trim.py

model: build/model/model.json

build/model/model.json: $(MODEL_INPUTS)
	rm -rf build/model
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=-40,27,105 -j 3 --out build/model/runs
	$(PYTHON) -m codgm3.model build/model/runs/spec/model/tt_temp_* --out $@

# DATASHEET
# Reads the last sign-off run and the model summary; it never runs the sign-off
datasheet: build/model/model.json
	$(PYTHON) -m codgm3.datasheet --run build/signoff/codgm3 --model build/model/model.json --out doc
	$(PYTHON) benches/ctrlpath.py --plot build/signoff/codgm3/spec/ctrlpath/tt doc/plots/ctrl_step.png

# STOCK FLOW
flow:
	$(PYTHON) benches/flow.py build/flow

# DRAWN CORE
core: build/core/dmgtr.gds

build/core/dmgtr.gds: layout/dmgtr.tcl
	mkdir -p build/core
	cd build/core && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/dmgtr.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s $@

# Magic's extraction with the fingers of each transistor merged, which the benches simulate
extracted: build/extracted/dmgtr_merged.spice

build/extracted/dmgtr_merged.spice: build/core/dmgtr.gds cells/dmgtr.spice codgm3/fingers.py
	$(PYTHON) -m codgm3.config signoff/dmgtr.toml build/extracted/magic.toml
	$(SIGNOFF) extract build/extracted/magic.toml dmgtr
	$(PYTHON) -m codgm3.fingers build/extracted/dmgtr.spice $@

core-plot: core
	$(KLAYOUT_PYTHON) -m codgm3.core_plot build/core/dmgtr.gds doc/plots/dmgtr_core.png

# Steps at ss_hot on the RC extraction of the core against the C-only one, outside CI
core-rc: gdec core extracted
	mkdir -p runs
	$(PYTHON) -m codgm3.wiring --corner ss_hot 2>&1 | tee runs/core_rc.txt

# Capacitance of the drawn core on the balun outputs and its own outputs, schematic against extraction
caps: gdec core extracted
	mkdir -p runs
	$(PYTHON) -m codgm3.capacitance --corner $(CAPS_CORNER) --code $(CAPS_CODE) | tee runs/capacitance_$(CAPS_CORNER).txt

# DESIGN DATA
gmid:
	$(PYTHON) -m codgm3.gmid

dc:
	$(PYTHON) -m codgm3.dc

# Plots of the design notes, from the last signoff run and the gm/ID tables
plots:
	$(PYTHON) -m codgm3.plots --runs build/signoff/codgm3/spec --out doc/plots

# RF RUNS
typ: gdec ctrl core extracted
	$(SIGNOFF) sim $(CONFIG) twotone ac noise --corner tt --samples 0 -j 3 --out build/signoff/typ

corners: gdec core extracted
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) twotone ac noise --corner $(OTHER_CORNERS) -j $(JOBS) --out build/signoff/corners \
		2>&1 | tee runs/corners.txt

mc: gdec core extracted
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) twotone bias --corner tt,ss_cold -j $(JOBS) --out build/signoff/mc \
		2>&1 | tee runs/mc.txt

# The whole chain's shortest benches once over the 24-point grid, outside CI
crossings: gdec core extracted
	$(PYTHON) -m codgm3.crossings --jobs $(JOBS)

# TESTS
pytest: gdec ctrl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

logic: gdec ctrl
	$(PYTHON) benches/logic.py

signoff: gdec ctrl core extracted
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: pytest logic signoff

clean:
	rm -rf build
