* powerdown.sp  --  honpile power-down with clk running, then stopped
* ------------------------------------------------------------------------------

.include $ROOT/spice/honpile.spice
.include $ROOT/benches/sequencer_xspice.inc
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

* supplies ramp from zero, so the run starts from rest
vvdda vdda 0 pwl(0 0 20u {vdd})
vvddd vddd 0 pwl(0 0 20u {vddd})
xvocm vocm vocm_source

* thermopile at 500 uV
vemf emf_p 0 500u
xtp inp inn vtp emf_p 0 thermopile

* clk stops low at 7.45 ms; en high from 50 us to 3 ms
vclkrun clkrun 0 pulse(0 {vddd} 0 10n 10n 78.115u 156.25u)
bclk clk 0 v = v(clkrun) * (time < 7.45e-3 ? 1 : 0)
ven en 0 pwl(0 0 50u 0 50.01u {vddd} 3m {vddd} 3.00001m 0)

xdut vdda vddd 0 inp inn vtp vocm clk en outp outn ready honpile
xadc outp outn adc_load
xwindow step_window

.save i(vvdda) v(outp) v(outn) v(vocm)
.tran 0.25u 10m 0 2u uic

* The 1 TOhm shunts give the floating plates of the switched capacitors a
* defined DC path. The run takes reltol 1e-3, a charge tolerance of 0.1 pC and
* ngspice's own truncation tolerance of 7 in place of XSPICE's 1, which
* together take a third of the time points; the step window keeps the steps
* short where clkgen switches.
.options reltol=1e-3 chgtol=1e-13 xtrtol=7 rshunt=1e12

.control
set num_threads=1
run
let reached = vecmax(time)
set reached = $&reached

* quiescent current with clk running, then with clk stopped
meas tran running avg i(vvdda) from=5.5m to=7.4m
meas tran stopped avg i(vvdda) from=8.5m to=10m
let out_diff = v(outp) - v(outn)
let out_cm_err = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran outd find out_diff at=9.9m
meas tran outcm find out_cm_err at=9.9m

* an aborted run keeps stale measures, so it prints no figure
if $reached > 9.99e-3
  let worse = max(abs(running), abs(stopped)) * 1e9
  let diff_mv = abs(outd) * 1e3
  let cm_mv = abs(outcm) * 1e3
  echo "iq_na = $&worse"
  echo "out_diff_mv = $&diff_mv"
  echo "out_cm_err_mv = $&cm_mv"
end
* CPU time of this ngspice process, read by tools/cputime.py
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
