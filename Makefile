# ------------------------------------------------------------------------------
# Makefile    meerkat-bias netlists, layouts, checks and sign-off
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
BIN      := $(abspath $(VENV))/bin

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the kit's PCells need a Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3

IREF_SKY := build/sky130/iref
GDS      := build/gds

.PHONY: all venv netlists layouts checks tables extracts mismatch-extracts bench signoff test cace-compare cace-study clean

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

IREF_SG    := build/sg13g2/iref
PDK_sky130 := sky130A
PDK_sg13g2 := ihp-sg13g2
DECKS      := $(foreach name,trim supply loop tc mc startup restart line noise tc_codes joined joined_startup outage,$(IREF_SKY)/benches/$(name).sp $(IREF_SG)/benches/$(name).sp)
JOINED_SG  := build/sg13g2/mirrors/benches/joined.sp build/sg13g2/mirrors/benches/joined_startup.sp

netlists: $(IREF_SKY)/meerkat_iref.spice $(IREF_SKY)/trim_law.ctl $(IREF_SKY)/corners.lib \
          $(IREF_SG)/sizing.tcl $(IREF_SG)/meerkat_iref.spice $(IREF_SG)/trim_law.ctl $(IREF_SG)/corners.lib \
          $(DECKS) build/sky130/mirrors/meerkat_mirrors.spice build/sg13g2/mirrors/meerkat_mirrors.spice \
          build/sg13g2/mirrors/benches/dc.sp build/sg13g2/mirrors/benches/mc.sp \
          $(JOINED_SG)

build/%/iref/sizing.tcl: designs/%/iref/sizing.toml meerkat_bias/sizing.py $(VENV)/installed
	$(PYTHON) -m meerkat_bias.sizing tcl $< -o $@

# xschem exits without a netlist when HOME has no .xschem folder. The IHP
# xschemrc sources files of the kit that PDK names, so PDK is set to the kit.
# The block's own xschemrc, which CACE reads too, takes the sizes from
# sizing.tcl.
build/%/iref/meerkat_iref.spice: designs/%/iref/meerkat_iref.sch designs/%/iref/xschemrc build/%/iref/sizing.tcl
	mkdir -p $(HOME)/.xschem $(@D)
	PDK=$(PDK_$*) PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile designs/$*/iref/xschemrc \
	    --tcl "set top_is_subckt 1" -o $(@D) --netlist_filename meerkat_iref.spice $<
	test -s $@

# the CACE testbenches read their models from here, by the specification's corner names
build/%/iref/corners.lib: meerkat_bias/kits.py $(VENV)/installed
	$(PYTHON) -m meerkat_bias.kits corners $* -o $@

# the benches read the trim law from here, through calibrate.ctl
build/%/iref/trim_law.ctl: designs/%/iref/sizing.toml meerkat_bias/trim.py $(VENV)/installed
	$(PYTHON) -m meerkat_bias.trim include $< -o $@

# ------------------------------------------------------------------------------
# Mirror bank netlists
# ------------------------------------------------------------------------------
# meerkat_bias.bank_schematic types the bank's sizes into its schematic, so
# the netlist needs no sizing.tcl. The benches in benches/mirrors are plain decks, which
# signoff reads as they are.

MIRRORS_SKY := build/sky130/mirrors

# the SG13G2 joined decks take the bank's node sets as the bank's instance X2
$(JOINED_SG): build/sg13g2/mirrors/benches/%.sp: build/sg13g2/iref/benches/%.sp benches/sg13g2/mirrors/nodeset.sp
	mkdir -p $(@D)
	sed 's/v(x1\./v(x2./g' benches/sg13g2/mirrors/nodeset.sp > $@.nodeset
	sed '1r $@.nodeset' $< > $@
	rm $@.nodeset

# the SG13G2 decks are the plain decks with the kit's node sets after the title
build/sg13g2/mirrors/benches/%.sp: benches/mirrors/%.sp benches/sg13g2/mirrors/nodeset.sp
	mkdir -p $(@D)
	sed '1r benches/sg13g2/mirrors/nodeset.sp' $< > $@

build/%/mirrors/sizing.tcl: designs/%/mirrors/sizing.toml meerkat_bias/sizing.py $(VENV)/installed
	$(PYTHON) -m meerkat_bias.sizing tcl $< -o $@

build/%/mirrors/meerkat_mirrors.spice: designs/%/mirrors/meerkat_mirrors.sch designs/%/mirrors/meerkat_mirrors.sym designs/%/mirrors/xschemrc
	mkdir -p $(HOME)/.xschem $(@D)
	PDK=$(PDK_$*) PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile designs/$*/mirrors/xschemrc \
	    --tcl "set top_is_subckt 1" -o $(@D) --netlist_filename meerkat_mirrors.spice $<
	test -s $@

# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------
# Each kit's decks are the templates of benches/iref with the kit's law path,
# its nodeset line from benches/KIT/iref/nodeset.sp and, for the restart
# bench, its zero-current .ic line from benches/KIT/iref/offstate.sp.

DECK_CODE := meerkat_bias/bench.py meerkat_bias/trim.py meerkat_bias/kits.py

