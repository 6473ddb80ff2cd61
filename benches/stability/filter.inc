* ------------------------------------------------------------------------------
* filter.inc  --  loop gains of the filter and post-amplifier OTAs
* ------------------------------------------------------------------------------
* Each OTA is placed in its feedback network with the switches held in one
* phase. The differential loop is broken at the OTA inputs (DC through L, AC
* through C). The CMFB is continuous-time inside the OTA, so its loop gain is
* taken from the closed-loop response to vocm as T = H / (1 - H).

vf_vdda vdda_f 0 {vdd}

* biquad in phi1: first integrator samples its offset, second integrates; loop of OTA 1 broken
vf_a1_phi1 f_a1_phi1 0 {vdd}
vf_a1_phi1_n f_a1_phi1_n 0 0
vf_a1_phi1e f_a1_phi1e 0 {vdd}
vf_a1_phi1e_n f_a1_phi1e_n 0 0
vf_a1_phi2 f_a1_phi2 0 0
vf_a1_phi2_n f_a1_phi2_n 0 {vdd}
vf_a1_phi2e f_a1_phi2e 0 0
vf_a1_phi2e_n f_a1_phi2e_n 0 {vdd}
vf_a1_rst f_a1_rst 0 0
vf_a1_rst_n f_a1_rst_n 0 {vdd}
vf_a1_ref f_a1_ref 0 dc {vdd/2} ac 1
xf_a1_bq vdda_f 0 f_a1_inp f_a1_inn f_a1_cm f_a1_phi1 f_a1_phi1_n f_a1_phi2 f_a1_phi2_n f_a1_phi1e f_a1_phi1e_n f_a1_phi2e f_a1_phi2e_n f_a1_rst f_a1_rst_n f_a1_x1p f_a1_x1n f_a1_y1p f_a1_y1n f_a1_x2p f_a1_x2n f_a1_y2p f_a1_y2n biquad
xf_a1_ota1 vdda_f 0 f_a1_x1op f_a1_x1on f_a1_y1p f_a1_y1n f_a1_ref f_ib_a11 ota
xf_a1_ota2 vdda_f 0 f_a1_x2p f_a1_x2n f_a1_y2p f_a1_y2n f_a1_cm f_ib_a12 ota
lf_a1_p f_a1_x1p f_a1_x1op 1e9
lf_a1_n f_a1_x1n f_a1_x1on 1e9
cf_a1_p f_a1_x1op f_a1_injp 1
cf_a1_n f_a1_x1on f_a1_injn 1
vf_a1_injp f_a1_injp 0 dc 0 ac 0.5
vf_a1_injn f_a1_injn 0 dc 0 ac -0.5
if_a1_1 vdda_f f_ib_a11 100n
if_a1_2 vdda_f f_ib_a12 100n
vf_a1_cm f_a1_cm 0 {vdd/2}
vf_a1_inp f_a1_inp 0 {vdd/2}
vf_a1_inn f_a1_inn 0 {vdd/2}
cf_a1_lp f_a1_y2p 0 2.5p
cf_a1_ln f_a1_y2n 0 2.5p

