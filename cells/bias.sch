v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: drawn by tools/cir2sch.py from cells/src/bias.cir; edit that file} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p2 lab=en_a}
C {ipin.sym} -200 90 0 0 {name=p3 lab=en_a_n}
C {opin.sym} -200 120 0 0 {name=p4 lab=vtp}
C {opin.sym} -200 150 0 0 {name=p5 lab=bias_ok}
C {opin.sym} -200 180 0 0 {name=p6 lab=ib_ota1}
C {opin.sym} -200 210 0 0 {name=p7 lab=ib_ota2}
C {opin.sym} -200 240 0 0 {name=p8 lab=ib_post}
C {opin.sym} -200 270 0 0 {name=p9 lab=vbp}
C {opin.sym} -200 300 0 0 {name=p10 lab=vbpc}
C {opin.sym} -200 330 0 0 {name=p11 lab=vbnc}
C {opin.sym} -200 360 0 0 {name=p12 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB1
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_MB1_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l_MB1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 1 {name=l_MB1_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 0 0 1 {name=l_MB1_B sig_type=std_logic lab=vdda}
T {bias unit, deep weak inversion at 100 nA} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MB2
l=2u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l_MB2_D sig_type=std_logic lab=nref}
C {lab_pin.sym} 600 0 0 0 {name=l_MB2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 -30 0 1 {name=l_MB2_S sig_type=std_logic lab=sr}
C {lab_pin.sym} 640 0 0 1 {name=l_MB2_B sig_type=std_logic lab=sr}
T {K = 8 units, well on its source} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=RB
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l_RB_P sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 30 0 0 {name=l_RB_M sig_type=std_logic lab=sr}
T {0.7 MOhm, Iref = n UT ln K / RB} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MB3
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l_MB3_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1440 0 0 0 {name=l_MB3_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 1480 30 0 1 {name=l_MB3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l_MB3_B sig_type=std_logic lab=vss}
T {nmos unit, long for matching} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MB4
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MB4_D sig_type=std_logic lab=nref}
C {lab_pin.sym} 1860 0 0 0 {name=l_MB4_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 1900 30 0 1 {name=l_MB4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l_MB4_B sig_type=std_logic lab=vss}
T {matches MB3} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MD1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l_MD1_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2280 0 0 0 {name=l_MD1_G sig_type=std_logic lab=en_a}
C {lab_pin.sym} 2320 -30 0 1 {name=l_MD1_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2320 0 0 1 {name=l_MD1_B sig_type=std_logic lab=vdda}
T {gate pull-up, long for low leakage} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MD2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MD2_D sig_type=std_logic lab=nref}
C {lab_pin.sym} 180 260 0 0 {name=l_MD2_G sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 220 290 0 1 {name=l_MD2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l_MD2_B sig_type=std_logic lab=vss}
T {gate pull-down} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MD3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MD3_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 260 0 0 {name=l_MD3_G sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 640 290 0 1 {name=l_MD3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l_MD3_B sig_type=std_logic lab=vss}
T {gate pull-down} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MK1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l_MK1_D sig_type=std_logic lab=st}
C {lab_pin.sym} 1020 260 0 0 {name=l_MK1_G sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1060 230 0 1 {name=l_MK1_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 260 0 1 {name=l_MK1_B sig_type=std_logic lab=vdda}
T {precharges st in power-down} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 260 0 0 {name=CK1
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l_CK1_P sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1460 290 0 0 {name=l_CK1_M sig_type=std_logic lab=st}
T {lifts st on a supply ramp} 1400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=MK2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l_MK2_D sig_type=std_logic lab=st}
C {lab_pin.sym} 1860 260 0 0 {name=l_MK2_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 1900 290 0 1 {name=l_MK2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l_MK2_B sig_type=std_logic lab=vss}
T {clears st once the loop conducts} 1820 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=MK3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l_MK3_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2280 260 0 0 {name=l_MK3_G sig_type=std_logic lab=st}
C {lab_pin.sym} 2320 290 0 1 {name=l_MK3_S sig_type=std_logic lab=kick}
C {lab_pin.sym} 2320 260 0 1 {name=l_MK3_B sig_type=std_logic lab=vss}
T {kick current from vbp into nref} 2240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MK4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l_MK4_D sig_type=std_logic lab=kick}
C {lab_pin.sym} 180 520 0 0 {name=l_MK4_G sig_type=std_logic lab=en_a}
C {lab_pin.sym} 220 550 0 1 {name=l_MK4_S sig_type=std_logic lab=nref}
C {lab_pin.sym} 220 520 0 1 {name=l_MK4_B sig_type=std_logic lab=vss}
T {opens the kick path in power-down} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MO1
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l_MO1_D sig_type=std_logic lab=ib_ota1}
C {lab_pin.sym} 600 520 0 0 {name=l_MO1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 490 0 1 {name=l_MO1_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 520 0 1 {name=l_MO1_B sig_type=std_logic lab=vdda}
T {one unit, 100 nA} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MO2
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l_MO2_D sig_type=std_logic lab=ib_ota2}
C {lab_pin.sym} 1020 520 0 0 {name=l_MO2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 490 0 1 {name=l_MO2_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 520 0 1 {name=l_MO2_B sig_type=std_logic lab=vdda}
T {one unit, 100 nA} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=MO3
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 550 0 1 {name=l_MO3_D sig_type=std_logic lab=ib_post}
C {lab_pin.sym} 1440 520 0 0 {name=l_MO3_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 490 0 1 {name=l_MO3_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 520 0 1 {name=l_MO3_B sig_type=std_logic lab=vdda}
T {one unit, 100 nA} 1400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1880 520 0 0 {name=RC1
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=4
m=1}
C {lab_pin.sym} 1880 490 0 0 {name=l_RC1_P sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1880 550 0 0 {name=l_RC1_M sig_type=std_logic lab=srep}
T {5 segments, tail VSD near 0.17 V} 1820 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=MC1
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 550 0 1 {name=l_MC1_D sig_type=std_logic lab=vtp}
C {lab_pin.sym} 2280 520 0 0 {name=l_MC1_G sig_type=std_logic lab=vtp}
C {lab_pin.sym} 2320 490 0 1 {name=l_MC1_S sig_type=std_logic lab=srep}
C {lab_pin.sym} 2320 520 0 1 {name=l_MC1_B sig_type=std_logic lab=srep}
T {input pair density, 50 nA in one unit} 2240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 780 0 0 {name=RC2
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=4
m=1}
C {lab_pin.sym} 200 750 0 0 {name=l_RC2_P sig_type=std_logic lab=vtp}
C {lab_pin.sym} 200 810 0 0 {name=l_RC2_M sig_type=std_logic lab=vbpc}
T {5 segments, input VSD near 0.17 V} 140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MC2
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MC2_D sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 600 780 0 0 {name=l_MC2_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 640 810 0 1 {name=l_MC2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l_MC2_B sig_type=std_logic lab=vss}
T {half unit, 50 nA} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MN1
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l_MN1_D sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 780 0 0 {name=l_MN1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 750 0 1 {name=l_MN1_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 780 0 1 {name=l_MN1_B sig_type=std_logic lab=vdda}
T {one unit, 100 nA} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1460 780 0 0 {name=RN1
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=1
m=1}
C {lab_pin.sym} 1460 750 0 0 {name=l_RN1_P sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1460 810 0 0 {name=l_RN1_M sig_type=std_logic lab=vbn}
T {2 segments, sink VDS margin} 1400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 780 0 0 {name=MN2
l=40u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l_MN2_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1860 780 0 0 {name=l_MN2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 810 0 1 {name=l_MN2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 780 0 1 {name=l_MN2_B sig_type=std_logic lab=vss}
T {one sink finger at its own current; narrow or longer copies mirror badly} 1820 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 780 0 0 {name=MQ1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l_MQ1_D sig_type=std_logic lab=okx}
C {lab_pin.sym} 2280 780 0 0 {name=l_MQ1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 750 0 1 {name=l_MQ1_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2320 780 0 1 {name=l_MQ1_B sig_type=std_logic lab=vdda}
T {half unit, Iref/2} 2240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MQ2
l=20u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l_MQ2_D sig_type=std_logic lab=okx}
C {lab_pin.sym} 180 1040 0 0 {name=l_MQ2_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 220 1070 0 1 {name=l_MQ2_S sig_type=std_logic lab=sq}
C {lab_pin.sym} 220 1040 0 1 {name=l_MQ2_B sig_type=std_logic lab=vss}
T {degenerated sink, nearly fixed current} 140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 1040 0 0 {name=RQ1
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=3
m=1}
C {lab_pin.sym} 620 1010 0 0 {name=l_RQ1_P sig_type=std_logic lab=sq}
C {lab_pin.sym} 620 1070 0 0 {name=l_RQ1_M sig_type=std_logic lab=vss}
T {4 segments, trips near Iref = 45 nA} 560 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MQ3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MQ3_D sig_type=std_logic lab=okx}
C {lab_pin.sym} 1020 1040 0 0 {name=l_MQ3_G sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 1060 1070 0 1 {name=l_MQ3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l_MQ3_B sig_type=std_logic lab=vss}
T {low in power-down} 980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=MQ4
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 1 {name=l_MQ4_D sig_type=std_logic lab=okb}
C {lab_pin.sym} 1440 1040 0 0 {name=l_MQ4_G sig_type=std_logic lab=okx}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MQ4_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 1040 0 1 {name=l_MQ4_B sig_type=std_logic lab=vdda}
T {slow input, small shoot-through} 1400 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1040 0 0 {name=MQ5
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 1010 0 1 {name=l_MQ5_D sig_type=std_logic lab=okb}
C {lab_pin.sym} 1860 1040 0 0 {name=l_MQ5_G sig_type=std_logic lab=okx}
C {lab_pin.sym} 1900 1070 0 1 {name=l_MQ5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1040 0 1 {name=l_MQ5_B sig_type=std_logic lab=vss}
T {same length as MQ4} 1820 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1040 0 0 {name=MQ6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l_MQ6_D sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2280 1040 0 0 {name=l_MQ6_G sig_type=std_logic lab=okb}
C {lab_pin.sym} 2320 1010 0 1 {name=l_MQ6_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2320 1040 0 1 {name=l_MQ6_B sig_type=std_logic lab=vdda}
T {output buffer, drives one shifter gate} 2240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MQ7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l_MQ7_D sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 180 1300 0 0 {name=l_MQ7_G sig_type=std_logic lab=okb}
C {lab_pin.sym} 220 1330 0 1 {name=l_MQ7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l_MQ7_B sig_type=std_logic lab=vss}
T {half of MQ6 for a balanced inverter} 140 1345 0 0 0.2 0.2 {}
