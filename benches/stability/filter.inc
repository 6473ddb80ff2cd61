* ------------------------------------------------------------------------------
* filter.inc  --  loop gains of the filter and post-amplifier OTAs
* ------------------------------------------------------------------------------
* The common-mode loop gain is the impedance at cmp with the OTA outputs held
* by 1 F over the impedance with every loop closed, minus one. cmp gets its DC
* level through 1 GH, which resonates near 6 Hz, below the sweep.
* The test currents into cmp are 1 nA, because 1 A drove the output common
* mode to gigavolts and leaked into the differential loop gain.
* Floating plates need rshunt, or Newton stalls once several cases share one
* matrix.
.options rshunt=1e11

vf_vdda vdda_f 0 {vdd}

* biquad in phi1, first integrator sampling its offset
vf_a1_phi1    f_a1_phi1    0 {vdd}
vf_a1_phi1_n  f_a1_phi1_n  0 0
vf_a1_phi1e   f_a1_phi1e   0 {vdd}
vf_a1_phi1e_n f_a1_phi1e_n 0 0
vf_a1_phi2    f_a1_phi2    0 0
vf_a1_phi2_n  f_a1_phi2_n  0 {vdd}
vf_a1_phi2e   f_a1_phi2e   0 0
vf_a1_phi2e_n f_a1_phi2e_n 0 {vdd}
vf_a1_rst     f_a1_rst     0 0
vf_a1_rst_n   f_a1_rst_n   0 {vdd}
vf_a1_cm      f_a1_cm      0 {vdd/2}
vf_a1_inp     f_a1_inp     0 {vdd/2}
vf_a1_inn     f_a1_inn     0 {vdd/2}
xf_a1_bq vdda_f 0 f_a1_inp f_a1_inn f_a1_cm f_a1_phi1 f_a1_phi1_n f_a1_phi2 f_a1_phi2_n f_a1_phi1e f_a1_phi1e_n f_a1_phi2e f_a1_phi2e_n f_a1_rst f_a1_rst_n f_a1_x1p f_a1_x1n f_a1_y1p f_a1_y1n f_a1_x2p f_a1_x2n f_a1_y2p f_a1_y2n biquad
xf_a1_ota1 vdda_f 0 f_a1_x1op f_a1_x1on f_a1_y1p f_a1_y1n f_a1_cm f_a1_ib1 f_a1_phi1 f_a1_phi1_n f_a1_phi2 f_a1_phi2_n ota
bf_a1_cm1 f_a1_cmset1 0 v = (v(f_a1_y1p) + v(f_a1_y1n)) / 2 - v(f_a1_cm) + v(xf_a1_ota1.cmb)
lf_a1_cm1 f_a1_cmset1 xf_a1_ota1.cmp 1e9
if_a1_ib1 vdda_f f_a1_ib1 100n
xf_a1_ota2 vdda_f 0 f_a1_x2p f_a1_x2n f_a1_y2p f_a1_y2n f_a1_cm f_a1_ib2 f_a1_phi2 f_a1_phi2_n f_a1_phi1 f_a1_phi1_n ota
bf_a1_cm2 f_a1_cmset2 0 v = (v(f_a1_y2p) + v(f_a1_y2n)) / 2 - v(f_a1_cm) + v(xf_a1_ota2.cmb)
lf_a1_cm2 f_a1_cmset2 xf_a1_ota2.cmp 1e9
if_a1_ib2 vdda_f f_a1_ib2 100n
cf_a1_lp f_a1_y2p 0 2.5p
cf_a1_ln f_a1_y2n 0 2.5p
lf_a1_hp f_a1_y2n f_a1_x2p 1e9
lf_a1_hn f_a1_y2p f_a1_x2n 1e9
lf_a1_p f_a1_x1p f_a1_x1op 1e9
lf_a1_n f_a1_x1n f_a1_x1on 1e9
cf_a1_p f_a1_x1op f_a1_injp 1
cf_a1_n f_a1_x1on f_a1_injn 1
vf_a1_injp f_a1_injp 0 dc 0 ac 0.5
vf_a1_injn f_a1_injn 0 dc 0 ac -0.5
if_a1_cmfb 0 xf_a1_ota1.cmp dc 0 ac 1n
cf_a1_kp f_a1_y1p 0 1e-18
cf_a1_kn f_a1_y1n 0 1e-18

