SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
VENV := .venv
SIZER := $(VENV)/bin/tetra-sizer

# Machine defaults, taken only where they exist
PDK_ROOT ?= $(if $(wildcard /opt/pdk/sky130A),/opt/pdk)
PYTHON_EXE ?= $(if $(wildcard /opt/eda/bin/python3),/opt/eda/bin/python3)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
export PDK_ROOT PYTHON_EXE

SIZING := design/r2r_opamp/sizing.toml
RANGE := layout/pair_range.toml
PARAMS := build/r2r_opamp/params.tcl
DESIGN_CELLS := r2r_pair_n r2r_pair_p
# Corners of the generator's range, each drawn from the entry of the same name in $(RANGE)
RANGE_CELLS := r2r_pair_n_min r2r_pair_n_max r2r_pair_p_min r2r_pair_p_max
CELLS := $(DESIGN_CELLS) $(RANGE_CELLS)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# undo_type memory keeps parallel xschem runs out of each other's undo files
XSCHEM := xschem --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x

XSCHEM_BENCH := xschem --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl 'set undo_type memory' -n -s -q -x

export OMP_NUM_THREADS := 1

.PHONY: design size replay cells venv lock tables params annotate netlist benches layout gds check-layout check-op check-prediction startup mc \
	pytest \
	signoff test clean \
	need-pdk need-klayout need-tables clean-cells

# The views and checks of the committed sizing, replayed from its study
design: venv need-tables
	@for target in replay annotate cells benches check-op check-prediction startup; do \
		$(MAKE) --no-print-directory $$target; \
	done

# The search, then the views of the new sizing
size: venv need-tables
	@$(SIZER) size
	@$(MAKE) --no-print-directory annotate
	@$(MAKE) --no-print-directory cells

cells:
	@$(MAKE) --no-print-directory clean-cells
	@$(MAKE) --no-print-directory netlist
	@$(MAKE) --no-print-directory layout

# MACHINE
need-pdk:
	@[[ -n "$(PDK_ROOT)" ]] || { echo "make: set PDK_ROOT to the folder that holds sky130A"; exit 1; }
	@[[ -d "$(PDK_ROOT)/sky130A" ]] || { echo "make: PDK_ROOT=$(PDK_ROOT) holds no sky130A"; exit 1; }

need-klayout:
	@[[ -n "$(KLAYOUT_PYTHON)" ]] || { echo "make: set PYTHON_EXE to a python3 with the klayout module"; exit 1; }
	@"$(KLAYOUT_PYTHON)" -c "import klayout.db" 2> /dev/null \
		|| { echo "make: PYTHON_EXE=$(KLAYOUT_PYTHON) can't import klayout.db"; exit 1; }

# PYTHON ENVIRONMENT
# setuptools warns on every editable install about same-named folders, which this
# layout does not have, so that one warning is filtered.
$(VENV)/.installed: pyproject.toml
	@echo "venv: installing tetra-sizer and numpy, scipy, optuna, pandas, jinja2, tqdm and pytest into $(VENV)"
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/pip install --quiet --upgrade pip
	@PYTHONWARNINGS="ignore:Editable installation" $(VENV)/bin/pip install -e . \
		| sed -n -E '/^(Collecting|Successfully)/p' 
	@$(VENV)/bin/python -c "import tetra_sizer, numpy, scipy, optuna, pandas, jinja2, tqdm, pytest"
	@touch $@

venv: $(VENV)/.installed

# LOCKED FILES, FOR A DEVELOPER CHECKOUT ONLY
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# DEVICE TABLES
tables: venv need-pdk
	@$(SIZER) tables

# Tables are built when missing and again when the corners or their generators are newer.
# The mismatch file stands for the whole set, because every table run writes it.
need-tables: need-pdk build/tables/pelgrom.toml

build/tables/pelgrom.toml: spec/corners.toml tetra_sizer/tables.py tetra_sizer/pelgrom.py
	@$(MAKE) --no-print-directory tables

