# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off the felane library
# ----------------------------------------------------------------------------

SHELL           := /bin/bash
.SHELLFLAGS     := -eu -o pipefail -c
.DEFAULT_GOAL   := all
.DELETE_ON_ERROR:

CELLS           := $(sort $(basename $(notdir $(wildcard felane/sticks/*.toml))))
LAYOUT_CODE     := felane/template.py $(wildcard felane/layout/*.py)
SCHEMATIC_CODE  := $(wildcard felane/schematic/*.py)
CURRENT_CODE    := felane/characterise/__init__.py felane/characterise/corners.py \
                   felane/characterise/currents.py felane/characterise/currents.toml \
                   felane/layout/sizes.py cells/bias_mirror.spice
LIBERTY_CODE    := felane/characterise/__init__.py felane/characterise/corners.py \
                   felane/characterise/liberty.py felane/characterise/verilog.py

VENV            := .venv
VENV_HDL        := .venv-hdl21
VENV_STAMP      := $(VENV)/.felane-setup
VENV_HDL_STAMP  := $(VENV_HDL)/.felane-setup
PYTHON          := $(VENV)/bin/python
PYTHON_HDL      := $(VENV_HDL)/bin/python
PIP_FLAGS       := --disable-pip-version-check -q

KIT_KLAYOUT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS             := $(CELLS:%=build/gds/%.gds)
CURRENTS        := $(CELLS:%=build/currents/%.json)
LEF             := build/lef/felane_site.lef $(CELLS:%=build/lef/%.lef)
TECH_LEF        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_MAP         := $(KIT_KLAYOUT)/tech/sg13g2.map
BLOCK_THREADS   := 2
CORNERS         := tt slow fast
LIBERTY         := $(CORNERS:%=build/lib/felane_%.lib)
CHARACTERISED   := build/lib/.characterised

# qcml_latch is drawn and signed off, but its latch runs on the RC netlist
# take about 20 minutes of one core a corner, more than CI holds beside its
# benches, so it has no Liberty or Verilog yet (signoff/pending).
UNCHARACTERISED := qcml_latch
LIBERTY_CELLS   := $(filter-out $(UNCHARACTERISED),$(CELLS))
LIBERTY_JOBS    := 2
SIGNOFF_VALUES  := build/signoff/felane/spec/values.csv

# A PDK variable left in the shell by another project must not reach the
# tools, so it is pinned to this kit.
export PDK      := ihp-sg13g2

.PHONY: all test setup views update-views schematics currents layout lef \
        doc-template characterise unit block signoff cross budget clean

# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

all:
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory characterise
	$(MAKE) --no-print-directory block
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory cross

test:
	@for stage in setup views characterise unit block signoff cross; do \
	  start=$$(date +%s); \
	  status=0; \
	  $(MAKE) --no-print-directory $$stage || status=$$?; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	  if [ $$status -ne 0 ]; then echo "stage $$stage failed" >&2; exit $$status; fi; \
	done

views: schematics currents layout lef doc-template

# ----------------------------------------------------------------------------
# Virtual environments
# ----------------------------------------------------------------------------

# CI runs with an empty HOME, where pyenv shims may not resolve, so the
# interpreter is also looked up under PYENV_ROOT.
define make_venv
@if [ ! -x $(1)/bin/python ]; then \
	  python=$$(command -v python3.11 || true); \
	  "$$python" -V >/dev/null 2>&1 || \
	    python=$$(ls -d $${PYENV_ROOT:-/root/.pyenv}/versions/3.11*/bin/python3.11 2>/dev/null | tail -n 1 || true); \
	  if [ -z "$$python" ]; then echo "python3.11 not found" >&2; exit 1; fi; \
	  echo "$$python -m venv $(1)"; \
	  "$$python" -m venv $(1); \
	fi
endef

setup: $(VENV_STAMP) $(VENV_HDL_STAMP)

$(VENV_STAMP): requirements.txt
	$(call make_venv,$(VENV))
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt
	@touch $@

$(VENV_HDL_STAMP): felane/schematic/requirements.txt
	$(call make_venv,$(VENV_HDL))
	$(PYTHON_HDL) -m pip install $(PIP_FLAGS) -r felane/schematic/requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

schematics: build/cells/.exported

build/cells/.exported: $(SCHEMATIC_CODE) | $(VENV_HDL_STAMP)
	@rm -rf build/cells
	@mkdir -p build/cells
	$(PYTHON_HDL) -m felane.schematic.export --out build/cells
	@touch $@

# ----------------------------------------------------------------------------
# Terminal currents
# ----------------------------------------------------------------------------

# Operating points of the committed schematic at the stress corners, two
# ngspice runs at a time, each in its own folder.
currents: $(CURRENTS)

build/currents/%.json: cells/%.spice $(CURRENT_CODE) | $(VENV_STAMP)
	@rm -rf build/currents/$*
	$(PYTHON) -m felane.characterise.currents --cell $* --netlist $< \
	  --config felane/characterise/currents.toml --work build/currents/$* --jobs 2 --out $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# The current check refuses a stick before anything is drawn.
layout: $(GDS)

build/gds/%.gds: felane/sticks/%.toml build/currents/%.json $(LAYOUT_CODE) | $(VENV_STAMP)
	@test -d $(KIT_KLAYOUT) || { echo "no kit at $(KIT_KLAYOUT), set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) build/current
	$(PYTHON) -m felane.layout.current --stick $< --currents build/currents/$*.json \
	  --report build/current/$*.txt
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r felane/layout/convert.py \
	  -rd stick_file=$< -rd out=$@

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

lef: $(LEF)

# Committed views are refreshed only on request; signoff's rebuilt check
# compares them with the ones just built.
update-views: views characterise
	@mkdir -p cells lef lib verilog
	cp build/cells/*.spice cells/
	cp $(LEF) lef/
	cp build/doc/template.rst doc/template.rst
	cp $(LIBERTY) lib/
	cp build/verilog/*.v verilog/

build/lef/felane_site.lef: $(LAYOUT_CODE) | $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PYTHON) felane/layout/lef.py --site $@

build/lef/%.lef: felane/sticks/%.toml build/gds/%.gds $(LAYOUT_CODE) | $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PYTHON) felane/layout/lef.py --stick $< --gds build/gds/$*.gds --out $@

# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

doc-template: build/doc/template.rst

build/doc/template.rst: felane/template.py felane/template_doc.py | $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PYTHON) felane/template_doc.py --out $@

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# Liberty at every locked corner from the netlists that signoff extract
# writes, and Verilog models with delays taken from it. The extraction names
# its own --out, because the default folder is signoff's, which is emptied.
characterise: $(CHARACTERISED)

$(CHARACTERISED): $(GDS) $(LEF) $(LIBERTY_CODE) signoff/felane.toml signoff/felane.limits.toml | $(VENV_STAMP)
	@rm -rf build/characterise build/lib build/verilog
	signoff extract signoff/felane.toml $(CELLS) -j 2 --out build/characterise/extract \
	  --to build/characterise/extracted
	$(PYTHON) -m felane.characterise.liberty --extracted build/characterise/extracted \
	  --limits signoff/felane.limits.toml --lef build/lef --cells $(LIBERTY_CELLS) \
	  --work build/characterise/runs --jobs $(LIBERTY_JOBS) --out build/lib
	$(PYTHON) -m felane.characterise.verilog --lib $(LIBERTY) --typical tt --out build/verilog
	@touch $@

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# OpenROAD places and routes block/felane_block.v on the cells just built,
# KLayout puts the cells' own layouts into the routed DEF, and the summary
# refuses a pin with no access point, a router violation or a lone pin.
block: build/block/route.txt

build/block/route.txt: block/felane_block.v block/route.tcl $(LEF) $(GDS) \
                       felane/layout/merge.py felane/layout/route_report.py | $(VENV_STAMP)
	@rm -rf build/block
	@mkdir -p build/block
	TECH_LEF=$(TECH_LEF) CELL_LEFS="$(LEF)" VERILOG=block/felane_block.v OUT=build/block \
	  THREADS=$(BLOCK_THREADS) openroad -exit -no_init block/route.tcl > build/block/route.log 2>&1 || \
	  { tail -n 20 build/block/route.log; echo "openroad failed, see build/block/route.log" >&2; exit 1; }
	$(PYTHON) felane/layout/merge.py --def build/block/felane_block.def --lef $(TECH_LEF) $(LEF) \
	  --gds $(GDS) --map $(KIT_MAP) --top felane_block --out build/block/felane_block.gds
	$(PYTHON) -m felane.layout.route_report --log build/block/route.log --drc build/block/route_drc.rpt \
	  --def build/block/felane_block.def --pins build/block/pins.txt --cells $(CELLS) --out $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# Both runs go ahead before the verdict. pytest exits 5 when it collects
# nothing, and that fails the target like any other status.
unit: | $(VENV_STAMP) $(VENV_HDL_STAMP)
	@status=0; \
	echo "$(PYTHON) -m pytest -q tests --ignore=tests/test_schematic_export.py"; \
	$(PYTHON) -m pytest -q tests --ignore=tests/test_schematic_export.py || status=$$?; \
	echo "$(PYTHON_HDL) -m pytest -q tests/test_schematic_export.py"; \
	$(PYTHON_HDL) -m pytest -q tests/test_schematic_export.py || status=$$?; \
	exit $$status

signoff:
	signoff run signoff/felane.toml

# ----------------------------------------------------------------------------
# Cross-checks of signoff's figures
# ----------------------------------------------------------------------------

# Each compares one figure of the last signoff run, or one figure of the
# Liberty files, with a hand calculation or a second simulation of its own
# on the cells that the characterise stage extracted.
cross: $(CHARACTERISED) | $(VENV_STAMP)
	@test -f $(SIGNOFF_VALUES) || { echo "no $(SIGNOFF_VALUES): run make signoff first" >&2; exit 1; }
	@rm -rf build/cross
	$(PYTHON) -m felane.characterise.cross --values $(SIGNOFF_VALUES) --extracted build/characterise/extracted \
	  --limits signoff/felane.limits.toml --pending signoff/pending --liberty lib/felane_tt.lib \
	  --work build/cross/runs --jobs 2

# ----------------------------------------------------------------------------
# Other runs
# ----------------------------------------------------------------------------

budget:
	bash felane/characterise/budget_probe.sh

clean:
	rm -rf build