* biquad in phi1, second integrator working
vf_a2_phi1    f_a2_phi1    0 {vdd}
vf_a2_phi1_n  f_a2_phi1_n  0 0
vf_a2_phi1e   f_a2_phi1e   0 {vdd}
vf_a2_phi1e_n f_a2_phi1e_n 0 0
vf_a2_phi2    f_a2_phi2    0 0
vf_a2_phi2_n  f_a2_phi2_n  0 {vdd}
vf_a2_phi2e   f_a2_phi2e   0 0
vf_a2_phi2e_n f_a2_phi2e_n 0 {vdd}
vf_a2_rst     f_a2_rst     0 0
vf_a2_rst_n   f_a2_rst_n   0 {vdd}
vf_a2_cm      f_a2_cm      0 {vdd/2}
vf_a2_inp     f_a2_inp     0 {vdd/2}
vf_a2_inn     f_a2_inn     0 {vdd/2}
xf_a2_bq vdda_f 0 f_a2_inp f_a2_inn f_a2_cm f_a2_phi1 f_a2_phi1_n f_a2_phi2 f_a2_phi2_n f_a2_phi1e f_a2_phi1e_n f_a2_phi2e f_a2_phi2e_n f_a2_rst f_a2_rst_n f_a2_x1p f_a2_x1n f_a2_y1p f_a2_y1n f_a2_x2p f_a2_x2n f_a2_y2p f_a2_y2n biquad
xf_a2_ota1 vdda_f 0 f_a2_x1p f_a2_x1n f_a2_y1p f_a2_y1n f_a2_cm f_a2_ib1 f_a2_phi1 f_a2_phi1_n f_a2_phi2 f_a2_phi2_n ota
bf_a2_cm1 f_a2_cmset1 0 v = (v(f_a2_y1p) + v(f_a2_y1n)) / 2 - v(f_a2_cm) + v(xf_a2_ota1.cmb)
lf_a2_cm1 f_a2_cmset1 xf_a2_ota1.cmp 1e9
if_a2_ib1 vdda_f f_a2_ib1 100n
xf_a2_ota2 vdda_f 0 f_a2_x2op f_a2_x2on f_a2_y2p f_a2_y2n f_a2_cm f_a2_ib2 f_a2_phi2 f_a2_phi2_n f_a2_phi1 f_a2_phi1_n ota
bf_a2_cm2 f_a2_cmset2 0 v = (v(f_a2_y2p) + v(f_a2_y2n)) / 2 - v(f_a2_cm) + v(xf_a2_ota2.cmb)
lf_a2_cm2 f_a2_cmset2 xf_a2_ota2.cmp 1e9
if_a2_ib2 vdda_f f_a2_ib2 100n
cf_a2_lp f_a2_y2p 0 2.5p
cf_a2_ln f_a2_y2n 0 2.5p
lf_a2_hp f_a2_y2n f_a2_x2p 1e9
lf_a2_hn f_a2_y2p f_a2_x2n 1e9
lf_a2_p f_a2_x2p f_a2_x2op 1e9
lf_a2_n f_a2_x2n f_a2_x2on 1e9
cf_a2_p f_a2_x2op f_a2_injp 1
cf_a2_n f_a2_x2on f_a2_injn 1
vf_a2_injp f_a2_injp 0 dc 0 ac 0.5
vf_a2_injn f_a2_injn 0 dc 0 ac -0.5
if_a2_cmfb 0 xf_a2_ota2.cmp dc 0 ac 1n
cf_a2_kp f_a2_y2p 0 1e-18
cf_a2_kn f_a2_y2n 0 1e-18

