v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biquad: drawn by tools/cir2sch.py from cells/src/biquad.cir; edit that file} 0 -160 0 0 0.3 0.3 {}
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
C {ipin.sym} -200 330 0 0 {name=p11 lab=phi2e}
C {ipin.sym} -200 360 0 0 {name=p12 lab=phi2e_n}
C {ipin.sym} -200 390 0 0 {name=p13 lab=rst}
C {ipin.sym} -200 420 0 0 {name=p14 lab=rst_n}
C {opin.sym} -200 450 0 0 {name=p15 lab=x1p}
C {opin.sym} -200 480 0 0 {name=p16 lab=x1n}
C {ipin.sym} -200 510 0 0 {name=p17 lab=y1p}
C {ipin.sym} -200 540 0 0 {name=p18 lab=y1n}
C {opin.sym} -200 570 0 0 {name=p19 lab=x2p}
C {opin.sym} -200 600 0 0 {name=p20 lab=x2n}
C {ipin.sym} -200 630 0 0 {name=p21 lab=y2p}
C {ipin.sym} -200 660 0 0 {name=p22 lab=y2n}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIN1P
model=cap_cmim
w=12.857u
l=12.857u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_CIN1P_P sig_type=std_logic lab=ia1p}
C {lab_pin.sym} 200 30 0 0 {name=l_CIN1P_M sig_type=std_logic lab=s1p}
T {input, 1 Cu, sampled at the end of phi1} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CDL1P
model=cap_cmim
w=9.076u
l=9.076u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_CDL1P_P sig_type=std_logic lab=id1p}
C {lab_pin.sym} 620 30 0 0 {name=l_CDL1P_M sig_type=std_logic lab=s1p}
T {half Cu, subtracts the step since the last phi2} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CFB1P
model=cap_cmim
w=12.857u
l=12.857u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l_CFB1P_P sig_type=std_logic lab=if1p}
C {lab_pin.sym} 1040 30 0 0 {name=l_CFB1P_M sig_type=std_logic lab=s1p}
T {feedback from the output, 1 Cu} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CINT1P
model=cap_cmim
w=67.77u
l=67.77u
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l_CINT1P_P sig_type=std_logic lab=ca1p}
C {lab_pin.sym} 1460 30 0 0 {name=l_CINT1P_M sig_type=std_logic lab=co1p}
T {27.6 Cu, pre-warped with the damping so the network lies on H(s)} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 0 0 0 {name=COS1P
model=cap_cmim
w=31.568u
l=31.568u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l_COS1P_P sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1880 30 0 0 {name=l_COS1P_M sig_type=std_logic lab=x1n}
T {6 Cu, divides the charge of the offset switches} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MZ1PN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l_MZ1PN_D sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2280 0 0 0 {name=l_MZ1PN_G sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 2320 30 0 1 {name=l_MZ1PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 0 0 1 {name=l_MZ1PN_B sig_type=std_logic lab=vss}
T {summing node to vocm, opens first; small, since its charge mismatch is integrated} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MZ1PP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l_MZ1PP_D sig_type=std_logic lab=s1p}
C {lab_pin.sym} 180 260 0 0 {name=l_MZ1PP_G sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 220 230 0 1 {name=l_MZ1PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 260 0 1 {name=l_MZ1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MA1PN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MA1PN_D sig_type=std_logic lab=x1n}
C {lab_pin.sym} 600 260 0 0 {name=l_MA1PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 640 290 0 1 {name=l_MA1PN_S sig_type=std_logic lab=y1p}
C {lab_pin.sym} 640 260 0 1 {name=l_MA1PN_B sig_type=std_logic lab=vss}
T {offset sampling; small, since its charge mismatch is stored as offset} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MA1PP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l_MA1PP_D sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1020 260 0 0 {name=l_MA1PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1060 230 0 1 {name=l_MA1PP_S sig_type=std_logic lab=y1p}
C {lab_pin.sym} 1060 260 0 1 {name=l_MA1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MCS1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MCS1PN_D sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1440 260 0 0 {name=l_MCS1PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1480 290 0 1 {name=l_MCS1PN_S sig_type=std_logic lab=ca1p}
C {lab_pin.sym} 1480 260 0 1 {name=l_MCS1PN_B sig_type=std_logic lab=vss}
T {integrator in during phi2} 1400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MCS1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l_MCS1PP_D sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1860 260 0 0 {name=l_MCS1PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1900 230 0 1 {name=l_MCS1PP_S sig_type=std_logic lab=ca1p}
C {lab_pin.sym} 1900 260 0 1 {name=l_MCS1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1820 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=MCO1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l_MCO1PN_D sig_type=std_logic lab=co1p}
C {lab_pin.sym} 2280 260 0 0 {name=l_MCO1PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2320 290 0 1 {name=l_MCO1PN_S sig_type=std_logic lab=y1p}
C {lab_pin.sym} 2320 260 0 1 {name=l_MCO1PN_B sig_type=std_logic lab=vss}
T {integrator out during phi2} 2240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MCO1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l_MCO1PP_D sig_type=std_logic lab=co1p}
C {lab_pin.sym} 180 520 0 0 {name=l_MCO1PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 220 490 0 1 {name=l_MCO1PP_S sig_type=std_logic lab=y1p}
C {lab_pin.sym} 220 520 0 1 {name=l_MCO1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MR1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l_MR1PN_D sig_type=std_logic lab=ca1p}
C {lab_pin.sym} 600 520 0 0 {name=l_MR1PN_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 640 550 0 1 {name=l_MR1PN_S sig_type=std_logic lab=co1p}
C {lab_pin.sym} 640 520 0 1 {name=l_MR1PN_B sig_type=std_logic lab=vss}
T {reset} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MR1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l_MR1PP_D sig_type=std_logic lab=ca1p}
C {lab_pin.sym} 1020 520 0 0 {name=l_MR1PP_G sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1060 490 0 1 {name=l_MR1PP_S sig_type=std_logic lab=co1p}
C {lab_pin.sym} 1060 520 0 1 {name=l_MR1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MI1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MI1PN_D sig_type=std_logic lab=ia1p}
C {lab_pin.sym} 1440 520 0 0 {name=l_MI1PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1480 550 0 1 {name=l_MI1PN_S sig_type=std_logic lab=inp}
C {lab_pin.sym} 1480 520 0 1 {name=l_MI1PN_B sig_type=std_logic lab=vss}
T {input sample} 1400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=MI1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 550 0 1 {name=l_MI1PP_D sig_type=std_logic lab=ia1p}
C {lab_pin.sym} 1860 520 0 0 {name=l_MI1PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1900 490 0 1 {name=l_MI1PP_S sig_type=std_logic lab=inp}
C {lab_pin.sym} 1900 520 0 1 {name=l_MI1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1820 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=MJ1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l_MJ1PN_D sig_type=std_logic lab=ia1p}
C {lab_pin.sym} 2280 520 0 0 {name=l_MJ1PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2320 550 0 1 {name=l_MJ1PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 520 0 1 {name=l_MJ1PN_B sig_type=std_logic lab=vss}
T {input transfer} 2240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MJ1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l_MJ1PP_D sig_type=std_logic lab=ia1p}
C {lab_pin.sym} 180 780 0 0 {name=l_MJ1PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 220 750 0 1 {name=l_MJ1PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 780 0 1 {name=l_MJ1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MD1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MD1PN_D sig_type=std_logic lab=id1p}
C {lab_pin.sym} 600 780 0 0 {name=l_MD1PN_G sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 640 810 0 1 {name=l_MD1PN_S sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 780 0 1 {name=l_MD1PN_B sig_type=std_logic lab=vss}
T {input step, opens before the integrator} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MD1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l_MD1PP_D sig_type=std_logic lab=id1p}
C {lab_pin.sym} 1020 780 0 0 {name=l_MD1PP_G sig_type=std_logic lab=phi2e_n}
C {lab_pin.sym} 1060 750 0 1 {name=l_MD1PP_S sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 780 0 1 {name=l_MD1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MF1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MF1PN_D sig_type=std_logic lab=if1p}
C {lab_pin.sym} 1440 780 0 0 {name=l_MF1PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1480 810 0 1 {name=l_MF1PN_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 1480 780 0 1 {name=l_MF1PN_B sig_type=std_logic lab=vss}
T {crossed, so the feedback subtracts} 1400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 780 0 0 {name=MF1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 810 0 1 {name=l_MF1PP_D sig_type=std_logic lab=if1p}
C {lab_pin.sym} 1860 780 0 0 {name=l_MF1PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1900 750 0 1 {name=l_MF1PP_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 1900 780 0 1 {name=l_MF1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1820 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=MG1PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l_MG1PN_D sig_type=std_logic lab=if1p}
C {lab_pin.sym} 2280 780 0 0 {name=l_MG1PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2320 810 0 1 {name=l_MG1PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 780 0 1 {name=l_MG1PN_B sig_type=std_logic lab=vss}
T {feedback transfer} 2240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MG1PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l_MG1PP_D sig_type=std_logic lab=if1p}
C {lab_pin.sym} 180 1040 0 0 {name=l_MG1PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 220 1010 0 1 {name=l_MG1PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 1040 0 1 {name=l_MG1PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1040 0 0 {name=CIN1N
model=cap_cmim
w=12.857u
l=12.857u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l_CIN1N_P sig_type=std_logic lab=ia1n}
C {lab_pin.sym} 620 1070 0 0 {name=l_CIN1N_M sig_type=std_logic lab=s1n}
T {input, 1 Cu, sampled at the end of phi1} 560 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=CDL1N
model=cap_cmim
w=9.076u
l=9.076u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l_CDL1N_P sig_type=std_logic lab=id1n}
C {lab_pin.sym} 1040 1070 0 0 {name=l_CDL1N_M sig_type=std_logic lab=s1n}
T {half Cu, subtracts the step since the last phi2} 980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1040 0 0 {name=CFB1N
model=cap_cmim
w=12.857u
l=12.857u
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 0 {name=l_CFB1N_P sig_type=std_logic lab=if1n}
C {lab_pin.sym} 1460 1070 0 0 {name=l_CFB1N_M sig_type=std_logic lab=s1n}
T {feedback from the output, 1 Cu} 1400 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1040 0 0 {name=CINT1N
model=cap_cmim
w=67.77u
l=67.77u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 1010 0 0 {name=l_CINT1N_P sig_type=std_logic lab=ca1n}
C {lab_pin.sym} 1880 1070 0 0 {name=l_CINT1N_M sig_type=std_logic lab=co1n}
T {27.6 Cu, pre-warped with the damping so the network lies on H(s)} 1820 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1040 0 0 {name=COS1N
model=cap_cmim
w=31.568u
l=31.568u
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 1010 0 0 {name=l_COS1N_P sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2300 1070 0 0 {name=l_COS1N_M sig_type=std_logic lab=x1p}
T {6 Cu, divides the charge of the offset switches} 2240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MZ1NN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l_MZ1NN_D sig_type=std_logic lab=s1n}
C {lab_pin.sym} 180 1300 0 0 {name=l_MZ1NN_G sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 220 1330 0 1 {name=l_MZ1NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 1300 0 1 {name=l_MZ1NN_B sig_type=std_logic lab=vss}
T {summing node to vocm, opens first; small, since its charge mismatch is integrated} 140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1300 0 0 {name=MZ1NP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 1330 0 1 {name=l_MZ1NP_D sig_type=std_logic lab=s1n}
C {lab_pin.sym} 600 1300 0 0 {name=l_MZ1NP_G sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 640 1270 0 1 {name=l_MZ1NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 640 1300 0 1 {name=l_MZ1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=MA1NN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MA1NN_D sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1020 1300 0 0 {name=l_MA1NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 1330 0 1 {name=l_MA1NN_S sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1060 1300 0 1 {name=l_MA1NN_B sig_type=std_logic lab=vss}
T {offset sampling; small, since its charge mismatch is stored as offset} 980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1300 0 0 {name=MA1NP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1330 0 1 {name=l_MA1NP_D sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1440 1300 0 0 {name=l_MA1NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MA1NP_S sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1480 1300 0 1 {name=l_MA1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1300 0 0 {name=MCS1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 1 {name=l_MCS1NN_D sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1860 1300 0 0 {name=l_MCS1NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1900 1330 0 1 {name=l_MCS1NN_S sig_type=std_logic lab=ca1n}
C {lab_pin.sym} 1900 1300 0 1 {name=l_MCS1NN_B sig_type=std_logic lab=vss}
T {integrator in during phi2} 1820 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1300 0 0 {name=MCS1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 1330 0 1 {name=l_MCS1NP_D sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2280 1300 0 0 {name=l_MCS1NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2320 1270 0 1 {name=l_MCS1NP_S sig_type=std_logic lab=ca1n}
C {lab_pin.sym} 2320 1300 0 1 {name=l_MCS1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=MCO1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l_MCO1NN_D sig_type=std_logic lab=co1n}
C {lab_pin.sym} 180 1560 0 0 {name=l_MCO1NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 220 1590 0 1 {name=l_MCO1NN_S sig_type=std_logic lab=y1n}
C {lab_pin.sym} 220 1560 0 1 {name=l_MCO1NN_B sig_type=std_logic lab=vss}
T {integrator out during phi2} 140 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1560 0 0 {name=MCO1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 1590 0 1 {name=l_MCO1NP_D sig_type=std_logic lab=co1n}
C {lab_pin.sym} 600 1560 0 0 {name=l_MCO1NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 640 1530 0 1 {name=l_MCO1NP_S sig_type=std_logic lab=y1n}
C {lab_pin.sym} 640 1560 0 1 {name=l_MCO1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=MR1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MR1NN_D sig_type=std_logic lab=ca1n}
C {lab_pin.sym} 1020 1560 0 0 {name=l_MR1NN_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 1590 0 1 {name=l_MR1NN_S sig_type=std_logic lab=co1n}
C {lab_pin.sym} 1060 1560 0 1 {name=l_MR1NN_B sig_type=std_logic lab=vss}
T {reset} 980 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1560 0 0 {name=MR1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1590 0 1 {name=l_MR1NP_D sig_type=std_logic lab=ca1n}
C {lab_pin.sym} 1440 1560 0 0 {name=l_MR1NP_G sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1480 1530 0 1 {name=l_MR1NP_S sig_type=std_logic lab=co1n}
C {lab_pin.sym} 1480 1560 0 1 {name=l_MR1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1560 0 0 {name=MI1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 1530 0 1 {name=l_MI1NN_D sig_type=std_logic lab=ia1n}
C {lab_pin.sym} 1860 1560 0 0 {name=l_MI1NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1900 1590 0 1 {name=l_MI1NN_S sig_type=std_logic lab=inn}
C {lab_pin.sym} 1900 1560 0 1 {name=l_MI1NN_B sig_type=std_logic lab=vss}
T {input sample} 1820 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1560 0 0 {name=MI1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 1590 0 1 {name=l_MI1NP_D sig_type=std_logic lab=ia1n}
C {lab_pin.sym} 2280 1560 0 0 {name=l_MI1NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2320 1530 0 1 {name=l_MI1NP_S sig_type=std_logic lab=inn}
C {lab_pin.sym} 2320 1560 0 1 {name=l_MI1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1820 0 0 {name=MJ1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l_MJ1NN_D sig_type=std_logic lab=ia1n}
C {lab_pin.sym} 180 1820 0 0 {name=l_MJ1NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 220 1850 0 1 {name=l_MJ1NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 1820 0 1 {name=l_MJ1NN_B sig_type=std_logic lab=vss}
T {input transfer} 140 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1820 0 0 {name=MJ1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 1850 0 1 {name=l_MJ1NP_D sig_type=std_logic lab=ia1n}
C {lab_pin.sym} 600 1820 0 0 {name=l_MJ1NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 640 1790 0 1 {name=l_MJ1NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 640 1820 0 1 {name=l_MJ1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1820 0 0 {name=MD1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l_MD1NN_D sig_type=std_logic lab=id1n}
C {lab_pin.sym} 1020 1820 0 0 {name=l_MD1NN_G sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1060 1850 0 1 {name=l_MD1NN_S sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 1820 0 1 {name=l_MD1NN_B sig_type=std_logic lab=vss}
T {input step, opens before the integrator} 980 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1820 0 0 {name=MD1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1850 0 1 {name=l_MD1NP_D sig_type=std_logic lab=id1n}
C {lab_pin.sym} 1440 1820 0 0 {name=l_MD1NP_G sig_type=std_logic lab=phi2e_n}
C {lab_pin.sym} 1480 1790 0 1 {name=l_MD1NP_S sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 1820 0 1 {name=l_MD1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1820 0 0 {name=MF1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 1790 0 1 {name=l_MF1NN_D sig_type=std_logic lab=if1n}
C {lab_pin.sym} 1860 1820 0 0 {name=l_MF1NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1900 1850 0 1 {name=l_MF1NN_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 1900 1820 0 1 {name=l_MF1NN_B sig_type=std_logic lab=vss}
T {crossed, so the feedback subtracts} 1820 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1820 0 0 {name=MF1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 1850 0 1 {name=l_MF1NP_D sig_type=std_logic lab=if1n}
C {lab_pin.sym} 2280 1820 0 0 {name=l_MF1NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2320 1790 0 1 {name=l_MF1NP_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 2320 1820 0 1 {name=l_MF1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=MG1NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l_MG1NN_D sig_type=std_logic lab=if1n}
C {lab_pin.sym} 180 2080 0 0 {name=l_MG1NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 220 2110 0 1 {name=l_MG1NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 2080 0 1 {name=l_MG1NN_B sig_type=std_logic lab=vss}
T {feedback transfer} 140 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2080 0 0 {name=MG1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 2110 0 1 {name=l_MG1NP_D sig_type=std_logic lab=if1n}
C {lab_pin.sym} 600 2080 0 0 {name=l_MG1NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 640 2050 0 1 {name=l_MG1NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 640 2080 0 1 {name=l_MG1NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2080 0 0 {name=CIN2P
model=cap_cmim
w=18.204u
l=18.204u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 2050 0 0 {name=l_CIN2P_P sig_type=std_logic lab=i2p}
C {lab_pin.sym} 1040 2110 0 0 {name=l_CIN2P_M sig_type=std_logic lab=s2p}
T {2 Cu from the first integrator} 980 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 2080 0 0 {name=CDM2P
model=cap_cmim
w=18.61u
l=18.61u
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l_CDM2P_P sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1460 2110 0 0 {name=l_CDM2P_M sig_type=std_logic lab=s2p}
T {2.09 Cu damping, pre-warped with the first integrator} 1400 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 2080 0 0 {name=CINT2P
model=cap_cmim
w=69.469u
l=69.469u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 2050 0 0 {name=l_CINT2P_P sig_type=std_logic lab=cb2p}
C {lab_pin.sym} 1880 2110 0 0 {name=l_CINT2P_M sig_type=std_logic lab=co2p}
T {29 Cu integrator} 1820 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 2080 0 0 {name=COS2P
model=cap_cmim
w=18.204u
l=18.204u
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 2050 0 0 {name=l_COS2P_P sig_type=std_logic lab=s2p}
C {lab_pin.sym} 2300 2110 0 0 {name=l_COS2P_M sig_type=std_logic lab=x2n}
T {holds the OTA offset} 2240 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2340 0 0 {name=MZ2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 2310 0 1 {name=l_MZ2PN_D sig_type=std_logic lab=s2p}
C {lab_pin.sym} 180 2340 0 0 {name=l_MZ2PN_G sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 220 2370 0 1 {name=l_MZ2PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 2340 0 1 {name=l_MZ2PN_B sig_type=std_logic lab=vss}
T {summing node to vocm, opens first} 140 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2340 0 0 {name=MZ2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l_MZ2PP_D sig_type=std_logic lab=s2p}
C {lab_pin.sym} 600 2340 0 0 {name=l_MZ2PP_G sig_type=std_logic lab=phi2e_n}
C {lab_pin.sym} 640 2310 0 1 {name=l_MZ2PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 640 2340 0 1 {name=l_MZ2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2340 0 0 {name=MA2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 1 {name=l_MA2PN_D sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1020 2340 0 0 {name=l_MA2PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 2370 0 1 {name=l_MA2PN_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 1060 2340 0 1 {name=l_MA2PN_B sig_type=std_logic lab=vss}
T {offset sampling, OTA at unity gain} 980 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2340 0 0 {name=MA2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 2370 0 1 {name=l_MA2PP_D sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1440 2340 0 0 {name=l_MA2PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1480 2310 0 1 {name=l_MA2PP_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 1480 2340 0 1 {name=l_MA2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2340 0 0 {name=MCS2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 2310 0 1 {name=l_MCS2PN_D sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1860 2340 0 0 {name=l_MCS2PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1900 2370 0 1 {name=l_MCS2PN_S sig_type=std_logic lab=cb2p}
C {lab_pin.sym} 1900 2340 0 1 {name=l_MCS2PN_B sig_type=std_logic lab=vss}
T {integrator in during phi1} 1820 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2340 0 0 {name=MCS2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 2370 0 1 {name=l_MCS2PP_D sig_type=std_logic lab=s2p}
C {lab_pin.sym} 2280 2340 0 0 {name=l_MCS2PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2320 2310 0 1 {name=l_MCS2PP_S sig_type=std_logic lab=cb2p}
C {lab_pin.sym} 2320 2340 0 1 {name=l_MCS2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MCO2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l_MCO2PN_D sig_type=std_logic lab=co2p}
C {lab_pin.sym} 180 2600 0 0 {name=l_MCO2PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 2630 0 1 {name=l_MCO2PN_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 220 2600 0 1 {name=l_MCO2PN_B sig_type=std_logic lab=vss}
T {integrator out during phi1} 140 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2600 0 0 {name=MCO2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 2630 0 1 {name=l_MCO2PP_D sig_type=std_logic lab=co2p}
C {lab_pin.sym} 600 2600 0 0 {name=l_MCO2PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 640 2570 0 1 {name=l_MCO2PP_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 640 2600 0 1 {name=l_MCO2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MR2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l_MR2PN_D sig_type=std_logic lab=cb2p}
C {lab_pin.sym} 1020 2600 0 0 {name=l_MR2PN_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 2630 0 1 {name=l_MR2PN_S sig_type=std_logic lab=co2p}
C {lab_pin.sym} 1060 2600 0 1 {name=l_MR2PN_B sig_type=std_logic lab=vss}
T {reset} 980 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2600 0 0 {name=MR2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 2630 0 1 {name=l_MR2PP_D sig_type=std_logic lab=cb2p}
C {lab_pin.sym} 1440 2600 0 0 {name=l_MR2PP_G sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1480 2570 0 1 {name=l_MR2PP_S sig_type=std_logic lab=co2p}
C {lab_pin.sym} 1480 2600 0 1 {name=l_MR2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2600 0 0 {name=MI2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 2570 0 1 {name=l_MI2PN_D sig_type=std_logic lab=i2p}
C {lab_pin.sym} 1860 2600 0 0 {name=l_MI2PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1900 2630 0 1 {name=l_MI2PN_S sig_type=std_logic lab=y1p}
C {lab_pin.sym} 1900 2600 0 1 {name=l_MI2PN_B sig_type=std_logic lab=vss}
T {samples the first integrator} 1820 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2600 0 0 {name=MI2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 2630 0 1 {name=l_MI2PP_D sig_type=std_logic lab=i2p}
C {lab_pin.sym} 2280 2600 0 0 {name=l_MI2PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2320 2570 0 1 {name=l_MI2PP_S sig_type=std_logic lab=y1p}
C {lab_pin.sym} 2320 2600 0 1 {name=l_MI2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2860 0 0 {name=MJ2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l_MJ2PN_D sig_type=std_logic lab=i2p}
C {lab_pin.sym} 180 2860 0 0 {name=l_MJ2PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 2890 0 1 {name=l_MJ2PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 2860 0 1 {name=l_MJ2PN_B sig_type=std_logic lab=vss}
T {transfer} 140 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2860 0 0 {name=MJ2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 2890 0 1 {name=l_MJ2PP_D sig_type=std_logic lab=i2p}
C {lab_pin.sym} 600 2860 0 0 {name=l_MJ2PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 640 2830 0 1 {name=l_MJ2PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 640 2860 0 1 {name=l_MJ2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2860 0 0 {name=ME2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l_ME2PN_D sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1020 2860 0 0 {name=l_ME2PN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 2890 0 1 {name=l_ME2PN_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 1060 2860 0 1 {name=l_ME2PN_B sig_type=std_logic lab=vss}
T {damping across the integrator} 980 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2860 0 0 {name=ME2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 2890 0 1 {name=l_ME2PP_D sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1440 2860 0 0 {name=l_ME2PP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1480 2830 0 1 {name=l_ME2PP_S sig_type=std_logic lab=y2p}
C {lab_pin.sym} 1480 2860 0 1 {name=l_ME2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2860 0 0 {name=MK2PN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 2830 0 1 {name=l_MK2PN_D sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1860 2860 0 0 {name=l_MK2PN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1900 2890 0 1 {name=l_MK2PN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 2860 0 1 {name=l_MK2PN_B sig_type=std_logic lab=vss}
T {damping cleared} 1820 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2860 0 0 {name=MK2PP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 2890 0 1 {name=l_MK2PP_D sig_type=std_logic lab=d2p}
C {lab_pin.sym} 2280 2860 0 0 {name=l_MK2PP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2320 2830 0 1 {name=l_MK2PP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 2860 0 1 {name=l_MK2PP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3120 0 0 {name=CIN2N
model=cap_cmim
w=18.204u
l=18.204u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 3090 0 0 {name=l_CIN2N_P sig_type=std_logic lab=i2n}
C {lab_pin.sym} 200 3150 0 0 {name=l_CIN2N_M sig_type=std_logic lab=s2n}
T {2 Cu from the first integrator} 140 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 3120 0 0 {name=CDM2N
model=cap_cmim
w=18.61u
l=18.61u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 3090 0 0 {name=l_CDM2N_P sig_type=std_logic lab=d2n}
C {lab_pin.sym} 620 3150 0 0 {name=l_CDM2N_M sig_type=std_logic lab=s2n}
T {2.09 Cu damping, pre-warped with the first integrator} 560 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3120 0 0 {name=CINT2N
model=cap_cmim
w=69.469u
l=69.469u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 3090 0 0 {name=l_CINT2N_P sig_type=std_logic lab=cb2n}
C {lab_pin.sym} 1040 3150 0 0 {name=l_CINT2N_M sig_type=std_logic lab=co2n}
T {29 Cu integrator} 980 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 3120 0 0 {name=COS2N
model=cap_cmim
w=18.204u
l=18.204u
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 3090 0 0 {name=l_COS2N_P sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1460 3150 0 0 {name=l_COS2N_M sig_type=std_logic lab=x2p}
T {holds the OTA offset} 1400 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3120 0 0 {name=MZ2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 3090 0 1 {name=l_MZ2NN_D sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1860 3120 0 0 {name=l_MZ2NN_G sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1900 3150 0 1 {name=l_MZ2NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 3120 0 1 {name=l_MZ2NN_B sig_type=std_logic lab=vss}
T {summing node to vocm, opens first} 1820 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3120 0 0 {name=MZ2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 3150 0 1 {name=l_MZ2NP_D sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2280 3120 0 0 {name=l_MZ2NP_G sig_type=std_logic lab=phi2e_n}
C {lab_pin.sym} 2320 3090 0 1 {name=l_MZ2NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 3120 0 1 {name=l_MZ2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3380 0 0 {name=MA2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 3350 0 1 {name=l_MA2NN_D sig_type=std_logic lab=x2p}
C {lab_pin.sym} 180 3380 0 0 {name=l_MA2NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 220 3410 0 1 {name=l_MA2NN_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 220 3380 0 1 {name=l_MA2NN_B sig_type=std_logic lab=vss}
T {offset sampling, OTA at unity gain} 140 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3380 0 0 {name=MA2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 3410 0 1 {name=l_MA2NP_D sig_type=std_logic lab=x2p}
C {lab_pin.sym} 600 3380 0 0 {name=l_MA2NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 640 3350 0 1 {name=l_MA2NP_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 640 3380 0 1 {name=l_MA2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3380 0 0 {name=MCS2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 3350 0 1 {name=l_MCS2NN_D sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1020 3380 0 0 {name=l_MCS2NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 3410 0 1 {name=l_MCS2NN_S sig_type=std_logic lab=cb2n}
C {lab_pin.sym} 1060 3380 0 1 {name=l_MCS2NN_B sig_type=std_logic lab=vss}
T {integrator in during phi1} 980 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3380 0 0 {name=MCS2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 3410 0 1 {name=l_MCS2NP_D sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1440 3380 0 0 {name=l_MCS2NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1480 3350 0 1 {name=l_MCS2NP_S sig_type=std_logic lab=cb2n}
C {lab_pin.sym} 1480 3380 0 1 {name=l_MCS2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3380 0 0 {name=MCO2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 3350 0 1 {name=l_MCO2NN_D sig_type=std_logic lab=co2n}
C {lab_pin.sym} 1860 3380 0 0 {name=l_MCO2NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1900 3410 0 1 {name=l_MCO2NN_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 1900 3380 0 1 {name=l_MCO2NN_B sig_type=std_logic lab=vss}
T {integrator out during phi1} 1820 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3380 0 0 {name=MCO2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 3410 0 1 {name=l_MCO2NP_D sig_type=std_logic lab=co2n}
C {lab_pin.sym} 2280 3380 0 0 {name=l_MCO2NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2320 3350 0 1 {name=l_MCO2NP_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 2320 3380 0 1 {name=l_MCO2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3640 0 0 {name=MR2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 3610 0 1 {name=l_MR2NN_D sig_type=std_logic lab=cb2n}
C {lab_pin.sym} 180 3640 0 0 {name=l_MR2NN_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 3670 0 1 {name=l_MR2NN_S sig_type=std_logic lab=co2n}
C {lab_pin.sym} 220 3640 0 1 {name=l_MR2NN_B sig_type=std_logic lab=vss}
T {reset} 140 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3640 0 0 {name=MR2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 3670 0 1 {name=l_MR2NP_D sig_type=std_logic lab=cb2n}
C {lab_pin.sym} 600 3640 0 0 {name=l_MR2NP_G sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 640 3610 0 1 {name=l_MR2NP_S sig_type=std_logic lab=co2n}
C {lab_pin.sym} 640 3640 0 1 {name=l_MR2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3640 0 0 {name=MI2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 3610 0 1 {name=l_MI2NN_D sig_type=std_logic lab=i2n}
C {lab_pin.sym} 1020 3640 0 0 {name=l_MI2NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 3670 0 1 {name=l_MI2NN_S sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1060 3640 0 1 {name=l_MI2NN_B sig_type=std_logic lab=vss}
T {samples the first integrator} 980 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3640 0 0 {name=MI2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 3670 0 1 {name=l_MI2NP_D sig_type=std_logic lab=i2n}
C {lab_pin.sym} 1440 3640 0 0 {name=l_MI2NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1480 3610 0 1 {name=l_MI2NP_S sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1480 3640 0 1 {name=l_MI2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3640 0 0 {name=MJ2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 3610 0 1 {name=l_MJ2NN_D sig_type=std_logic lab=i2n}
C {lab_pin.sym} 1860 3640 0 0 {name=l_MJ2NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1900 3670 0 1 {name=l_MJ2NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1900 3640 0 1 {name=l_MJ2NN_B sig_type=std_logic lab=vss}
T {transfer} 1820 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3640 0 0 {name=MJ2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 3670 0 1 {name=l_MJ2NP_D sig_type=std_logic lab=i2n}
C {lab_pin.sym} 2280 3640 0 0 {name=l_MJ2NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2320 3610 0 1 {name=l_MJ2NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 3640 0 1 {name=l_MJ2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 2240 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3900 0 0 {name=ME2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 3870 0 1 {name=l_ME2NN_D sig_type=std_logic lab=d2n}
C {lab_pin.sym} 180 3900 0 0 {name=l_ME2NN_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 3930 0 1 {name=l_ME2NN_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 220 3900 0 1 {name=l_ME2NN_B sig_type=std_logic lab=vss}
T {damping across the integrator} 140 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3900 0 0 {name=ME2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 3930 0 1 {name=l_ME2NP_D sig_type=std_logic lab=d2n}
C {lab_pin.sym} 600 3900 0 0 {name=l_ME2NP_G sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 640 3870 0 1 {name=l_ME2NP_S sig_type=std_logic lab=y2n}
C {lab_pin.sym} 640 3900 0 1 {name=l_ME2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 560 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3900 0 0 {name=MK2NN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 3870 0 1 {name=l_MK2NN_D sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1020 3900 0 0 {name=l_MK2NN_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 3930 0 1 {name=l_MK2NN_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1060 3900 0 1 {name=l_MK2NN_B sig_type=std_logic lab=vss}
T {damping cleared} 980 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3900 0 0 {name=MK2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 3930 0 1 {name=l_MK2NP_D sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1440 3900 0 0 {name=l_MK2NP_G sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1480 3870 0 1 {name=l_MK2NP_S sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 3900 0 1 {name=l_MK2NP_B sig_type=std_logic lab=vdda}
T {PMOS half, twice as wide} 1400 3945 0 0 0.2 0.2 {}
