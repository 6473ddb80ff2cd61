# ------------------------------------------------------------------------------
# Makefile  --  netlists, sequencer, benches and sign-off of honpile
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT PDK

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER   ?= typ_1p20V_27C

DRAWN    := bias biquad chopper clkgen ota postamp preamp preamp_cmfb
CELLS    := $(DRAWN)
NETLISTS := $(CELLS:%=build/cells/%.spice)
RAW      := $(CELLS:%=build/cells/raw/%.spice)

.PHONY: all netlists layout rtl model flow chain check test clean
.SECONDARY: $(RAW)

all: netlists rtl model layout chain

# ------------------------------------------------------------------ leaf cells

netlists: $(NETLISTS) build/cells/core.spice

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

# the drawn core: its leaf cells as drawn, with no estimated wire load, since
# the extracted layout stands in for it
CORE_LEAVES := chopper preamp preamp_cmfb
build/cells/core.spice: $(CORE_LEAVES:%=build/cells/raw/%.spice) spice/core.spice
	cat $^ > $@

# ------------------------------------------------------------------ layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/layout/core.gds

# Magic leaves nSD and EXTBlock out of rhigh, so rhigh_layers.py adds them
build/layout/core.gds: layout/core.tcl layout/rhigh_layers.py
	@mkdir -p build/layout
	rm -f build/layout/core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	$(KLAYOUT_PYTHON) layout/rhigh_layers.py build/layout/core_magic.gds $@

# ------------------------------------------------------------------ sequencer

rtl:
	$(MAKE) -C rtl

# ------------------------------------------------------------------ flow

# the sequencer through OpenROAD-flow-scripts in build/flow, with its figures
flow:
	bash flow/run.sh

# ------------------------------------------------------------------ model

MODEL_SOURCES := model/honpile_model_tb.sv model/honpile_model.sv rtl/sequencer.sv

model: build/model/honpile_model.log

build/model/honpile_model.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# one wake-up on the typical defaults, read like the chain bench
build/model/honpile_model.log: build/model/honpile_model.vvp
	cd build/model && vvp -n honpile_model.vvp +reads=honpile_model_reads.txt > honpile_model.log
	$(PYTHON) measure/chain.py build/model/honpile_model_reads.txt --step-ms 31 --en-ms 0.05 | tee -a $@

# ------------------------------------------------------------------ benches

chain: netlists rtl layout
	signoff sim signoff/honpile.toml chain --corner $(CORNER)

# every bench at the crossings of the ranges, outside CI; an hour or more, three
# runs at a time
.PHONY: crossings
crossings: netlists rtl
	$(PYTHON) tools/crossings.py sweep --jobs 3

# ------------------------------------------------------------------ checks

test:
	$(PYTHON) -m pytest -q measure/tests tools/tests rtl/tests flow/tests model/tests benches/tests

# both configurations run, whatever the first one gives
check: netlists rtl layout test
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/honpile.toml || status=1; \
	exit $$status

clean:
	rm -rf build