* biquad in phi2, first integrator working
vf_b1_phi1    f_b1_phi1    0 0
vf_b1_phi1_n  f_b1_phi1_n  0 {vdd}
vf_b1_phi1e   f_b1_phi1e   0 0
vf_b1_phi1e_n f_b1_phi1e_n 0 {vdd}
vf_b1_phi2    f_b1_phi2    0 {vdd}
vf_b1_phi2_n  f_b1_phi2_n  0 0
vf_b1_phi2e   f_b1_phi2e   0 {vdd}
vf_b1_phi2e_n f_b1_phi2e_n 0 0
vf_b1_rst     f_b1_rst     0 0
vf_b1_rst_n   f_b1_rst_n   0 {vdd}
vf_b1_cm      f_b1_cm      0 {vdd/2}
vf_b1_inp     f_b1_inp     0 {vdd/2}
vf_b1_inn     f_b1_inn     0 {vdd/2}
xf_b1_bq vdda_f 0 f_b1_inp f_b1_inn f_b1_cm f_b1_phi1 f_b1_phi1_n f_b1_phi2 f_b1_phi2_n f_b1_phi1e f_b1_phi1e_n f_b1_phi2e f_b1_phi2e_n f_b1_rst f_b1_rst_n f_b1_x1p f_b1_x1n f_b1_y1p f_b1_y1n f_b1_x2p f_b1_x2n f_b1_y2p f_b1_y2n biquad
xf_b1_ota1 vdda_f 0 f_b1_x1op f_b1_x1on f_b1_y1p f_b1_y1n f_b1_cm f_b1_ib1 f_b1_phi1 f_b1_phi1_n f_b1_phi2 f_b1_phi2_n ota
bf_b1_cm1 f_b1_cmset1 0 v = (v(f_b1_y1p) + v(f_b1_y1n)) / 2 - v(f_b1_cm) + v(xf_b1_ota1.cmb)
lf_b1_cm1 f_b1_cmset1 xf_b1_ota1.cmp 1e9
if_b1_ib1 vdda_f f_b1_ib1 100n
xf_b1_ota2 vdda_f 0 f_b1_x2p f_b1_x2n f_b1_y2p f_b1_y2n f_b1_cm f_b1_ib2 f_b1_phi2 f_b1_phi2_n f_b1_phi1 f_b1_phi1_n ota
bf_b1_cm2 f_b1_cmset2 0 v = (v(f_b1_y2p) + v(f_b1_y2n)) / 2 - v(f_b1_cm) + v(xf_b1_ota2.cmb)
lf_b1_cm2 f_b1_cmset2 xf_b1_ota2.cmp 1e9
if_b1_ib2 vdda_f f_b1_ib2 100n
cf_b1_lp f_b1_y2p 0 2.5p
cf_b1_ln f_b1_y2n 0 2.5p
lf_b1_hp f_b1_y1n f_b1_x1p 1e9
lf_b1_hn f_b1_y1p f_b1_x1n 1e9
lf_b1_p f_b1_x1p f_b1_x1op 1e9
lf_b1_n f_b1_x1n f_b1_x1on 1e9
cf_b1_p f_b1_x1op f_b1_injp 1
cf_b1_n f_b1_x1on f_b1_injn 1
vf_b1_injp f_b1_injp 0 dc 0 ac 0.5
vf_b1_injn f_b1_injn 0 dc 0 ac -0.5
if_b1_cmfb 0 xf_b1_ota1.cmp dc 0 ac 1n
cf_b1_kp f_b1_y1p 0 1e-18
cf_b1_kn f_b1_y1n 0 1e-18

