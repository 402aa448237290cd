# ==============================================================================
# Makefile   netlists, layout and sign-off of askdemod
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PATH     := $(CURDIR)/.venv/bin:$(PATH)
export PYTHON_EXE ?= /opt/eda/bin/python3

KIT      := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
DESIGN   := designs/askdemod
CELLS    := askdemod_driver askdemod_shaper askdemod_rectifier askdemod

.PHONY: all luts footprints size size-check netlists layout lef guard-ring verilog signoff test lvs-klayout clean

all: signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# The stamp is remade whenever pyproject.toml is newer, so a changed dependency
# list reinstalls the package.
VENV := .venv/installed

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

CORNERS    := typ,ss,ff,sf,fs
LUT_SOURCE := $(addprefix src/tams/,kit.py ngspice.py lut.py moscap.py data/lut_grid.toml \
                templates/lut.sp.j2 templates/moscap.sp.j2)

luts: build/luts/stamp

build/luts/stamp: $(VENV) $(LUT_SOURCE)
	rm -f $@
	tams lut sg13_hv_nmos sg13_hv_pmos --corners $(CORNERS)
	tams moscap sg13_hv_pmos --vgs=-3.3:3.3 --corners $(CORNERS)
	touch $@

# ------------------------------------------------------------------------------
# Device footprints
# ------------------------------------------------------------------------------

# The table is committed. Magic exits with 0 even when the script fails, so
# the table is checked for.
FOOTPRINTS := src/tams/data/footprints.csv

footprints:
	rm -f $(FOOTPRINTS)
	FOOTPRINTS_OUT=$(CURDIR)/$(FOOTPRINTS) magic -dnull -noconsole -rcfile $(MAGICRC) src/tams/footprints.tcl < /dev/null
	test -s $(FOOTPRINTS) || { echo "no footprint table"; exit 1; }

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# sizes.toml is generated and committed. size-check sizes again into build/
# and fails where the result differs from the committed file.
SIZE := tams size askdemod --spec specs/askdemod.toml --objective area

size: luts
	$(SIZE)

size-check: luts
	$(SIZE) --out build/size/sizes.toml
	diff -u $(DESIGN)/sizes.toml build/size/sizes.toml

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(VENV)
	python3 -m tams.sizes $(DESIGN)/sizes.toml --xschem $(DESIGN)/xschem
	mkdir -p build/spice $(HOME)/.xschem
	for cell in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(DESIGN)/xschem' \
	    -o $(CURDIR)/build/spice -N $$cell.spice $(DESIGN)/xschem/$$cell.sch \
	    || { echo "xschem failed on $$cell (missing symbol?)"; exit 1; }; \
	  test -s build/spice/$$cell.spice || { echo "no netlist for $$cell"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(VENV)
	mkdir -p build/layout build/gds build/mag
	python3 -m tams.sizes $(DESIGN)/sizes.toml --tcl build/layout/sizes.tcl
	for cell in $(CELLS); do \
	  rm -f build/gds/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(DESIGN)/layout/$$cell.tcl < /dev/null || exit 1; \
	  test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; \
	done
	klayout -b -rd gds=build/gds/askdemod.gds -rd out=build/layout/askdemod.area -r $(DESIGN)/layout/area.py

# Magic exits with 0 even when the script fails, so the file is checked for.
lef: layout
	rm -f build/lef/askdemod.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $(DESIGN)/layout/lef.tcl < /dev/null
	test -s build/lef/askdemod.lef || { echo "no LEF for askdemod"; exit 1; }

# The project's own rule: one closed n-tap ring on vdd around the shaper.
guard-ring: layout
	$(PYTHON_EXE) rules/guard_ring.py build/gds/askdemod.gds --cell askdemod_shaper --net vdd

# ------------------------------------------------------------------------------
# Verilog model
# ------------------------------------------------------------------------------

# The model's edges against the transistor-level prbs240k run at typ, whose
# fixture holds the hash of sizes.toml it was made with.
verilog: $(VENV)
	python3 -m tams.model_check --run-dir build/verilog

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: netlists layout lef
	signoff run signoff/askdemod.toml

lvs-klayout: $(VENV)
	python3 -m tams.lvs_klayout --deck $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py \
	  --gds build/gds --spice build/spice --out build/lvs-klayout $(CELLS)

test: luts size-check netlists layout lef
	python3 -m pytest -q tests
	$(MAKE) guard-ring verilog lvs-klayout
	signoff run signoff/askdemod.toml

clean:
	rm -rf build