* biquad in phi1: first integrator samples its offset, second integrates; loop of OTA 2 broken
vf_a2_phi1 f_a2_phi1 0 {vdd}
vf_a2_phi1_n f_a2_phi1_n 0 0
vf_a2_phi1e f_a2_phi1e 0 {vdd}
vf_a2_phi1e_n f_a2_phi1e_n 0 0
vf_a2_phi2 f_a2_phi2 0 0
vf_a2_phi2_n f_a2_phi2_n 0 {vdd}
vf_a2_phi2e f_a2_phi2e 0 0
vf_a2_phi2e_n f_a2_phi2e_n 0 {vdd}
vf_a2_rst f_a2_rst 0 0
vf_a2_rst_n f_a2_rst_n 0 {vdd}
vf_a2_ref f_a2_ref 0 dc {vdd/2} ac 1
xf_a2_bq vdda_f 0 f_a2_inp f_a2_inn f_a2_cm f_a2_phi1 f_a2_phi1_n f_a2_phi2 f_a2_phi2_n f_a2_phi1e f_a2_phi1e_n f_a2_phi2e f_a2_phi2e_n f_a2_rst f_a2_rst_n f_a2_x1p f_a2_x1n f_a2_y1p f_a2_y1n f_a2_x2p f_a2_x2n f_a2_y2p f_a2_y2n biquad
xf_a2_ota1 vdda_f 0 f_a2_x1p f_a2_x1n f_a2_y1p f_a2_y1n f_a2_cm f_ib_a21 ota
xf_a2_ota2 vdda_f 0 f_a2_x2op f_a2_x2on f_a2_y2p f_a2_y2n f_a2_ref f_ib_a22 ota
lf_a2_p f_a2_x2p f_a2_x2op 1e9
lf_a2_n f_a2_x2n f_a2_x2on 1e9
cf_a2_p f_a2_x2op f_a2_injp 1
cf_a2_n f_a2_x2on f_a2_injn 1
vf_a2_injp f_a2_injp 0 dc 0 ac 0.5
vf_a2_injn f_a2_injn 0 dc 0 ac -0.5
if_a2_1 vdda_f f_ib_a21 100n
if_a2_2 vdda_f f_ib_a22 100n
vf_a2_cm f_a2_cm 0 {vdd/2}
vf_a2_inp f_a2_inp 0 {vdd/2}
vf_a2_inn f_a2_inn 0 {vdd/2}
cf_a2_lp f_a2_y2p 0 2.5p
cf_a2_ln f_a2_y2n 0 2.5p

* biquad in phi2: first integrator integrates, second samples its offset; loop of OTA 1 broken
vf_b1_phi1 f_b1_phi1 0 0
vf_b1_phi1_n f_b1_phi1_n 0 {vdd}
vf_b1_phi1e f_b1_phi1e 0 0
vf_b1_phi1e_n f_b1_phi1e_n 0 {vdd}
vf_b1_phi2 f_b1_phi2 0 {vdd}
vf_b1_phi2_n f_b1_phi2_n 0 0
vf_b1_phi2e f_b1_phi2e 0 {vdd}
vf_b1_phi2e_n f_b1_phi2e_n 0 0
vf_b1_rst f_b1_rst 0 0
vf_b1_rst_n f_b1_rst_n 0 {vdd}
vf_b1_ref f_b1_ref 0 dc {vdd/2} ac 1
xf_b1_bq vdda_f 0 f_b1_inp f_b1_inn f_b1_cm f_b1_phi1 f_b1_phi1_n f_b1_phi2 f_b1_phi2_n f_b1_phi1e f_b1_phi1e_n f_b1_phi2e f_b1_phi2e_n f_b1_rst f_b1_rst_n f_b1_x1p f_b1_x1n f_b1_y1p f_b1_y1n f_b1_x2p f_b1_x2n f_b1_y2p f_b1_y2n biquad
xf_b1_ota1 vdda_f 0 f_b1_x1op f_b1_x1on f_b1_y1p f_b1_y1n f_b1_ref f_ib_b11 ota
xf_b1_ota2 vdda_f 0 f_b1_x2p f_b1_x2n f_b1_y2p f_b1_y2n f_b1_cm f_ib_b12 ota
lf_b1_p f_b1_x1p f_b1_x1op 1e9
lf_b1_n f_b1_x1n f_b1_x1on 1e9
cf_b1_p f_b1_x1op f_b1_injp 1
cf_b1_n f_b1_x1on f_b1_injn 1
vf_b1_injp f_b1_injp 0 dc 0 ac 0.5
vf_b1_injn f_b1_injn 0 dc 0 ac -0.5
if_b1_1 vdda_f f_ib_b11 100n
if_b1_2 vdda_f f_ib_b12 100n
vf_b1_cm f_b1_cm 0 {vdd/2}
vf_b1_inp f_b1_inp 0 {vdd/2}
vf_b1_inn f_b1_inn 0 {vdd/2}
cf_b1_lp f_b1_y2p 0 2.5p
cf_b1_ln f_b1_y2n 0 2.5p