# SIZING TO VIEWS
params: venv
	@$(SIZER) params --sizing $(SIZING) --range $(RANGE) --out $(PARAMS)

# Drawn cells without a layout yet, typed out by xschem/cells.py, and the block made of all cells
SCHEMATIC_CELLS := r2r_bias r2r_constant_gm r2r_summing r2r_class_ab r2r_compensation
BLOCK := r2r_opamp

annotate: venv
	@$(SIZER) annotate --sizing $(SIZING) $(DESIGN_CELLS:%=xschem/%.sch) $(SCHEMATIC_CELLS:%=xschem/%.sch)

replay: venv need-tables
	@$(SIZER) size --replay

# Testbenches, netlisted beside the block's schematics so that xschem finds its symbols
TESTBENCHES := r2r_op supply loop buffer

benches: venv need-pdk
	@[[ -f build/netlist/r2r_opamp.spice ]] || $(MAKE) --no-print-directory netlist
	@rm -rf build/benches
	@mkdir -p build/benches
	@for bench in $(TESTBENCHES); do \
		cp benches/$$bench.sch build/xschem/; \
		(cd build/xschem && $(XSCHEM_BENCH) -o ../benches -N $$bench.spice $$bench.sch > $$bench.log 2>&1) \
			|| { cat build/xschem/$$bench.log; echo "benches: xschem failed on $$bench"; exit 1; }; \
		! grep -m1 "IS MISSING" build/benches/$$bench.spice \
			|| { echo "benches: build/benches/$$bench.spice lacks a subcircuit"; exit 1; }; \
	done
	@echo "benches: $(words $(TESTBENCHES)) testbenches in build/benches"

# A rejected sizing must not leave the views of an earlier one behind
clean-cells:
	@rm -rf build/xschem build/netlist build/gds build/r2r_opamp build/ext build/log