* biquad in phi2, second integrator sampling its offset
vf_b2_phi1    f_b2_phi1    0 0
vf_b2_phi1_n  f_b2_phi1_n  0 {vdd}
vf_b2_phi1e   f_b2_phi1e   0 0
vf_b2_phi1e_n f_b2_phi1e_n 0 {vdd}
vf_b2_phi2    f_b2_phi2    0 {vdd}
vf_b2_phi2_n  f_b2_phi2_n  0 0
vf_b2_phi2e   f_b2_phi2e   0 {vdd}
vf_b2_phi2e_n f_b2_phi2e_n 0 0
vf_b2_rst     f_b2_rst     0 0
vf_b2_rst_n   f_b2_rst_n   0 {vdd}
vf_b2_cm      f_b2_cm      0 {vdd/2}
vf_b2_inp     f_b2_inp     0 {vdd/2}
vf_b2_inn     f_b2_inn     0 {vdd/2}
xf_b2_bq vdda_f 0 f_b2_inp f_b2_inn f_b2_cm f_b2_phi1 f_b2_phi1_n f_b2_phi2 f_b2_phi2_n f_b2_phi1e f_b2_phi1e_n f_b2_phi2e f_b2_phi2e_n f_b2_rst f_b2_rst_n f_b2_x1p f_b2_x1n f_b2_y1p f_b2_y1n f_b2_x2p f_b2_x2n f_b2_y2p f_b2_y2n biquad
xf_b2_ota1 vdda_f 0 f_b2_x1p f_b2_x1n f_b2_y1p f_b2_y1n f_b2_cm f_b2_ib1 f_b2_phi1 f_b2_phi1_n f_b2_phi2 f_b2_phi2_n ota
bf_b2_cm1 f_b2_cmset1 0 v = (v(f_b2_y1p) + v(f_b2_y1n)) / 2 - v(f_b2_cm) + v(xf_b2_ota1.cmb)
lf_b2_cm1 f_b2_cmset1 xf_b2_ota1.cmp 1e9
if_b2_ib1 vdda_f f_b2_ib1 100n
xf_b2_ota2 vdda_f 0 f_b2_x2op f_b2_x2on f_b2_y2p f_b2_y2n f_b2_cm f_b2_ib2 f_b2_phi2 f_b2_phi2_n f_b2_phi1 f_b2_phi1_n ota
bf_b2_cm2 f_b2_cmset2 0 v = (v(f_b2_y2p) + v(f_b2_y2n)) / 2 - v(f_b2_cm) + v(xf_b2_ota2.cmb)
lf_b2_cm2 f_b2_cmset2 xf_b2_ota2.cmp 1e9
if_b2_ib2 vdda_f f_b2_ib2 100n
cf_b2_lp f_b2_y2p 0 2.5p
cf_b2_ln f_b2_y2n 0 2.5p
lf_b2_hp f_b2_y1n f_b2_x1p 1e9
lf_b2_hn f_b2_y1p f_b2_x1n 1e9
lf_b2_p f_b2_x2p f_b2_x2op 1e9
lf_b2_n f_b2_x2n f_b2_x2on 1e9
cf_b2_p f_b2_x2op f_b2_injp 1
cf_b2_n f_b2_x2on f_b2_injn 1
vf_b2_injp f_b2_injp 0 dc 0 ac 0.5
vf_b2_injn f_b2_injn 0 dc 0 ac -0.5
if_b2_cmfb 0 xf_b2_ota2.cmp dc 0 ac 1n
cf_b2_kp f_b2_y2p 0 1e-18
cf_b2_kn f_b2_y2n 0 1e-18