build/sky130/iref/benches/%.sp: benches/iref/%.sp benches/sky130/iref/nodeset.sp benches/sky130/iref/offstate.sp $(DECK_CODE) $(VENV)/installed
	$(PYTHON) -m meerkat_bias.bench deck sky130 $* -o $@

build/sg13g2/iref/benches/%.sp: benches/iref/%.sp benches/sg13g2/iref/nodeset.sp benches/sg13g2/iref/offstate.sp $(DECK_CODE) $(VENV)/installed
	$(PYTHON) -m meerkat_bias.bench deck sg13g2 $* -o $@

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

layouts: $(GDS)/meerkat_iref.gds $(GDS)/sg13g2/meerkat_iref.gds $(GDS)/meerkat_mirrors.gds \
         $(GDS)/sg13g2/meerkat_mirrors.gds

$(GDS)/meerkat_iref.gds: layout/sky130/iref.tcl layout/sky130/primitives.tcl $(IREF_SKY)/sizing.tcl
	mkdir -p $(GDS)
	SIZING_TCL=$(IREF_SKY)/sizing.tcl OUT_DIR=$(GDS) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(GDS)/meerkat_iref.log 2>&1 \
	    || (tail -40 $(GDS)/meerkat_iref.log; exit 1)
	test -s $@

$(GDS)/meerkat_mirrors.gds: layout/sky130/mirrors.tcl layout/sky130/primitives.tcl $(MIRRORS_SKY)/sizing.tcl
	mkdir -p $(GDS)
	SIZING_TCL=$(MIRRORS_SKY)/sizing.tcl OUT_DIR=$(GDS) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(GDS)/meerkat_mirrors.log 2>&1 \
	    || (tail -40 $(GDS)/meerkat_mirrors.log; exit 1)
	test -s $@

$(GDS)/sg13g2/meerkat_iref.gds: layout/sg13g2/iref.py designs/sg13g2/iref/sizing.toml meerkat_bias/schematic.py meerkat_bias/sizing.py meerkat_bias/kits.py
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) $< designs/sg13g2/iref/sizing.toml -o $@
	test -s $@

# the gates files of both unit rows are written beside the GDS
$(GDS)/sg13g2/meerkat_mirrors.gds: layout/sg13g2/mirrors.py layout/sg13g2/iref.py designs/sg13g2/mirrors/sizing.toml \
                                   meerkat_bias/mirrors.py meerkat_bias/sizing.py meerkat_bias/kits.py
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) $< designs/sg13g2/mirrors/sizing.toml -o $@
	test -s $@

# ------------------------------------------------------------------------------
# Own checks
# ------------------------------------------------------------------------------

MIRRORS_SG := build/sg13g2/mirrors

checks: $(IREF_SKY)/guard_ring.txt $(IREF_SG)/guard_ring.txt $(IREF_SG)/sg13g2_rules.txt \
        $(IREF_SKY)/centroid.txt $(MIRRORS_SKY)/guard_ring.txt $(MIRRORS_SKY)/centroid.txt \
        $(MIRRORS_SG)/guard_ring.txt $(MIRRORS_SG)/sg13g2_rules.txt $(MIRRORS_SG)/centroid.txt

# the generators write each matched array's gate boxes beside the GDS
CENTROID := $(PYTHON) -m meerkat_bias.checks.centroid

$(IREF_SKY)/centroid.txt: $(GDS)/meerkat_iref.gds meerkat_bias/checks/centroid.py meerkat_bias/checks/gds.py
	$(CENTROID) $< $(GDS)/meerkat_iref_quad.gates --dummies dummy_h,dummy_g --kit sky130 > $@.new \
	    || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

$(MIRRORS_SKY)/centroid.txt: $(GDS)/meerkat_mirrors.gds meerkat_bias/checks/centroid.py meerkat_bias/checks/gds.py
	( $(CENTROID) $< $(GDS)/meerkat_mirrors_n.gates --dummies mdn --kit sky130 && \
	  $(CENTROID) $< $(GDS)/meerkat_mirrors_p.gates --dummies mdp --kit sky130 ) > $@.new \
	    || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	grep "^centroid:" $@

$(MIRRORS_SKY)/guard_ring.txt: $(GDS)/meerkat_mirrors.gds meerkat_bias/checks/guard_ring.py meerkat_bias/checks/gds.py
	$(PYTHON) -m meerkat_bias.checks.guard_ring $< --kit sky130 --top meerkat_mirrors --cell meerkat_mirrors_n > $@.new \
	    || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

$(IREF_SKY)/guard_ring.txt: $(GDS)/meerkat_iref.gds meerkat_bias/checks/guard_ring.py meerkat_bias/checks/gds.py
	$(PYTHON) -m meerkat_bias.checks.guard_ring $< --kit sky130 > $@.new || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

$(IREF_SG)/guard_ring.txt: $(GDS)/sg13g2/meerkat_iref.gds meerkat_bias/checks/guard_ring.py meerkat_bias/checks/gds.py
	mkdir -p $(@D)
	$(PYTHON) -m meerkat_bias.checks.guard_ring $< --kit sg13g2 > $@.new || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

