* ------------------------------------------------------------------------------
* core.inc  --  preamplifier loops for the stability bench
* ------------------------------------------------------------------------------
* loops broken on the preamplifier's schematic, since the extracted core is flat
.include $ROOT/build/cells/preamp.spice
.include $ROOT/build/cells/preamp_cmfb.spice

* supply, vocm
vc_dd  c_vdda 0 {vdd}
vc_cm  c_cm0 0 {vdd/2}
rc_cm  c_cm0 c_vocm 10k
cc_cm  c_vocm 0 10p

* ------------------------------------------------------------------ differential loop
* outp into a replica stage through 1 F, its bias through 1 GH
xc_bias1 c_vdda 0 c_vdda 0 c_vtp1 c_ok1 c_ib11 c_ib12 c_ib13 c_vbp1 c_vbpc1 c_vbnc1 c_vbn1 bias
xc_ld11 c_ib11 c_ib11 0 0 sg13_lv_nmos w=1u l=1u
xc_ld12 c_ib12 c_ib12 0 0 sg13_lv_nmos w=1u l=1u
xc_ld13 c_ib13 c_ib13 0 0 sg13_lv_nmos w=1u l=1u

vc_inp c_gp c_vtp1 dc 0 ac 0.5
vc_inn c_gn c_vtp1 dc 0 ac -0.5
xc_amp1 c_vdda 0 c_gp c_gn c_outp c_outn c_mid1 c_vbp1 c_vbpc1 c_vbnc1 c_vbn1 c_cmfb1 preamp
xc_cm1 c_vdda 0 c_mid1 c_vocm c_cmfb1 c_vbp1 preamp_cmfb

* replica load, outp returns to inn
cc_rn c_outp c_rgn 1
lc_rn c_rgn c_vtp1 1g
cc_rp c_outn c_rgp 1
lc_rp c_rgp c_vtp1 1g
xc_amp2 c_vdda 0 c_rgp c_rgn c_routp c_routn c_mid2 c_vbp1 c_vbpc1 c_vbnc1 c_vbn1 c_cmfb2 preamp
xc_cm2 c_vdda 0 c_mid2 c_vocm c_cmfb2 c_vbp1 preamp_cmfb

* ------------------------------------------------------------------ common-mode loop
* broken at the CMFB sense gate, no filter load
xc_bias2 c_vdda 0 c_vdda 0 c_vtp2 c_ok2 c_ib21 c_ib22 c_ib23 c_vbp2 c_vbpc2 c_vbnc2 c_vbn2 bias
xc_ld21 c_ib21 c_ib21 0 0 sg13_lv_nmos w=1u l=1u
xc_ld22 c_ib22 c_ib22 0 0 sg13_lv_nmos w=1u l=1u
xc_ld23 c_ib23 c_ib23 0 0 sg13_lv_nmos w=1u l=1u

xc_amp3 c_vdda 0 c_vtp2 c_vtp2 c_coutp c_coutn c_mid3 c_vbp2 c_vbpc2 c_vbnc2 c_vbn2 c_cmfb3 preamp
xc_cm3 c_vdda 0 c_msense c_vocm c_cmfb3 c_vbp2 preamp_cmfb
lc_ms c_mid3 c_msense 1g
cc_ms c_mtest c_msense 1
vc_mt c_mtest 0 dc 0 ac 1

.control
ac dec 100 1 1g

* loop gains, phase unwrapped in degrees
let c_t1 = (v(c_outp) - v(c_outn)) / (v(c_gp) - v(c_gn))
let c_t2 = -v(c_mid3) / v(c_msense)
let c_m1 = mag(c_t1)
let c_p1 = cph(c_t1) * 180 / pi
let c_m2 = mag(c_t2)
let c_p2 = cph(c_t2) * 180 / pi

* phase margin at the unity-gain crossing
let c_pm1 = -999
let c_pm2 = -999
let c_n = length(c_m1)
let c_k = 0
while c_k < c_n - 1
  let c_j = c_k + 1
  if c_m1[c_k] >= 1 and c_m1[c_j] < 1
    let c_pm1 = 180 + c_p1[c_k] + (c_p1[c_j] - c_p1[c_k]) * (c_m1[c_k] - 1) / (c_m1[c_k] - c_m1[c_j])
  end
  if c_m2[c_k] >= 1 and c_m2[c_j] < 1
    let c_pm2 = 180 + c_p2[c_k] + (c_p2[c_j] - c_p2[c_k]) * (c_m2[c_k] - 1) / (c_m2[c_k] - c_m2[c_j])
  end
  let c_k = c_k + 1
end
echo "preamp_pm_deg = $&c_pm1"
echo "preamp_cmfb_pm_deg = $&c_pm2"
.endc
