# ------------------------------------------------------------------------------
# Makefile  --  simulation and synthesis of the sequencer
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
MODELS   := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
BUILD    := ../build/rtl

# cells kept out of synthesis
DONT_USE := sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

.PHONY: all sim gates synth cosim xspice test clean

all: sim synth gates cosim xspice

# ------------------------------------------------------------------ simulation

sim: $(BUILD)/sequencer_tb.log

$(BUILD)/sequencer_tb.vvp: sequencer.sv sequencer_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

$(BUILD)/sequencer_tb.log: $(BUILD)/sequencer_tb.vvp
	vvp -n $< | tee $@.tmp
	@grep -q '^failures = 0$$' $@.tmp && grep -q '^unknown_outputs = 0$$' $@.tmp \
	    || { echo "sequencer testbench failed"; exit 1; }
	@mv $@.tmp $@

# The kit's cell models use specify blocks that Icarus cannot parse, so they
# are left out with -gno-specify.
gates: $(BUILD)/sequencer_gates.log

$(BUILD)/sequencer_gates.vvp: $(BUILD)/sequencer_syn.v sequencer_tb.sv
	@rm -f $@
	iverilog -g2012 -gno-specify -DGATES -o $@ $^ $(MODELS) 2> $@.err; \
	    status=$$?; grep -v 'sorry: ifnone' $@.err; rm -f $@.err; exit $$status

$(BUILD)/sequencer_gates.log: $(BUILD)/sequencer_gates.vvp
	vvp -n $< | tee $@.tmp
	@grep -q '^failures = 0$$' $@.tmp && grep -q '^unknown_outputs = 0$$' $@.tmp \
	    || { echo "gate-level sequencer testbench failed"; exit 1; }
	@mv $@.tmp $@

# ------------------------------------------------------------------ synthesis

synth: $(BUILD)/sequencer_syn.v $(BUILD)/sequencer.spice

SYNTH := read_liberty -lib $(LIBERTY); \
         read_slang sequencer.sv; \
         synth -top sequencer -flatten; \
         dfflibmap -liberty $(LIBERTY) $(DONT_USE:%=-dont_use %); \
         abc -liberty $(LIBERTY) $(DONT_USE:%=-dont_use %); \
         opt_clean -purge; \
         check -assert; \
         stat -liberty $(LIBERTY); \
         write_verilog -noattr -noexpr -nohex -nodec $(BUILD)/sequencer_syn.v

$(BUILD)/sequencer_syn.v: sequencer.sv
	@mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/yosys.log -p '$(SYNTH)'

$(BUILD)/sequencer.spice: $(BUILD)/sequencer_syn.v netlist2spice.py
	$(PYTHON) netlist2spice.py $< $(CELLS) sequencer $@

# ------------------------------------------------------------------ ngspice d_cosim

# The gate netlist with the kit's cell models, compiled for ngspice's d_cosim,
# stands in for the standard cells' transistors in the long chain runs.
cosim: $(BUILD)/sequencer_cosim.vvp

$(BUILD)/sequencer_cosim.vvp: sequencer_cosim.sv $(BUILD)/sequencer_syn.v
	@rm -f $@
	iverilog -g2012 -gno-specify -s sequencer_cosim -o $@ $^ $(MODELS) 2> $@.err; \
	    status=$$?; grep -v 'sorry: ifnone' $@.err; rm -f $@.err; exit $$status

# ------------------------------------------------------------------ ngspice XSPICE

# The gate netlist on ngspice's own digital models, for benches that include
# benches/sequencer_xspice.inc.
xspice: $(BUILD)/sequencer_xspice.spice

$(BUILD)/sequencer_xspice.spice: $(BUILD)/sequencer_syn.v netlist2xspice.py netlist2spice.py
	$(PYTHON) netlist2xspice.py $< sequencer $@

# ------------------------------------------------------------------ tests

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
