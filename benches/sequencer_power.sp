honpile sequencer on standard-cell transistors, supply current
* ------------------------------------------------------------------------------
* sequencer_power.sp  --  sequencer cells on transistors, vddd current
* ------------------------------------------------------------------------------

.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/benches/window.inc

.param tr = 10n

* supply ramps from zero
vvddd vddd 0 pwl(0 0 20u {vddd})
vload vload 0 pwl(0 0 20u {vddd})

* clk rises at k * 156.25 us, en at 50 us, bias_ok at 100 us, each through a
* kit buffer. With clk straight from the bench source, whose 10 ns ramp holds
* the clock inverters of all 13 flip-flops near their threshold at once, the
* run stopped 3 to 4 ns into a clk edge under every method but backward Euler.
vclk clk_src 0 pulse(0 {vddd} 0 {tr} {tr} 78.115u 156.25u)
ven en_src 0 pwl(0 0 50u 0 {50u + tr} {vddd})
vbok bias_ok_src 0 pwl(0 0 100u 0 {100u + tr} {vddd})
xdclk clk clk_src vload 0 sg13g2_buf_1
xden en en_src vload 0 sg13g2_buf_1
xdbok bias_ok bias_ok_src vload 0 sg13g2_buf_1

xseq vddd 0 clk en bias_ok chop run rst_int ready sequencer

* clkgen's input stage on each output: an inverter and the NMOS of its level
* shifter. The inverters sit on a supply of their own, so that their current,
* which the power bench already holds, stays out of this figure.
.subckt shifter_input in vload vss
xmp out in vload vload sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmn out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xmx vss in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
cwire in vss 2.5f
.ends
xlchop chop vload 0 shifter_input
xlrun run vload 0 shifter_input
xlrst rst_int vload 0 shifter_input
xlclk clk vload 0 shifter_input
cready ready 0 10f

* short steps after every clk edge and while the supply ramps, as in the
* whole-macro benches; without them the run stops 2 to 3 us into the ramp
xwindow step_window
xchop chop_window

.csparam supply = {vddd}
.tran 0.25u 1.25m 0 2u uic

.control
set num_threads=1
save i(vvddd) v(clk) v(run) v(chop) v(rst_int) v(ready)
run
let reached = vecmax(time)
set reached = $&reached

* two chopper periods
meas tran iavg avg i(vvddd) from=0.625m to=1.25m

if $reached > 1.249e-3
  let seq_na = -iavg * 1e9
  let seq_uw = -iavg * supply * 1e6
  echo "sequencer_na = $&seq_na"
  echo "sequencer_uw = $&seq_uw"
end
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
