# ------------------------------------------------------------------------------
# Makefile    meerkat-bias netlists, layouts, checks and sign-off
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
BIN      := $(abspath $(VENV))/bin

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

IREF_SKY := build/sky130/iref
GDS      := build/gds

.PHONY: all venv netlists layouts checks tables extracts bench signoff test clean

all: netlists layouts checks

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(IREF_SKY)/meerkat_iref.spice $(IREF_SKY)/trim_law.ctl

$(IREF_SKY)/sizing.tcl: designs/sky130/iref/sizing.toml meerkat_bias/sizing.py $(VENV)/installed
	$(PYTHON) -m meerkat_bias.sizing tcl $< -o $@

# xschem exits without a netlist when HOME has no .xschem folder
$(IREF_SKY)/meerkat_iref.spice: designs/sky130/iref/meerkat_iref.sch $(IREF_SKY)/sizing.tcl
	mkdir -p $(HOME)/.xschem $(IREF_SKY)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "set undo_type memory; source $(IREF_SKY)/sizing.tcl; set top_is_subckt 1" \
	    -o $(IREF_SKY) --netlist_filename meerkat_iref.spice $<
	test -s $@

# the benches read the trim law from here, through calibrate.ctl
$(IREF_SKY)/trim_law.ctl: designs/sky130/iref/sizing.toml meerkat_bias/trim.py $(VENV)/installed
	$(PYTHON) -m meerkat_bias.trim include $< -o $@

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

layouts: $(GDS)/meerkat_iref.gds

$(GDS)/meerkat_iref.gds: layout/sky130/iref.tcl layout/sky130/primitives.tcl $(IREF_SKY)/sizing.tcl
	mkdir -p $(GDS)
	SIZING_TCL=$(IREF_SKY)/sizing.tcl OUT_DIR=$(GDS) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(GDS)/meerkat_iref.log 2>&1 \
	    || (tail -40 $(GDS)/meerkat_iref.log; exit 1)
	test -s $@

# ------------------------------------------------------------------------------
# Own checks
# ------------------------------------------------------------------------------

checks: $(IREF_SKY)/guard_ring.txt

$(IREF_SKY)/guard_ring.txt: $(GDS)/meerkat_iref.gds meerkat_bias/checks/guard_ring.py
	$(PYTHON) -m meerkat_bias.checks.guard_ring $< > $@.new || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
# The full tables are cached in build/tables, keyed by the kit's model files.
# The extracts under tests/cases are committed, so the tests need no full
# table; remake them after a kit update.

KITS := sky130 sg13g2

tables: $(VENV)/installed
	for kit in $(KITS); do $(PYTHON) -m meerkat_bias.tables $$kit || exit 1; done

extracts: $(VENV)/installed
	$(PYTHON) -m meerkat_bias.tables sky130 --output tests/cases/tables_sky130.npz \
	    --corners tt --temps 0 50 100 --lengths 1 2 --vds 0.1 0.45 0.9
	$(PYTHON) -m meerkat_bias.tables sg13g2 --output tests/cases/tables_sg13g2.npz \
	    --corners tt --temps 0 50 100 --lengths 1 2 --vds 0.1 0.3 0.6

bench: $(VENV)/installed
	$(PYTHON) -m meerkat_bias.benchmark

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: all
	PATH=$(BIN):$$PATH signoff run signoff/iref_sky130.toml

# the bench deck tests simulate the schematic netlist with the built trim law
test: $(VENV)/installed netlists
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
