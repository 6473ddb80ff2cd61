# ------------------------------------------------------------------------------
# sequencer.sdc  --  constraints of the wake-up sequencer
# ------------------------------------------------------------------------------

# clock, 6.4 kHz
set clk_period 156250.0
create_clock -name clk -period $clk_period [get_ports clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# en and bias_ok clear every register asynchronously. On release only the
# first synchroniser stage sees its data change, since run stays low until the
# second stage follows, so their timing against clk is not checked. The clear
# must still reach every register within one clk period, before run rises.
# The zero input delay only gives the ports a clock, and the max delay replaces
# every check against it.
set_input_delay 0.0 -clock clk [get_ports {en bias_ok}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {en bias_ok}]
set_false_path -hold -from [get_ports {en bias_ok}]

# chop, run, rst_int and ready drive clkgen's level shifters. They are given
# 1 us after the rising clk edge, far less than the 78 us before the biquad
# samples, and the analog side needs no hold time.
set_output_delay -max [expr {$clk_period - 1000.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