* biquad in phi2: first integrator integrates, second samples its offset; loop of OTA 2 broken
vf_b2_phi1 f_b2_phi1 0 0
vf_b2_phi1_n f_b2_phi1_n 0 {vdd}
vf_b2_phi1e f_b2_phi1e 0 0
vf_b2_phi1e_n f_b2_phi1e_n 0 {vdd}
vf_b2_phi2 f_b2_phi2 0 {vdd}
vf_b2_phi2_n f_b2_phi2_n 0 0
vf_b2_phi2e f_b2_phi2e 0 {vdd}
vf_b2_phi2e_n f_b2_phi2e_n 0 0
vf_b2_rst f_b2_rst 0 0
vf_b2_rst_n f_b2_rst_n 0 {vdd}
vf_b2_ref f_b2_ref 0 dc {vdd/2} ac 1
xf_b2_bq vdda_f 0 f_b2_inp f_b2_inn f_b2_cm f_b2_phi1 f_b2_phi1_n f_b2_phi2 f_b2_phi2_n f_b2_phi1e f_b2_phi1e_n f_b2_phi2e f_b2_phi2e_n f_b2_rst f_b2_rst_n f_b2_x1p f_b2_x1n f_b2_y1p f_b2_y1n f_b2_x2p f_b2_x2n f_b2_y2p f_b2_y2n biquad
xf_b2_ota1 vdda_f 0 f_b2_x1p f_b2_x1n f_b2_y1p f_b2_y1n f_b2_cm f_ib_b21 ota
xf_b2_ota2 vdda_f 0 f_b2_x2op f_b2_x2on f_b2_y2p f_b2_y2n f_b2_ref f_ib_b22 ota
lf_b2_p f_b2_x2p f_b2_x2op 1e9
lf_b2_n f_b2_x2n f_b2_x2on 1e9
cf_b2_p f_b2_x2op f_b2_injp 1
cf_b2_n f_b2_x2on f_b2_injn 1
vf_b2_injp f_b2_injp 0 dc 0 ac 0.5
vf_b2_injn f_b2_injn 0 dc 0 ac -0.5
if_b2_1 vdda_f f_ib_b21 100n
if_b2_2 vdda_f f_ib_b22 100n
vf_b2_cm f_b2_cm 0 {vdd/2}
vf_b2_inp f_b2_inp 0 {vdd/2}
vf_b2_inn f_b2_inn 0 {vdd/2}
cf_b2_lp f_b2_y2p 0 2.5p
cf_b2_ln f_b2_y2n 0 2.5p

* post-amplifier in phi1: offset sampling, 2 pF ADC load
vf_c_phi1 f_c_phi1 0 {vdd}
vf_c_phi1_n f_c_phi1_n 0 0
vf_c_phi1e f_c_phi1e 0 {vdd}
vf_c_phi1e_n f_c_phi1e_n 0 0
vf_c_phi2 f_c_phi2 0 0
vf_c_phi2_n f_c_phi2_n 0 {vdd}
vf_c_phi2e f_c_phi2e 0 0
vf_c_phi2e_n f_c_phi2e_n 0 {vdd}
vf_c_hold f_c_hold 0 0
vf_c_hold_n f_c_hold_n 0 {vdd}
vf_c_ref f_c_ref 0 dc {vdd/2} ac 1
xf_c_pa vdda_f 0 f_c_inp f_c_inn f_c_cm f_c_phi1 f_c_phi1_n f_c_phi2 f_c_phi2_n f_c_phi1e f_c_phi1e_n f_c_hold f_c_hold_n f_c_x3p f_c_x3n f_c_y3p f_c_y3n postamp
xf_c_ota3 vdda_f 0 f_c_x3op f_c_x3on f_c_y3p f_c_y3n f_c_ref f_ib_c ota
lf_c_p f_c_x3p f_c_x3op 1e9
lf_c_n f_c_x3n f_c_x3on 1e9
cf_c_p f_c_x3op f_c_injp 1
cf_c_n f_c_x3on f_c_injn 1
vf_c_injp f_c_injp 0 dc 0 ac 0.5
vf_c_injn f_c_injn 0 dc 0 ac -0.5
if_c vdda_f f_ib_c 100n
vf_c_cm f_c_cm 0 {vdd/2}
vf_c_inp f_c_inp 0 {vdd/2}
vf_c_inn f_c_inn 0 {vdd/2}
cf_c_lp f_c_y3p 0 2p
cf_c_ln f_c_y3n 0 2p

