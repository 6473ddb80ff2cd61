v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp: drawn by tools/cir2sch.py from cells/src/preamp.cir; edit that file} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 90 0 0 {name=p3 lab=inn}
C {opin.sym} -200 120 0 0 {name=p4 lab=outp}
C {opin.sym} -200 150 0 0 {name=p5 lab=outn}
C {opin.sym} -200 180 0 0 {name=p6 lab=mid}
C {ipin.sym} -200 210 0 0 {name=p7 lab=vbp}
C {ipin.sym} -200 240 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -200 270 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -200 300 0 0 {name=p10 lab=vbn}
C {ipin.sym} -200 330 0 0 {name=p11 lab=vcmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT
l=2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_MT_D sig_type=std_logic lab=cs}
C {lab_pin.sym} 180 0 0 0 {name=l_MT_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 1 {name=l_MT_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 0 0 1 {name=l_MT_B sig_type=std_logic lab=vdda}
T {12 bias units, 1.2 uA} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MI1
l=2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l_MI1_D sig_type=std_logic lab=da}
C {lab_pin.sym} 600 0 0 0 {name=l_MI1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 -30 0 1 {name=l_MI1_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 640 0 0 1 {name=l_MI1_B sig_type=std_logic lab=cs}
T {12 units at half density, area for flicker} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MI2
l=2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l_MI2_D sig_type=std_logic lab=db}
C {lab_pin.sym} 1020 0 0 0 {name=l_MI2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 -30 0 1 {name=l_MI2_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 1060 0 0 1 {name=l_MI2_B sig_type=std_logic lab=cs}
T {matches MI1} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MC1
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l_MC1_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 0 0 0 {name=l_MC1_G sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1480 -30 0 1 {name=l_MC1_S sig_type=std_logic lab=da}
C {lab_pin.sym} 1480 0 0 1 {name=l_MC1_B sig_type=std_logic lab=da}
T {VSG near the input pair, own well} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MC2
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l_MC2_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1860 0 0 0 {name=l_MC2_G sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MC2_S sig_type=std_logic lab=db}
C {lab_pin.sym} 1900 0 0 1 {name=l_MC2_B sig_type=std_logic lab=db}
T {matches MC1} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MC3
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l_MC3_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 2280 0 0 0 {name=l_MC3_G sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2320 30 0 1 {name=l_MC3_S sig_type=std_logic lab=xa}
C {lab_pin.sym} 2320 0 0 1 {name=l_MC3_B sig_type=std_logic lab=vss}
T {weak inversion at 600 nA} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MC4
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MC4_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 260 0 0 {name=l_MC4_G sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 290 0 1 {name=l_MC4_S sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 260 0 1 {name=l_MC4_B sig_type=std_logic lab=vss}
T {matches MC3} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MS1
l=40u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MS1_D sig_type=std_logic lab=xa}
C {lab_pin.sym} 600 260 0 0 {name=l_MS1_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 290 0 1 {name=l_MS1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l_MS1_B sig_type=std_logic lab=vss}
T {5 units, 500 nA, long for low gm and flicker} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MS2
l=40u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l_MS2_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 260 0 0 {name=l_MS2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 290 0 1 {name=l_MS2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l_MS2_B sig_type=std_logic lab=vss}
T {matches MS1} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MS3
l=10u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MS3_D sig_type=std_logic lab=xa}
C {lab_pin.sym} 1440 260 0 0 {name=l_MS3_G sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1480 290 0 1 {name=l_MS3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l_MS3_B sig_type=std_logic lab=vss}
T {100 nA, a sixth of the branch, small gate for a fast CM loop} 1400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=MS4
l=10u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l_MS4_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 1860 260 0 0 {name=l_MS4_G sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1900 290 0 1 {name=l_MS4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l_MS4_B sig_type=std_logic lab=vss}
T {matches MS3} 1820 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 260 0 0 {name=RL1
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=7
m=1}
C {lab_pin.sym} 2300 230 0 0 {name=l_RL1_P sig_type=std_logic lab=outp}
C {lab_pin.sym} 2300 290 0 0 {name=l_RL1_M sig_type=std_logic lab=mid}
T {8 RB segments, gain 8 M ln K} 2240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 520 0 0 {name=RL2
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=7
m=1}
C {lab_pin.sym} 200 490 0 0 {name=l_RL2_P sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 550 0 0 {name=l_RL2_M sig_type=std_logic lab=mid}
T {matches RL1} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 520 0 0 {name=CB1
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l_CB1_P sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 550 0 0 {name=l_CB1_M sig_type=std_logic lab=mid}
T {midpoint follows the outputs, half of the pole capacitance} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CB2
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l_CB2_P sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 550 0 0 {name=l_CB2_M sig_type=std_logic lab=mid}
T {matches CB1} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 520 0 0 {name=CG1
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l_CG1_P sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 550 0 0 {name=l_CG1_M sig_type=std_logic lab=vss}
T {other half, slows the CM loop} 1400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 520 0 0 {name=CG2
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 490 0 0 {name=l_CG2_P sig_type=std_logic lab=outn}
C {lab_pin.sym} 1880 550 0 0 {name=l_CG2_M sig_type=std_logic lab=vss}
T {matches CG1} 1820 565 0 0 0.2 0.2 {}