# LU.b and the wide-metal spacings, measured apart from the kit's deck
$(IREF_SG)/sg13g2_rules.txt: $(GDS)/sg13g2/meerkat_iref.gds meerkat_bias/checks/sg13g2_rules.py meerkat_bias/checks/gds.py
	mkdir -p $(@D)
	$(PYTHON) -m meerkat_bias.checks.sg13g2_rules $< --top meerkat_iref > $@.new || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

$(MIRRORS_SG)/guard_ring.txt: $(GDS)/sg13g2/meerkat_mirrors.gds meerkat_bias/checks/guard_ring.py meerkat_bias/checks/gds.py
	mkdir -p $(@D)
	$(PYTHON) -m meerkat_bias.checks.guard_ring $< --kit sg13g2 --top meerkat_mirrors --cell meerkat_mirrors_n > $@.new \
	    || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

$(MIRRORS_SG)/sg13g2_rules.txt: $(GDS)/sg13g2/meerkat_mirrors.gds meerkat_bias/checks/sg13g2_rules.py meerkat_bias/checks/gds.py
	mkdir -p $(@D)
	$(PYTHON) -m meerkat_bias.checks.sg13g2_rules $< --top meerkat_mirrors > $@.new || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	tail -1 $@

$(MIRRORS_SG)/centroid.txt: $(GDS)/sg13g2/meerkat_mirrors.gds meerkat_bias/checks/centroid.py meerkat_bias/checks/gds.py
	mkdir -p $(@D)
	( $(CENTROID) $< $(GDS)/sg13g2/meerkat_mirrors_n.gates --dummies mdn --kit sg13g2 && \
	  $(CENTROID) $< $(GDS)/sg13g2/meerkat_mirrors_p.gates --dummies mdp --kit sg13g2 ) > $@.new \
	    || (cat $@.new; rm -f $@.new; exit 1)
	mv $@.new $@
	grep "^centroid:" $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
# The full tables are cached in build/tables, keyed by the kit's model files.
# The extracts under tests/cases are committed, so the tests need no full
# table; remake them after a kit update.

KITS := sky130 sg13g2

tables: $(VENV)/installed
	for kit in $(KITS); do $(PYTHON) -m meerkat_bias.tables $$kit || exit 1; done

extracts: $(VENV)/installed mismatch-extracts
	$(PYTHON) -m meerkat_bias.tables sky130 --output tests/cases/tables_sky130.npz \
	    --corners tt --temps 0 50 100 --lengths 1 2 --vds 0.1 0.45 0.9
	$(PYTHON) -m meerkat_bias.tables sg13g2 --output tests/cases/tables_sg13g2.npz \
	    --corners tt --temps 0 50 100 --lengths 1 2 --vds 0.1 0.3 0.6

# pair mismatch fits, cached in build/tables beside the device tables
mismatch-extracts: $(VENV)/installed
	for kit in $(KITS); do $(PYTHON) -m meerkat_bias.mismatch $$kit --output tests/cases/mismatch_$$kit.json || exit 1; done

bench: $(VENV)/installed
	$(PYTHON) -m meerkat_bias.benchmark

# ------------------------------------------------------------------------------
# CACE datasheets
# ------------------------------------------------------------------------------
# CACE and meerkat-bias run read the same datasheet and must give the same
# figures. CI compares them at tt and ss, and the runner's tc_box at tt against
# the signoff tc bench; cace-study compares every corner and keeps the tables.

CACE_KITS    := sky130 sg13g2
CACE_CORNERS := tt ss

cace-compare: $(VENV)/installed netlists
	mkdir -p $(HOME)/.xschem
	for kit in $(CACE_KITS); do \
	    PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m meerkat_bias.compare designs/$$kit/iref/cace/meerkat_iref.yaml \
	        --corners $(CACE_CORNERS) --output build/$$kit/iref/cace/compare \
	        --signoff signoff/iref_$$kit.toml || exit 1; \
	done

cace-study: $(VENV)/installed netlists
	mkdir -p $(HOME)/.xschem
	for kit in $(CACE_KITS); do \
	    mkdir -p study/$$kit/iref; \
	    echo "# Generated by make cace-study on $$(date -u +%F)." > study/$$kit/iref/cace_compare.txt.new; \
	    PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m meerkat_bias.compare designs/$$kit/iref/cace/meerkat_iref.yaml \
	        --output build/$$kit/iref/cace/study >> study/$$kit/iref/cace_compare.txt.new \
	        || { cat study/$$kit/iref/cace_compare.txt.new; exit 1; }; \
	    mv study/$$kit/iref/cace_compare.txt.new study/$$kit/iref/cace_compare.txt; \
	done

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: all
	PATH=$(BIN):$$PATH signoff run signoff/iref_sky130.toml
	PATH=$(BIN):$$PATH signoff run signoff/iref_sg13g2.toml

# the bench deck tests simulate the schematic netlist with the built trim law,
# and the floorplan tests measure the built SG13G2 layout
test: $(VENV)/installed netlists layouts
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