* post-amplifier in phi1, sampling its offset
vf_c_phi1    f_c_phi1    0 {vdd}
vf_c_phi1_n  f_c_phi1_n  0 0
vf_c_phi1e   f_c_phi1e   0 {vdd}
vf_c_phi1e_n f_c_phi1e_n 0 0
vf_c_phi2    f_c_phi2    0 0
vf_c_phi2_n  f_c_phi2_n  0 {vdd}
vf_c_phi2e   f_c_phi2e   0 0
vf_c_phi2e_n f_c_phi2e_n 0 {vdd}
vf_c_hold    f_c_hold    0 0
vf_c_hold_n  f_c_hold_n  0 {vdd}
vf_c_cm      f_c_cm      0 {vdd/2}
vf_c_inp     f_c_inp     0 {vdd/2}
vf_c_inn     f_c_inn     0 {vdd/2}
xf_c_pa vdda_f 0 f_c_inp f_c_inn f_c_cm f_c_phi1 f_c_phi1_n f_c_phi2 f_c_phi2_n f_c_phi1e f_c_phi1e_n f_c_hold f_c_hold_n f_c_x3p f_c_x3n f_c_y3p f_c_y3n postamp
xf_c_ota3 vdda_f 0 f_c_x3op f_c_x3on f_c_y3p f_c_y3n f_c_cm f_c_ib3 f_c_phi1 f_c_phi1_n f_c_phi2 f_c_phi2_n ota
bf_c_cm3 f_c_cmset3 0 v = (v(f_c_y3p) + v(f_c_y3n)) / 2 - v(f_c_cm) + v(xf_c_ota3.cmb)
lf_c_cm3 f_c_cmset3 xf_c_ota3.cmp 1e9
if_c_ib3 vdda_f f_c_ib3 100n
cf_c_lp f_c_y3p 0 2p
cf_c_ln f_c_y3n 0 2p
lf_c_p f_c_x3p f_c_x3op 1e9
lf_c_n f_c_x3n f_c_x3on 1e9
cf_c_p f_c_x3op f_c_injp 1
cf_c_n f_c_x3on f_c_injn 1
vf_c_injp f_c_injp 0 dc 0 ac 0.5
vf_c_injn f_c_injn 0 dc 0 ac -0.5
if_c_cmfb 0 xf_c_ota3.cmp dc 0 ac 1n
cf_c_kp f_c_y3p 0 1e-18
cf_c_kn f_c_y3n 0 1e-18

* post-amplifier in phi2, amplifying
vf_d_phi1    f_d_phi1    0 0
vf_d_phi1_n  f_d_phi1_n  0 {vdd}
vf_d_phi1e   f_d_phi1e   0 0
vf_d_phi1e_n f_d_phi1e_n 0 {vdd}
vf_d_phi2    f_d_phi2    0 {vdd}
vf_d_phi2_n  f_d_phi2_n  0 0
vf_d_phi2e   f_d_phi2e   0 {vdd}
vf_d_phi2e_n f_d_phi2e_n 0 0
vf_d_hold    f_d_hold    0 0
vf_d_hold_n  f_d_hold_n  0 {vdd}
vf_d_cm      f_d_cm      0 {vdd/2}
vf_d_inp     f_d_inp     0 {vdd/2}
vf_d_inn     f_d_inn     0 {vdd/2}
xf_d_pa vdda_f 0 f_d_inp f_d_inn f_d_cm f_d_phi1 f_d_phi1_n f_d_phi2 f_d_phi2_n f_d_phi1e f_d_phi1e_n f_d_hold f_d_hold_n f_d_x3p f_d_x3n f_d_y3p f_d_y3n postamp
xf_d_ota3 vdda_f 0 f_d_x3op f_d_x3on f_d_y3p f_d_y3n f_d_cm f_d_ib3 f_d_phi1 f_d_phi1_n f_d_phi2 f_d_phi2_n ota
bf_d_cm3 f_d_cmset3 0 v = (v(f_d_y3p) + v(f_d_y3n)) / 2 - v(f_d_cm) + v(xf_d_ota3.cmb)
lf_d_cm3 f_d_cmset3 xf_d_ota3.cmp 1e9
if_d_ib3 vdda_f f_d_ib3 100n
cf_d_lp f_d_y3p 0 2p
cf_d_ln f_d_y3n 0 2p
lf_d_hp f_d_y3n f_d_x3p 1e9
lf_d_hn f_d_y3p f_d_x3n 1e9
lf_d_p f_d_x3p f_d_x3op 1e9
lf_d_n f_d_x3n f_d_x3on 1e9
cf_d_p f_d_x3op f_d_injp 1
cf_d_n f_d_x3on f_d_injn 1
vf_d_injp f_d_injp 0 dc 0 ac 0.5
vf_d_injn f_d_injn 0 dc 0 ac -0.5
if_d_cmfb 0 xf_d_ota3.cmp dc 0 ac 1n
cf_d_kp f_d_y3p 0 1e-18
cf_d_kn f_d_y3n 0 1e-18

