honpile active power
* ------------------------------------------------------------------------------
* power.sp  --  honpile active power, running after wake-up
* ------------------------------------------------------------------------------

.include $ROOT/spice/honpile.spice
.include $ROOT/benches/sequencer_xspice.inc
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

* supply ramps from zero
vvdda vdda 0 pwl(0 0 20u {vdd})
vvddd vddd 0 pwl(0 0 20u {vddd})
xvocm vocm vocm_source

* thermopile at 500 uV
vemf emf_p 0 500u
xtp inp inn vtp emf_p 0 thermopile

* clk, en
vclk clk 0 pulse(0 {vddd} 0 10n 10n 78.115u 156.25u)
ven en 0 pwl(0 0 50u 0 50.01u {vddd})

xdut vdda vddd 0 inp inn vtp vocm clk en outp outn ready honpile
xadc outp outn adc_load
xwindow step_window
xchop chop_window

* supply power
bpower power 0 v = -(v(vdda) * i(vvdda) + v(vddd) * i(vvddd)) * 1e6

.save v(power) v(xdut.rst)
.tran 0.25u 5m 0 0.5u uic

* The largest step is 0.5 us: with 2 us the run of the planted fault
* bias_resistor_half, whose bias currents rise, stopped at 0.32 ms with
* 'timestep too small' at vocm (doc/notes_faults.md).
.include $ROOT/benches/solver.inc

.control
set num_threads=1
run
let reached = vecmax(time)
set reached = $&reached

* whole chopper periods
meas tran release_s when v(xdut.rst)=0.5 fall=1
let from = 1.25m * ceil((release_s + 0.1m) / 1.25m)
meas tran power_avg avg v(power) from=$&from to=5m

* A run that stopped early keeps stale measures, so it prints nothing.
if $reached > 4.99e-3
  echo "macro_uw = $&power_avg"
end
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
