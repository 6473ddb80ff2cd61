honpile chain at a chopper edge and a phi1 edge
* ------------------------------------------------------------------------------
* edges.sp  --  the chain's waveforms around one clk edge at 500 uV
* ------------------------------------------------------------------------------

.include $ROOT/spice/honpile.spice
.include $ROOT/benches/sequencer_xspice.inc
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

.param tedge = 2.03125m

vvdda vdda 0 pwl(0 0 20u {vdd})
vvddd vddd 0 pwl(0 0 20u {vddd})
xvocm vocm vocm_source
vemf emf_p 0 500u
xtp inp inn vtp emf_p 0 thermopile
vclk clk 0 pulse(0 {vddd} 0 10n 10n 78.115u 156.25u)
ven en 0 pwl(0 0 50u 0 50.01u {vddd})
xdut vdda vddd 0 inp inn vtp vocm clk en outp outn ready honpile
xadc outp outn adc_load
xwindow step_window
xchop chop_window

.save v(outp) v(outn) v(vocm) v(xdut.xcore.pp) v(xdut.xcore.pn) v(xdut.ch) v(xdut.phi1)
.tran 0.25u 2.5m 0 2u uic
.include $ROOT/benches/solver.inc

.control
set num_threads=1
run
let tedge = 2.03125e-3
let precm = (v(xdut.xcore.pp) + v(xdut.xcore.pn)) / 2
let pre_diff = v(xdut.xcore.pp) - v(xdut.xcore.pn)
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2 - v(vocm)

* preamplifier common mode

let t1 = tedge - 0.1u
let t2 = tedge + 20u
let t3 = tedge + 10u
meas tran cm_before find precm at=$&t1 > /dev/null
meas tran cm_high max precm from=$&tedge to=$&t2 > /dev/null
meas tran cm_low min precm from=$&tedge to=$&t2 > /dev/null
meas tran cm_later find precm at=$&t3 > /dev/null
meas tran d_before find pre_diff at=$&t1 > /dev/null

* vocm and outputs at phi1
meas tran p1rise when v(xdut.phi1)=0.6 rise=1 from=$&tedge > /dev/null
let t4 = p1rise + 2u
meas tran vocm_before find v(vocm) at=$&t1 > /dev/null
meas tran vocm_high max v(vocm) from=$&tedge to=$&t4 > /dev/null
meas tran vocm_low min v(vocm) from=$&tedge to=$&t4 > /dev/null
meas tran outcm_high max outcm from=$&tedge to=$&t4 > /dev/null
meas tran outcm_low min outcm from=$&tedge to=$&t4 > /dev/null

let cm_step = 1e3 * (cm_high - cm_before)
if cm_before - cm_low > cm_high - cm_before
  let cm_step = 1e3 * (cm_before - cm_low)
end
let cm_10us = 1e3 * abs(cm_later - cm_before)
let pre_diff_mv = 1e3 * d_before
let vocm_kick = 1e3 * (vocm_high - vocm_before)
if vocm_before - vocm_low > vocm_high - vocm_before
  let vocm_kick = 1e3 * (vocm_before - vocm_low)
end
let outcm_err = 1e3 * outcm_high
if -outcm_low > outcm_high
  let outcm_err = -1e3 * outcm_low
end
echo "pre_cm_step_mv = $&cm_step"
echo "pre_cm_after_10us_mv = $&cm_10us"
echo "pre_diff_mv = $&pre_diff_mv"
echo "vocm_kick_mv = $&vocm_kick"
echo "out_cm_err_mv = $&outcm_err"

* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