.control
set num_threads=1

* run with every loop closed, then with the CMFB outputs' loads held
ac dec 40 100 100meg
set f_live = $curplot
alter cf_a1_kp 1
alter cf_a1_kn 1
alter cf_a2_kp 1
alter cf_a2_kn 1
alter cf_b1_kp 1
alter cf_b1_kn 1
alter cf_b2_kp 1
alter cf_b2_kn 1
alter cf_c_kp 1
alter cf_c_kn 1
alter cf_d_kp 1
alter cf_d_kn 1
ac dec 40 100 100meg
set f_dead = $curplot

* differential loop gains
let dm_a1 = -({$f_live}.v(f_a1_x1p) - {$f_live}.v(f_a1_x1n)) / ({$f_live}.v(f_a1_x1op) - {$f_live}.v(f_a1_x1on))
let dm_a2 = -({$f_live}.v(f_a2_x2p) - {$f_live}.v(f_a2_x2n)) / ({$f_live}.v(f_a2_x2op) - {$f_live}.v(f_a2_x2on))
let dm_b1 = -({$f_live}.v(f_b1_x1p) - {$f_live}.v(f_b1_x1n)) / ({$f_live}.v(f_b1_x1op) - {$f_live}.v(f_b1_x1on))
let dm_b2 = -({$f_live}.v(f_b2_x2p) - {$f_live}.v(f_b2_x2n)) / ({$f_live}.v(f_b2_x2op) - {$f_live}.v(f_b2_x2on))
let dm_c = -({$f_live}.v(f_c_x3p) - {$f_live}.v(f_c_x3n)) / ({$f_live}.v(f_c_x3op) - {$f_live}.v(f_c_x3on))
let dm_d = -({$f_live}.v(f_d_x3p) - {$f_live}.v(f_d_x3n)) / ({$f_live}.v(f_d_x3op) - {$f_live}.v(f_d_x3on))

* common-mode loop gains, Z at the CMFB output over Z with the loop dead
let cm_a1 = {$f_dead}.v(xf_a1_ota1.cmp) / {$f_live}.v(xf_a1_ota1.cmp) - 1
let cm_a2 = {$f_dead}.v(xf_a2_ota2.cmp) / {$f_live}.v(xf_a2_ota2.cmp) - 1
let cm_b1 = {$f_dead}.v(xf_b1_ota1.cmp) / {$f_live}.v(xf_b1_ota1.cmp) - 1
let cm_b2 = {$f_dead}.v(xf_b2_ota2.cmp) / {$f_live}.v(xf_b2_ota2.cmp) - 1
let cm_c = {$f_dead}.v(xf_c_ota3.cmp) / {$f_live}.v(xf_c_ota3.cmp) - 1
let cm_d = {$f_dead}.v(xf_d_ota3.cmp) / {$f_live}.v(xf_d_ota3.cmp) - 1

