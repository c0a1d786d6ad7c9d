# feedforward-domino build

CELLS := npg_dly_1 npg_or8_1 fk_or8_1 dlyhf4_1
DOMINO := npg_or8_1 fk_or8_1
CORNERS := tt ss ff
CONFIG := signoff/feedforward-domino.toml
PYTHON := .venv/bin/python

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

GDS := $(CELLS:%=build/gds/%.gds)
DESCRIPTIONS := $(wildcard char/*.py cells/*/cell.py)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/feedforward_domino_$(corner).lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheet/%.md)
REJECT := $(foreach corner,$(CORNERS),$(DOMINO:%=build/reject/$(corner)/%.reject.json))
BLOCK_FLOW := build/block-flow
BLOCK_RESULTS := $(BLOCK_FLOW)/results/ihp-sg13g2/feedforward_block/base

.PHONY: all cells views study test signoff block probe clean
.SECONDEXPANSION:

all: cells block

cells: $(GDS) $(LEF) $(EXTRACTED) $(LIBS) $(REJECT) $(VERILOG) $(DATASHEETS)

# Python environment
$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Layout
build/gds/%.gds: cells/$$*/$$*.py layout/template.py layout/devices.py layout/access.py layout/wiring.py | $(PYTHON)
	$(PYTHON) cells/$*/$*.py $@

build/lef/%.lef: build/gds/%.gds layout/lef.py | $(PYTHON)
	$(PYTHON) -m layout.lef $< cells/$*/$*.py $@

# Extraction by the sign-off tool, the netlist that everything is characterised on
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice $(CONFIG)
	signoff extract $(CONFIG) $*

# Characterisation, all cells and corners in one pool of jobs
$(LIBS) &: $(EXTRACTED) $(LEF) $(DESCRIPTIONS) | $(PYTHON)
	$(PYTHON) -m char.characterise --cells $(CELLS) --corners $(CORNERS) \
	  --netlists build/extracted --lef build/lef --work build/char --out build/lib

# Noise limits of the domino gates, for their datasheets
$(REJECT) &: $(DOMINO:%=build/extracted/%.spice) $(DOMINO:%=cells/%/cell.py) char/reject.py char/cells.py char/corners.py \
  char/ngspice.py | $(PYTHON)
	$(PYTHON) -m char.reject --cells $(DOMINO) --corners $(CORNERS) \
	  --netlists build/extracted --work build/reject-work --out build/reject

build/verilog/%.v: build/lib/tt/feedforward_domino_tt.lib $(DESCRIPTIONS) | $(PYTHON)
	$(PYTHON) -m char.verilog --cells $* --lib $< --out build/verilog

build/datasheet/%.md: $(LIBS) $(LEF) $(DESCRIPTIONS) | $(PYTHON)
	$(PYTHON) -m char.datasheet --cell $* --libs $(LIBS) --lef build/lef/$*.lef --out $@

# A domino datasheet also draws one evaluation, build/datasheet/NAME.svg
$(DOMINO:%=build/datasheet/%.md): build/datasheet/%.md: $(LIBS) $(LEF) $(REJECT) build/extracted/%.spice cells/%/sizing.md \
  cells/%/reject.toml cells/%/sheet.toml study/kit_comparison.py $(DESCRIPTIONS) | $(PYTHON)
	$(PYTHON) -m char.domino_sheet --cell $* --libs $(LIBS) --lef build/lef/$*.lef --sizing cells/$*/sizing.md \
	  --reject build/reject --netlist build/extracted/$*.spice --out $@

# Routed block, run from scratch each time because ORFS does not track the Tcl hooks
block: build/block/6_final.gds

build/block/6_final.gds: $(GDS) $(LEF) $(LIBS) $(wildcard block/*.v block/*.sdc block/*.tcl block/*.mk)
	rm -rf $(BLOCK_FLOW)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(CURDIR)/$(BLOCK_FLOW) NUM_CORES=$(shell nproc) OR_SEED=42 \
	  ROW_CELLS="$(CELLS)"
	mkdir -p build/block
	cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb
	cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds

# PDKMaster probe, in a virtual environment of its own
PROBE_VENV := build/probe-venv

$(PROBE_VENV)/.installed: requirements-probe.txt
	python3 -m venv $(PROBE_VENV)
	$(PROBE_VENV)/bin/pip install --no-cache-dir -r requirements-probe.txt
	touch $@

probe: $(PROBE_VENV)/.installed
	$(PROBE_VENV)/bin/python layout/probe_flexcell.py

# Copy built views over the committed ones
views: cells
	cp $(LEF) lef/
	$(foreach corner,$(CORNERS),cp build/lib/$(corner)/feedforward_domino_$(corner).lib lib/;)
	$(foreach cell,$(CELLS),cp build/verilog/$(cell).v build/datasheet/$(cell).md cells/$(cell)/;)
	$(foreach cell,$(DOMINO),cp build/datasheet/$(cell).svg cells/$(cell)/;)

# Comparison with the kit, from the committed Liberty and the stated reject amplitudes
study: $(REJECT) | $(PYTHON)
	$(PYTHON) study/kit_comparison.py

# Tests: own unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff:
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