* post-amplifier in phi2: amplifying, 2 pF ADC load
vf_d_phi1 f_d_phi1 0 0
vf_d_phi1_n f_d_phi1_n 0 {vdd}
vf_d_phi1e f_d_phi1e 0 0
vf_d_phi1e_n f_d_phi1e_n 0 {vdd}
vf_d_phi2 f_d_phi2 0 {vdd}
vf_d_phi2_n f_d_phi2_n 0 0
vf_d_phi2e f_d_phi2e 0 {vdd}
vf_d_phi2e_n f_d_phi2e_n 0 0
vf_d_hold f_d_hold 0 0
vf_d_hold_n f_d_hold_n 0 {vdd}
vf_d_ref f_d_ref 0 dc {vdd/2} ac 1
xf_d_pa vdda_f 0 f_d_inp f_d_inn f_d_cm f_d_phi1 f_d_phi1_n f_d_phi2 f_d_phi2_n f_d_phi1e f_d_phi1e_n f_d_hold f_d_hold_n f_d_x3p f_d_x3n f_d_y3p f_d_y3n postamp
xf_d_ota3 vdda_f 0 f_d_x3op f_d_x3on f_d_y3p f_d_y3n f_d_ref f_ib_d ota
lf_d_p f_d_x3p f_d_x3op 1e9
lf_d_n f_d_x3n f_d_x3on 1e9
cf_d_p f_d_x3op f_d_injp 1
cf_d_n f_d_x3on f_d_injn 1
vf_d_injp f_d_injp 0 dc 0 ac 0.5
vf_d_injn f_d_injn 0 dc 0 ac -0.5
if_d vdda_f f_ib_d 100n
vf_d_cm f_d_cm 0 {vdd/2}
vf_d_inp f_d_inp 0 {vdd/2}
vf_d_inn f_d_inn 0 {vdd/2}
cf_d_lp f_d_y3p 0 2p
cf_d_ln f_d_y3n 0 2p