* phase margin at the first unity-gain crossing
let f_n = length(dm_a1)
let dm_a1_mag = mag(dm_a1)
let dm_a1_ph = cph(dm_a1) * 180 / pi
let dm_a1_pm = -999
let dm_a2_mag = mag(dm_a2)
let dm_a2_ph = cph(dm_a2) * 180 / pi
let dm_a2_pm = -999
let dm_b1_mag = mag(dm_b1)
let dm_b1_ph = cph(dm_b1) * 180 / pi
let dm_b1_pm = -999
let dm_b2_mag = mag(dm_b2)
let dm_b2_ph = cph(dm_b2) * 180 / pi
let dm_b2_pm = -999
let dm_c_mag = mag(dm_c)
let dm_c_ph = cph(dm_c) * 180 / pi
let dm_c_pm = -999
let dm_d_mag = mag(dm_d)
let dm_d_ph = cph(dm_d) * 180 / pi
let dm_d_pm = -999
let cm_a1_mag = mag(cm_a1)
let cm_a1_ph = cph(cm_a1) * 180 / pi
let cm_a1_pm = -999
let cm_a2_mag = mag(cm_a2)
let cm_a2_ph = cph(cm_a2) * 180 / pi
let cm_a2_pm = -999
let cm_b1_mag = mag(cm_b1)
let cm_b1_ph = cph(cm_b1) * 180 / pi
let cm_b1_pm = -999
let cm_b2_mag = mag(cm_b2)
let cm_b2_ph = cph(cm_b2) * 180 / pi
let cm_b2_pm = -999
let cm_c_mag = mag(cm_c)
let cm_c_ph = cph(cm_c) * 180 / pi
let cm_c_pm = -999
let cm_d_mag = mag(cm_d)
let cm_d_ph = cph(cm_d) * 180 / pi
let cm_d_pm = -999
let f_k = 0
while f_k < f_n - 1
  let f_j = f_k + 1
  if dm_a1_pm = -999 and dm_a1_mag[f_k] >= 1 and dm_a1_mag[f_j] < 1
    let dm_a1_pm = 180 + dm_a1_ph[f_k] + (dm_a1_ph[f_j] - dm_a1_ph[f_k]) * (dm_a1_mag[f_k] - 1) / (dm_a1_mag[f_k] - dm_a1_mag[f_j])
  end
  if dm_a2_pm = -999 and dm_a2_mag[f_k] >= 1 and dm_a2_mag[f_j] < 1
    let dm_a2_pm = 180 + dm_a2_ph[f_k] + (dm_a2_ph[f_j] - dm_a2_ph[f_k]) * (dm_a2_mag[f_k] - 1) / (dm_a2_mag[f_k] - dm_a2_mag[f_j])
  end
  if dm_b1_pm = -999 and dm_b1_mag[f_k] >= 1 and dm_b1_mag[f_j] < 1
    let dm_b1_pm = 180 + dm_b1_ph[f_k] + (dm_b1_ph[f_j] - dm_b1_ph[f_k]) * (dm_b1_mag[f_k] - 1) / (dm_b1_mag[f_k] - dm_b1_mag[f_j])
  end
  if dm_b2_pm = -999 and dm_b2_mag[f_k] >= 1 and dm_b2_mag[f_j] < 1
    let dm_b2_pm = 180 + dm_b2_ph[f_k] + (dm_b2_ph[f_j] - dm_b2_ph[f_k]) * (dm_b2_mag[f_k] - 1) / (dm_b2_mag[f_k] - dm_b2_mag[f_j])
  end
  if dm_c_pm = -999 and dm_c_mag[f_k] >= 1 and dm_c_mag[f_j] < 1
    let dm_c_pm = 180 + dm_c_ph[f_k] + (dm_c_ph[f_j] - dm_c_ph[f_k]) * (dm_c_mag[f_k] - 1) / (dm_c_mag[f_k] - dm_c_mag[f_j])
  end
  if dm_d_pm = -999 and dm_d_mag[f_k] >= 1 and dm_d_mag[f_j] < 1
    let dm_d_pm = 180 + dm_d_ph[f_k] + (dm_d_ph[f_j] - dm_d_ph[f_k]) * (dm_d_mag[f_k] - 1) / (dm_d_mag[f_k] - dm_d_mag[f_j])
  end
  if cm_a1_pm = -999 and cm_a1_mag[f_k] >= 1 and cm_a1_mag[f_j] < 1
    let cm_a1_pm = 180 + cm_a1_ph[f_k] + (cm_a1_ph[f_j] - cm_a1_ph[f_k]) * (cm_a1_mag[f_k] - 1) / (cm_a1_mag[f_k] - cm_a1_mag[f_j])
  end
  if cm_a2_pm = -999 and cm_a2_mag[f_k] >= 1 and cm_a2_mag[f_j] < 1
    let cm_a2_pm = 180 + cm_a2_ph[f_k] + (cm_a2_ph[f_j] - cm_a2_ph[f_k]) * (cm_a2_mag[f_k] - 1) / (cm_a2_mag[f_k] - cm_a2_mag[f_j])
  end
  if cm_b1_pm = -999 and cm_b1_mag[f_k] >= 1 and cm_b1_mag[f_j] < 1
    let cm_b1_pm = 180 + cm_b1_ph[f_k] + (cm_b1_ph[f_j] - cm_b1_ph[f_k]) * (cm_b1_mag[f_k] - 1) / (cm_b1_mag[f_k] - cm_b1_mag[f_j])
  end
  if cm_b2_pm = -999 and cm_b2_mag[f_k] >= 1 and cm_b2_mag[f_j] < 1
    let cm_b2_pm = 180 + cm_b2_ph[f_k] + (cm_b2_ph[f_j] - cm_b2_ph[f_k]) * (cm_b2_mag[f_k] - 1) / (cm_b2_mag[f_k] - cm_b2_mag[f_j])
  end
  if cm_c_pm = -999 and cm_c_mag[f_k] >= 1 and cm_c_mag[f_j] < 1
    let cm_c_pm = 180 + cm_c_ph[f_k] + (cm_c_ph[f_j] - cm_c_ph[f_k]) * (cm_c_mag[f_k] - 1) / (cm_c_mag[f_k] - cm_c_mag[f_j])
  end
  if cm_d_pm = -999 and cm_d_mag[f_k] >= 1 and cm_d_mag[f_j] < 1
    let cm_d_pm = 180 + cm_d_ph[f_k] + (cm_d_ph[f_j] - cm_d_ph[f_k]) * (cm_d_mag[f_k] - 1) / (cm_d_mag[f_k] - cm_d_mag[f_j])
  end
  let f_k = f_k + 1
