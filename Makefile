# ------------------------------------------------------------------------------
# Makefile  --  netlists, sequencer, benches and sign-off of honpile
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT PDK

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER   ?= typ_1p20V_27C

CELLS    := $(basename $(notdir $(wildcard cells/src/*.cir)))
SCHEMS   := $(CELLS:%=cells/%.sch)
NETLISTS := $(CELLS:%=build/cells/%.spice)
RAW      := $(CELLS:%=build/cells/raw/%.spice)

.PHONY: all netlists schematics rtl chain check test clean
.SECONDARY: $(RAW)

all: netlists rtl chain

# ------------------------------------------------------------------ leaf cells

schematics: $(SCHEMS)

cells/%.sch: cells/src/%.cir tools/cir2sch.py
	$(PYTHON) tools/cir2sch.py $< $@

netlists: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder, or parallel runs exit 1
build/cells/raw/%.spice: cells/%.sch
	@mkdir -p build/cells/raw build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/cells/raw -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; rm -f $@; exit 1; }

# estimated wire loads
build/cells/%.spice: build/cells/raw/%.spice tools/wireload.py
	$(PYTHON) tools/wireload.py $< $@

# ------------------------------------------------------------------ sequencer

rtl:
	$(MAKE) -C rtl

# ------------------------------------------------------------------ benches

chain: netlists rtl
	signoff sim signoff/honpile.toml chain --corner $(CORNER)

# ------------------------------------------------------------------ checks

test:
	$(PYTHON) -m pytest -q measure/tests tools/tests rtl/tests

check: netlists rtl test
	signoff run signoff/honpile.toml

clean:
	rm -rf build
