* ------------------------------------------------------------------------------
* sequencer_xspice.inc  --  synthesised sequencer on XSPICE digital models
* ------------------------------------------------------------------------------

.include $ROOT/build/rtl/sequencer_xspice.spice

.subckt sequencer vddd vss clk en bias_ok chop run rst_int ready

* vddd-level inputs to logic; one threshold, because the bridge's unknown band
* would clear the flip-flops to X while bias_ok ramps
ain [clk en bias_ok] [dclk den dbias_ok] seq_in
.model seq_in adc_bridge(in_low = {0.5 * vddd} in_high = {0.5 * vddd})

* gate netlist, cell by cell
xlogic dclk den dbias_ok dchop drun drst_int dready sequencer_logic

* logic to vddd-level outputs; 1 ns edges stop the run at clk edges
aout [dchop drun drst_int dready] [chop run rst_int ready] seq_out
.model seq_out dac_bridge(out_low = 0 out_high = {vddd} t_rise = 10n t_fall = 10n)
.ends