end

* every case, then the worst of both phases
echo "case a1 differential $&dm_a1_pm common mode $&cm_a1_pm"
echo "case a2 differential $&dm_a2_pm common mode $&cm_a2_pm"
echo "case b1 differential $&dm_b1_pm common mode $&cm_b1_pm"
echo "case b2 differential $&dm_b2_pm common mode $&cm_b2_pm"
echo "case c differential $&dm_c_pm common mode $&cm_c_pm"
echo "case d differential $&dm_d_pm common mode $&cm_d_pm"
let f_filter_pm = dm_a1_pm
if dm_a2_pm < f_filter_pm
  let f_filter_pm = dm_a2_pm
end
if dm_b1_pm < f_filter_pm
  let f_filter_pm = dm_b1_pm
end
if dm_b2_pm < f_filter_pm
  let f_filter_pm = dm_b2_pm
end
let f_filter_cm = cm_a1_pm
if cm_a2_pm < f_filter_cm
  let f_filter_cm = cm_a2_pm
end
if cm_b1_pm < f_filter_cm
  let f_filter_cm = cm_b1_pm
end
if cm_b2_pm < f_filter_cm
  let f_filter_cm = cm_b2_pm
end
let f_post_pm = dm_c_pm
if dm_d_pm < f_post_pm
  let f_post_pm = dm_d_pm
end
let f_post_cm = cm_c_pm
if cm_d_pm < f_post_cm
  let f_post_cm = cm_d_pm
end
echo "filter_pm_deg = $&f_filter_pm"
echo "filter_cmfb_pm_deg = $&f_filter_cm"
echo "postamp_pm_deg = $&f_post_pm"
echo "postamp_cmfb_pm_deg = $&f_post_cm"
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