# The netlists are made from annotated copies, so the LVS reference always carries
# the sizing file's values even when a committed schematic is stale. A range cell is
# the design cell's schematic sized from its own entry.
netlist: venv need-pdk
	@rm -rf build/xschem build/netlist
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	@cp xschem/*.sch xschem/*.sym build/xschem/
	@$(SIZER) annotate --pairs --sizing $(SIZING) $(DESIGN_CELLS:%=build/xschem/%.sch) > /dev/null
	@$(SIZER) annotate --sizing $(SIZING) $(SCHEMATIC_CELLS:%=build/xschem/%.sch) > /dev/null
	@for cell in $(RANGE_CELLS); do \
		design=$${cell%_*}; entry=$${design#r2r_}; \
		cp xschem/$$design.sch build/xschem/$$cell.sch; \
		$(SIZER) annotate --range --sizing $(RANGE) --entry $$entry=$${cell#r2r_} build/xschem/$$cell.sch > /dev/null; \
	done
	@for cell in $(CELLS) $(BLOCK); do \
		(cd build/xschem && $(XSCHEM) -o ../netlist -N $$cell.spice $$cell.sch > $$cell.log 2>&1) \
			|| { cat build/xschem/$$cell.log; echo "netlist: xschem failed on $$cell"; exit 1; }; \
		grep -q "^\.subckt $$cell " build/netlist/$$cell.spice \
			|| { echo "netlist: build/netlist/$$cell.spice has no .subckt $$cell"; exit 1; }; \
		! grep -m1 "IS MISSING" build/netlist/$$cell.spice \
			|| { echo "netlist: build/netlist/$$cell.spice lacks a subcircuit"; exit 1; }; \
	done
	@echo "netlist: $(words $(CELLS) $(BLOCK)) cells in build/netlist"

# A sizing that can't be drawn leaves no layout at all, not the previous one
layout:
	@rm -f $(CELLS:%=build/gds/%.gds)
	@$(MAKE) --no-print-directory params
	@$(MAKE) --no-print-directory gds

# Magic only, from the parameter file already in build/
gds: need-pdk
	@mkdir -p build/gds build/log
	@for cell in $(CELLS); do \
		$(MAGIC) layout/$$cell.tcl < /dev/null > build/log/$$cell.layout.log 2>&1 \
			|| { grep '^layout:' build/log/$$cell.layout.log || tail -20 build/log/$$cell.layout.log; \
				rm -f $(CELLS:%=build/gds/%.gds); exit 1; }; \
		test -s build/gds/$$cell.gds || { echo "layout: no build/gds/$$cell.gds"; exit 1; }; \
	done
	@echo "layout: $(words $(CELLS)) cells in build/gds"

# CHECKS
# Each side's gate count is held to the units of the parameter file that the cells were drawn from.
check-layout: venv need-pdk need-klayout
	@rm -rf build/ext
	@[[ -f $(PARAMS) ]] || { echo "check-layout: $(PARAMS) is missing (run make layout)"; exit 1; }
	@for cell in $(CELLS); do \
		case $$cell in \
			r2r_pair_n*) rings="--ring p:vss" ;; \
			r2r_pair_p*) rings="--ring n:well --ring p:vss" ;; \
		esac; \
		units=$$(sed -n -E "s/^set $${cell#r2r_} \{.* units ([0-9]+)( .*)?\}$$/\1/p" $(PARAMS)); \
		[[ -n "$$units" ]] || { echo "check-layout: $(PARAMS) gives no units for $$cell"; exit 1; }; \
		echo "check-layout: $$cell"; \
		"$(KLAYOUT_PYTHON)" scripts/check_layout.py build/gds/$$cell.gds --cell $$cell --pair inp inn --units $$units $$rings; \
		CELL=$$cell $(MAGIC) layout/extract_coupling.tcl < /dev/null > build/log/$$cell.coupling.log 2>&1 \
			|| { grep '^extract:' build/log/$$cell.coupling.log || tail -20 build/log/$$cell.coupling.log; exit 1; }; \
		$(VENV)/bin/python scripts/pair_coupling.py build/ext/$$cell.cap.spice --pair dinp dinn --swap inp inn; \
		$(VENV)/bin/python scripts/pair_coupling.py build/ext/$$cell.cap.spice --pair inp inn --swap dinp dinn; \
	done

# The block's operating point at every step, corner and supply, against the invariants
check-op: venv benches
	@rm -rf build/op
	@$(VENV)/bin/python -m tetra_sizer.opbench --netlist build/benches/r2r_op.spice --out build/op

# The tool's GBW and output pole against ngspice at tt and 3.3 V, at mid-supply and the VDD
# step, written into the sizing report as simulated
check-prediction: venv benches need-tables
	@rm -rf build/confirm
	@$(VENV)/bin/python -m tetra_sizer.confirm --out build/confirm --report design/r2r_opamp/report.md

# Start-up: ibias stepped from zero at every corner and both supplies, on the block's netlist
startup: venv need-pdk
	@[[ -f build/netlist/r2r_opamp.spice ]] || $(MAKE) --no-print-directory netlist
	@$(VENV)/bin/python -m tetra_sizer.startup --netlist build/netlist/r2r_opamp.spice --out build/startup

# Mismatch: 40 fixed-seed samples at every corner and supply, the constant-gm loop over the
# common mode and the unity buffer's settling, on the block's netlist
mc: venv need-pdk
	@[[ -f build/netlist/r2r_opamp.spice ]] || $(MAKE) --no-print-directory netlist
	@rm -rf build/mc
	@$(VENV)/bin/python -m tetra_sizer.mcbench --netlist build/netlist/r2r_opamp.spice --out build/mc

pytest: venv
	@$(VENV)/bin/pytest -q

signoff:
	@signoff run signoff/r2r_opamp.toml

test:
	@for target in cells benches tables check-layout check-op check-prediction startup mc pytest signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target; \
		echo "make test: $$target took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
