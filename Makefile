SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
VENV := .venv
SIZER := $(VENV)/bin/tetra-sizer
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

SIZING := design/r2r_opamp/sizing.toml
PARAMS := build/r2r_opamp/params.tcl
CELLS := r2r_pair_n r2r_pair_p

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# undo_type memory keeps parallel xschem runs out of each other's undo files
XSCHEM := xschem --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x

export OMP_NUM_THREADS := 1

.PHONY: cells venv lock tables params annotate netlist layout gds check-layout pytest signoff test clean

cells: netlist layout

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

venv: $(VENV)/.installed

# LOCKED FILES, FOR A DEVELOPER CHECKOUT ONLY
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# DEVICE TABLES
tables: venv
	$(SIZER) tables

# SIZING TO VIEWS
params: venv
	$(SIZER) params --sizing $(SIZING) --out $(PARAMS)

annotate: venv
	$(SIZER) annotate --sizing $(SIZING) $(CELLS:%=xschem/%.sch)

# The netlist is made from annotated copies, so the LVS reference always
# carries the sizing file's values even when a committed schematic is stale.
netlist: venv
	rm -rf build/xschem build/netlist
	mkdir -p build/xschem build/netlist $(HOME)/.xschem
	cp $(CELLS:%=xschem/%.sch) build/xschem/
	$(SIZER) annotate --sizing $(SIZING) $(CELLS:%=build/xschem/%.sch)
	for cell in $(CELLS); do \
		$(XSCHEM) -o build/netlist -N $$cell.spice build/xschem/$$cell.sch > build/xschem/$$cell.log 2>&1 \
			|| { cat build/xschem/$$cell.log; echo "netlist: xschem failed on $$cell"; exit 1; }; \
		grep -q "^\.subckt $$cell " build/netlist/$$cell.spice \
			|| { echo "netlist: build/netlist/$$cell.spice has no .subckt $$cell"; exit 1; }; \
	done

# A sizing that can't be drawn leaves no layout at all, not the previous one
layout:
	rm -f $(CELLS:%=build/gds/%.gds)
	$(MAKE) --no-print-directory params
	$(MAKE) --no-print-directory gds

# Magic only, from the parameter file already in build/
gds:
	mkdir -p build/gds build/log
	for cell in $(CELLS); do \
		$(MAGIC) layout/$$cell.tcl < /dev/null > build/log/$$cell.layout.log 2>&1 \
			|| { grep '^layout:' build/log/$$cell.layout.log || tail -20 build/log/$$cell.layout.log; \
				rm -f $(CELLS:%=build/gds/%.gds); exit 1; }; \
		test -s build/gds/$$cell.gds || { echo "layout: no build/gds/$$cell.gds"; exit 1; }; \
		echo "build/gds/$$cell.gds written"; \
	done

# CHECKS
check-layout: venv
	$(KLAYOUT_PYTHON) scripts/check_layout.py build/gds/r2r_pair_n.gds --cell r2r_pair_n \
		--pair inp inn --ring p:vss
	$(KLAYOUT_PYTHON) scripts/check_layout.py build/gds/r2r_pair_p.gds --cell r2r_pair_p \
		--pair inp inn --ring n:well --ring p:vss
	rm -rf build/ext
	for cell in $(CELLS); do \
		CELL=$$cell $(MAGIC) layout/extract_coupling.tcl < /dev/null > build/log/$$cell.coupling.log 2>&1 \
			|| { grep '^extract:' build/log/$$cell.coupling.log || tail -20 build/log/$$cell.coupling.log; exit 1; }; \
		$(VENV)/bin/python scripts/pair_coupling.py build/ext/$$cell.cap.spice --pair dinp dinn --swap inp inn; \
	done

pytest: venv
	$(VENV)/bin/pytest -q

signoff:
	signoff run signoff/r2r_opamp.toml

test:
	@for target in cells tables check-layout pytest signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target; \
		echo "make test: $$target took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
