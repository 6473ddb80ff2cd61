v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postamp: drawn by tools/cir2sch.py from cells/src/postamp.cir; edit that file} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 90 0 0 {name=p3 lab=inn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vocm}
C {ipin.sym} -200 150 0 0 {name=p5 lab=phi1}
C {ipin.sym} -200 180 0 0 {name=p6 lab=phi1_n}
C {ipin.sym} -200 210 0 0 {name=p7 lab=phi2}
C {ipin.sym} -200 240 0 0 {name=p8 lab=phi2_n}
C {ipin.sym} -200 270 0 0 {name=p9 lab=phi1e}
C {ipin.sym} -200 300 0 0 {name=p10 lab=phi1e_n}
C {ipin.sym} -200 330 0 0 {name=p11 lab=hold}
C {ipin.sym} -200 360 0 0 {name=p12 lab=hold_n}
C {opin.sym} -200 390 0 0 {name=p13 lab=x3p}
C {opin.sym} -200 420 0 0 {name=p14 lab=x3n}
C {ipin.sym} -200 450 0 0 {name=p15 lab=y3p}
C {ipin.sym} -200 480 0 0 {name=p16 lab=y3n}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIN3P
model=cap_cmim
w=40.772u
l=40.772u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_CIN3P_P sig_type=std_logic lab=c1p}
C {lab_pin.sym} 200 30 0 0 {name=l_CIN3P_M sig_type=std_logic lab=s3p}
T {10 Cu input, sets the gain of 10} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CFB3P
model=cap_cmim
w=12.857u
l=12.857u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_CFB3P_P sig_type=std_logic lab=c2p}
C {lab_pin.sym} 620 30 0 0 {name=l_CFB3P_M sig_type=std_logic lab=s3p}
T {1 Cu feedback} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=COS3P
model=cap_cmim
w=25.767u
l=25.767u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l_COS3P_P sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1040 30 0 0 {name=l_COS3P_M sig_type=std_logic lab=x3n}
T {holds the OTA offset, 1 pF keeps the feedback factor} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MZ3PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l_MZ3PN_D sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1440 0 0 0 {name=l_MZ3PN_G sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1480 30 0 1 {name=l_MZ3PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 0 0 1 {name=l_MZ3PN_B sig_type=std_logic lab=vss}
T {summing node to vocm, opens first} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MZ3PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l_MZ3PP_D sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1860 0 0 0 {name=l_MZ3PP_G sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MZ3PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 0 0 1 {name=l_MZ3PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MA3PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l_MA3PN_D sig_type=std_logic lab=x3n}
C {lab_pin.sym} 2280 0 0 0 {name=l_MA3PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2320 30 0 1 {name=l_MA3PN_S sig_type=std_logic lab=y3p}
C {lab_pin.sym} 2320 0 0 1 {name=l_MA3PN_B sig_type=std_logic lab=vss}
T {offset sampling, OTA at unity gain} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MA3PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l_MA3PP_D sig_type=std_logic lab=x3n}
C {lab_pin.sym} 180 260 0 0 {name=l_MA3PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 220 230 0 1 {name=l_MA3PP_S sig_type=std_logic lab=y3p}
C {lab_pin.sym} 220 260 0 1 {name=l_MA3PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MI3PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MI3PN_D sig_type=std_logic lab=c1p}
C {lab_pin.sym} 600 260 0 0 {name=l_MI3PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 640 290 0 1 {name=l_MI3PN_S sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 260 0 1 {name=l_MI3PN_B sig_type=std_logic lab=vss}
T {samples the biquad} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MI3PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l_MI3PP_D sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1020 260 0 0 {name=l_MI3PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1060 230 0 1 {name=l_MI3PP_S sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 260 0 1 {name=l_MI3PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MJ3PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MJ3PN_D sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1440 260 0 0 {name=l_MJ3PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1480 290 0 1 {name=l_MJ3PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 260 0 1 {name=l_MJ3PN_B sig_type=std_logic lab=vss}
T {transfer} 1400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MJ3PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l_MJ3PP_D sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1860 260 0 0 {name=l_MJ3PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1900 230 0 1 {name=l_MJ3PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 260 0 1 {name=l_MJ3PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1820 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=MC3PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l_MC3PN_D sig_type=std_logic lab=c2p}
C {lab_pin.sym} 2280 260 0 0 {name=l_MC3PN_G sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 2320 290 0 1 {name=l_MC3PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 260 0 1 {name=l_MC3PN_B sig_type=std_logic lab=vss}
T {feedback cleared on the inner phase, after MF3 opens} 2240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MC3PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l_MC3PP_D sig_type=std_logic lab=c2p}
C {lab_pin.sym} 180 520 0 0 {name=l_MC3PP_G sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 220 490 0 1 {name=l_MC3PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 520 0 1 {name=l_MC3PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MF3PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l_MF3PN_D sig_type=std_logic lab=c2p}
C {lab_pin.sym} 600 520 0 0 {name=l_MF3PN_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 640 550 0 1 {name=l_MF3PN_S sig_type=std_logic lab=y3p}
C {lab_pin.sym} 640 520 0 1 {name=l_MF3PN_B sig_type=std_logic lab=vss}
T {closed except in phi1, holds the output} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MF3PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l_MF3PP_D sig_type=std_logic lab=c2p}
C {lab_pin.sym} 1020 520 0 0 {name=l_MF3PP_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 490 0 1 {name=l_MF3PP_S sig_type=std_logic lab=y3p}
C {lab_pin.sym} 1060 520 0 1 {name=l_MF3PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MH3PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MH3PN_D sig_type=std_logic lab=y3p}
C {lab_pin.sym} 1440 520 0 0 {name=l_MH3PN_G sig_type=std_logic lab=hold}
C {lab_pin.sym} 1480 550 0 1 {name=l_MH3PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 520 0 1 {name=l_MH3PN_B sig_type=std_logic lab=vss}
T {output to vocm} 1400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=MH3PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 550 0 1 {name=l_MH3PP_D sig_type=std_logic lab=y3p}
C {lab_pin.sym} 1860 520 0 0 {name=l_MH3PP_G sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1900 490 0 1 {name=l_MH3PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 520 0 1 {name=l_MH3PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1820 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 520 0 0 {name=CIN3N
model=cap_cmim
w=40.772u
l=40.772u
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 490 0 0 {name=l_CIN3N_P sig_type=std_logic lab=c1n}
C {lab_pin.sym} 2300 550 0 0 {name=l_CIN3N_M sig_type=std_logic lab=s3n}
T {10 Cu input, sets the gain of 10} 2240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=CFB3N
model=cap_cmim
w=12.857u
l=12.857u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l_CFB3N_P sig_type=std_logic lab=c2n}
C {lab_pin.sym} 200 810 0 0 {name=l_CFB3N_M sig_type=std_logic lab=s3n}
T {1 Cu feedback} 140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 780 0 0 {name=COS3N
model=cap_cmim
w=25.767u
l=25.767u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l_COS3N_P sig_type=std_logic lab=s3n}
C {lab_pin.sym} 620 810 0 0 {name=l_COS3N_M sig_type=std_logic lab=x3p}
T {holds the OTA offset, 1 pF keeps the feedback factor} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MZ3NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l_MZ3NN_D sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1020 780 0 0 {name=l_MZ3NN_G sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1060 810 0 1 {name=l_MZ3NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1060 780 0 1 {name=l_MZ3NN_B sig_type=std_logic lab=vss}
T {summing node to vocm, opens first} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 780 0 0 {name=MZ3NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 810 0 1 {name=l_MZ3NP_D sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1440 780 0 0 {name=l_MZ3NP_G sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 1480 750 0 1 {name=l_MZ3NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 780 0 1 {name=l_MZ3NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 780 0 0 {name=MA3NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l_MA3NN_D sig_type=std_logic lab=x3p}
C {lab_pin.sym} 1860 780 0 0 {name=l_MA3NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1900 810 0 1 {name=l_MA3NN_S sig_type=std_logic lab=y3n}
C {lab_pin.sym} 1900 780 0 1 {name=l_MA3NN_B sig_type=std_logic lab=vss}
T {offset sampling, OTA at unity gain} 1820 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 780 0 0 {name=MA3NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l_MA3NP_D sig_type=std_logic lab=x3p}
C {lab_pin.sym} 2280 780 0 0 {name=l_MA3NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2320 750 0 1 {name=l_MA3NP_S sig_type=std_logic lab=y3n}
C {lab_pin.sym} 2320 780 0 1 {name=l_MA3NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MI3NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l_MI3NN_D sig_type=std_logic lab=c1n}
C {lab_pin.sym} 180 1040 0 0 {name=l_MI3NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 1070 0 1 {name=l_MI3NN_S sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 1040 0 1 {name=l_MI3NN_B sig_type=std_logic lab=vss}
T {samples the biquad} 140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=MI3NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l_MI3NP_D sig_type=std_logic lab=c1n}
C {lab_pin.sym} 600 1040 0 0 {name=l_MI3NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 640 1010 0 1 {name=l_MI3NP_S sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 1040 0 1 {name=l_MI3NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MJ3NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MJ3NN_D sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1020 1040 0 0 {name=l_MJ3NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 1070 0 1 {name=l_MJ3NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1060 1040 0 1 {name=l_MJ3NN_B sig_type=std_logic lab=vss}
T {transfer} 980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=MJ3NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 1 {name=l_MJ3NP_D sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1440 1040 0 0 {name=l_MJ3NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MJ3NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 1040 0 1 {name=l_MJ3NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1040 0 0 {name=MC3NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 1010 0 1 {name=l_MC3NN_D sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1860 1040 0 0 {name=l_MC3NN_G sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1900 1070 0 1 {name=l_MC3NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 1040 0 1 {name=l_MC3NN_B sig_type=std_logic lab=vss}
T {feedback cleared on the inner phase, after MF3 opens} 1820 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1040 0 0 {name=MC3NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l_MC3NP_D sig_type=std_logic lab=c2n}
C {lab_pin.sym} 2280 1040 0 0 {name=l_MC3NP_G sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 2320 1010 0 1 {name=l_MC3NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 1040 0 1 {name=l_MC3NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MF3NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l_MF3NN_D sig_type=std_logic lab=c2n}
C {lab_pin.sym} 180 1300 0 0 {name=l_MF3NN_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 220 1330 0 1 {name=l_MF3NN_S sig_type=std_logic lab=y3n}
C {lab_pin.sym} 220 1300 0 1 {name=l_MF3NN_B sig_type=std_logic lab=vss}
T {closed except in phi1, holds the output} 140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1300 0 0 {name=MF3NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 1330 0 1 {name=l_MF3NP_D sig_type=std_logic lab=c2n}
C {lab_pin.sym} 600 1300 0 0 {name=l_MF3NP_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 640 1270 0 1 {name=l_MF3NP_S sig_type=std_logic lab=y3n}
C {lab_pin.sym} 640 1300 0 1 {name=l_MF3NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=MH3NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MH3NN_D sig_type=std_logic lab=y3n}
C {lab_pin.sym} 1020 1300 0 0 {name=l_MH3NN_G sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 1330 0 1 {name=l_MH3NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1060 1300 0 1 {name=l_MH3NN_B sig_type=std_logic lab=vss}
T {output to vocm} 980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1300 0 0 {name=MH3NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1330 0 1 {name=l_MH3NP_D sig_type=std_logic lab=y3n}
C {lab_pin.sym} 1440 1300 0 0 {name=l_MH3NP_G sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MH3NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 1300 0 1 {name=l_MH3NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 1345 0 0 0.2 0.2 {}