.control
set num_threads=1
ac dec 40 100 100meg
let lg_a1 = -(v(f_a1_x1p) - v(f_a1_x1n)) / (v(f_a1_x1op) - v(f_a1_x1on))
let cl_a1 = (v(f_a1_y1p) + v(f_a1_y1n)) / 2 / v(f_a1_ref)
let cm_a1 = cl_a1 / (1 - cl_a1)
meas ac fu_a1 when vdb(lg_a1)=0 fall=1
let phase_a1 = cph(lg_a1)
meas ac ph_a1 find phase_a1 at=fu_a1
meas ac fc_a1 when vdb(cm_a1)=0 fall=1
let phasecm_a1 = cph(cm_a1)
meas ac pc_a1 find phasecm_a1 at=fc_a1
let pm_a1 = 180 + ph_a1 * 180 / pi
let pmc_a1 = 180 + pc_a1 * 180 / pi
let lg_a2 = -(v(f_a2_x2p) - v(f_a2_x2n)) / (v(f_a2_x2op) - v(f_a2_x2on))
let cl_a2 = (v(f_a2_y2p) + v(f_a2_y2n)) / 2 / v(f_a2_ref)
let cm_a2 = cl_a2 / (1 - cl_a2)
meas ac fu_a2 when vdb(lg_a2)=0 fall=1
let phase_a2 = cph(lg_a2)
meas ac ph_a2 find phase_a2 at=fu_a2
meas ac fc_a2 when vdb(cm_a2)=0 fall=1
let phasecm_a2 = cph(cm_a2)
meas ac pc_a2 find phasecm_a2 at=fc_a2
let pm_a2 = 180 + ph_a2 * 180 / pi
let pmc_a2 = 180 + pc_a2 * 180 / pi
let lg_b1 = -(v(f_b1_x1p) - v(f_b1_x1n)) / (v(f_b1_x1op) - v(f_b1_x1on))
let cl_b1 = (v(f_b1_y1p) + v(f_b1_y1n)) / 2 / v(f_b1_ref)
let cm_b1 = cl_b1 / (1 - cl_b1)
meas ac fu_b1 when vdb(lg_b1)=0 fall=1
let phase_b1 = cph(lg_b1)
meas ac ph_b1 find phase_b1 at=fu_b1
meas ac fc_b1 when vdb(cm_b1)=0 fall=1
let phasecm_b1 = cph(cm_b1)
meas ac pc_b1 find phasecm_b1 at=fc_b1
let pm_b1 = 180 + ph_b1 * 180 / pi
let pmc_b1 = 180 + pc_b1 * 180 / pi
let lg_b2 = -(v(f_b2_x2p) - v(f_b2_x2n)) / (v(f_b2_x2op) - v(f_b2_x2on))
let cl_b2 = (v(f_b2_y2p) + v(f_b2_y2n)) / 2 / v(f_b2_ref)
let cm_b2 = cl_b2 / (1 - cl_b2)
meas ac fu_b2 when vdb(lg_b2)=0 fall=1
let phase_b2 = cph(lg_b2)
meas ac ph_b2 find phase_b2 at=fu_b2
meas ac fc_b2 when vdb(cm_b2)=0 fall=1
let phasecm_b2 = cph(cm_b2)
meas ac pc_b2 find phasecm_b2 at=fc_b2
let pm_b2 = 180 + ph_b2 * 180 / pi
let pmc_b2 = 180 + pc_b2 * 180 / pi
let lg_c = -(v(f_c_x3p) - v(f_c_x3n)) / (v(f_c_x3op) - v(f_c_x3on))
let cl_c = (v(f_c_y3p) + v(f_c_y3n)) / 2 / v(f_c_ref)
let cm_c = cl_c / (1 - cl_c)
meas ac fu_c when vdb(lg_c)=0 fall=1
let phase_c = cph(lg_c)
meas ac ph_c find phase_c at=fu_c
meas ac fc_c when vdb(cm_c)=0 fall=1
let phasecm_c = cph(cm_c)
meas ac pc_c find phasecm_c at=fc_c
let pm_c = 180 + ph_c * 180 / pi
let pmc_c = 180 + pc_c * 180 / pi
let lg_d = -(v(f_d_x3p) - v(f_d_x3n)) / (v(f_d_x3op) - v(f_d_x3on))
let cl_d = (v(f_d_y3p) + v(f_d_y3n)) / 2 / v(f_d_ref)
let cm_d = cl_d / (1 - cl_d)
meas ac fu_d when vdb(lg_d)=0 fall=1
let phase_d = cph(lg_d)
meas ac ph_d find phase_d at=fu_d
meas ac fc_d when vdb(cm_d)=0 fall=1
let phasecm_d = cph(cm_d)
meas ac pc_d find phasecm_d at=fc_d
let pm_d = 180 + ph_d * 180 / pi
let pmc_d = 180 + pc_d * 180 / pi

let pms = vector(4)
let pms[0] = pm_a1
let pms[1] = pm_a2
let pms[2] = pm_b1
let pms[3] = pm_b2
let cms = vector(4)
let cms[0] = pmc_a1
let cms[1] = pmc_a2
let cms[2] = pmc_b1
let cms[3] = pmc_b2
let filter_pm = vecmin(pms)
let filter_cmfb_pm = vecmin(cms)
let postamp_pm = pm_c
if pm_d < postamp_pm
  let postamp_pm = pm_d
end
let postamp_cmfb_pm = pmc_c
if pmc_d < postamp_cmfb_pm
  let postamp_cmfb_pm = pmc_d
end
echo "filter_pm_deg = $&filter_pm"
echo "filter_cmfb_pm_deg = $&filter_cmfb_pm"
echo "postamp_pm_deg = $&postamp_pm"
echo "postamp_cmfb_pm_deg = $&postamp_cmfb_pm"
.endc
