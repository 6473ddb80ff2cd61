honpile power-down current and outputs
* ------------------------------------------------------------------------------
* powerdown.sp  --  honpile power-down with clk running, then stopped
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
vclkrun clkrun 0 pulse(0 {vddd} 0 10n 10n 78.115u 156.25u)
bclk clk 0 v = v(clkrun) * (time < 7.45e-3 ? 1 : 0)
ven en 0 pwl(0 0 50u 0 50.01u {vddd} 3m {vddd} 3.00001m 0)

xdut vdda vddd 0 inp inn vtp vocm clk en outp outn ready honpile
xadc outp outn adc_load
* clk's last edge falls at 7.421875 ms, the 96th from zero, and chop stops
* flipping once en falls at 3 ms and clears the sequencer, after the 20th
* rising edge; the windows end there, as nothing of clkgen switches later
xwindow step_window count=96
xchop chop_window count=20

* reference apart from vocm
vhalf half 0 {vdd / 2}

* bias branch currents
.save i(vvdda) v(outp) v(outn) v(vocm) v(half)
.save @n.xdut.xbias.xmb1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmb2.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmc1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmn1.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmq1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmk2.nsg13_lv_nmos[ids]
.save @n.xdut.xfilter.xota1.xmnref.nsg13_lv_nmos[ids]
.save @n.xdut.xfilter.xota2.xmnref.nsg13_lv_nmos[ids]
.save @n.xdut.xpost.xota3.xmnref.nsg13_lv_nmos[ids]
.tran 0.25u 10m 0 2u uic

.include $ROOT/benches/solver.inc

.control
set num_threads=1
run
let reached = vecmax(time)
set reached = $&reached

* quiescent current
meas tran running avg i(vvdda) from=5.5m to=7.4m
meas tran stopped avg i(vvdda) from=8.5m to=10m
let out_diff = v(outp) - v(outn)
let out_cm_err = (v(outp) + v(outn)) / 2 - v(half)
let vocm_err = v(vocm) - v(half)
meas tran outd find out_diff at=9.9m
meas tran outcm find out_cm_err at=9.9m
meas tran vocmd find vocm_err at=9.9m

* branch currents with clk stopped
let i_vbp = @n.xdut.xbias.xmb1.nsg13_lv_pmos[ids]
let i_nref = @n.xdut.xbias.xmb2.nsg13_lv_pmos[ids]
let i_vtp = @n.xdut.xbias.xmc1.nsg13_lv_pmos[ids]
let i_vbn = @n.xdut.xbias.xmn1.nsg13_lv_pmos[ids]
let i_ok = @n.xdut.xbias.xmq1.nsg13_lv_pmos[ids]
let i_start = @n.xdut.xbias.xmk2.nsg13_lv_nmos[ids]
let i_ota1 = @n.xdut.xfilter.xota1.xmnref.nsg13_lv_nmos[ids]
let i_ota2 = @n.xdut.xfilter.xota2.xmnref.nsg13_lv_nmos[ids]
let i_post = @n.xdut.xpost.xota3.xmnref.nsg13_lv_nmos[ids]
meas tran a_vbp avg i_vbp from=8.5m to=10m
meas tran a_nref avg i_nref from=8.5m to=10m
meas tran a_vtp avg i_vtp from=8.5m to=10m
meas tran a_vbn avg i_vbn from=8.5m to=10m
meas tran a_ok avg i_ok from=8.5m to=10m
meas tran a_start avg i_start from=8.5m to=10m
meas tran a_ota1 avg i_ota1 from=8.5m to=10m
meas tran a_ota2 avg i_ota2 from=8.5m to=10m
meas tran a_post avg i_post from=8.5m to=10m

* A run that stopped early keeps stale measures, so it prints nothing.
if $reached > 9.99e-3
  let worse = max(abs(running), abs(stopped)) * 1e9
  let diff_mv = abs(outd) * 1e3
  let cm_mv = abs(outcm) * 1e3
  echo "iq_na = $&worse"
  echo "out_diff_mv = $&diff_mv"
  echo "out_cm_err_mv = $&cm_mv"
  let vocm_mv = vocmd * 1e3
  echo "vocm_err_mv = $&vocm_mv"
  let pd_vbp_na = abs(a_vbp) * 1e9
  let pd_nref_na = abs(a_nref) * 1e9
  let pd_vtp_na = abs(a_vtp) * 1e9
  let pd_vbn_na = abs(a_vbn) * 1e9
  let pd_ok_na = abs(a_ok) * 1e9
  let pd_start_na = abs(a_start) * 1e9
  let pd_ib_ota1_na = abs(a_ota1) * 1e9
  let pd_ib_ota2_na = abs(a_ota2) * 1e9
  let pd_ib_post_na = abs(a_post) * 1e9
  echo "pd_vbp_na = $&pd_vbp_na"
  echo "pd_nref_na = $&pd_nref_na"
  echo "pd_vtp_na = $&pd_vtp_na"
  echo "pd_vbn_na = $&pd_vbn_na"
  echo "pd_ok_na = $&pd_ok_na"
  echo "pd_start_na = $&pd_start_na"
  echo "pd_ib_ota1_na = $&pd_ib_ota1_na"
  echo "pd_ib_ota2_na = $&pd_ib_ota2_na"
  echo "pd_ib_post_na = $&pd_ib_post_na"
end
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
