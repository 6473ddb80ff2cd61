v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1900 -960 1400 -960 {}
T {postamp.sch  --  switches and capacitors of the gain-of-8 stage} -1900 -950 0 0 0.3 0.3 {}
L 4 -1900 -920 1400 -920 {}
T {side p} -1700 -860 0 0 0.3 0.3 {}
T {side n} -1700 820 0 0 0.3 0.3 {}
T {Each switch is an NMOS and a PMOS in parallel, bulks on vss and vdda.} -1700 -820 0 0 0.2 0.2 {}
N -1700 0 100 0 {}
N -1700 -170 -1480 -170 {}
N -1480 -170 -1300 -170 {}
N -1480 -230 -1300 -230 {}
N -1390 -230 -1390 -300 {}
N -1390 -300 -530 -300 {}
N -880 -160 -700 -160 {}
N -790 -160 -790 -300 {}
N -880 -100 -700 -100 {}
N -790 -100 -790 0 {}
N -470 -300 330 -300 {}
N -80 -160 100 -160 {}
N 10 -160 10 -300 {}
N -80 -100 100 -100 {}
N 10 -100 10 0 {}
N 200 -440 200 -520 {}
N 200 -380 200 -300 {}
N -990 -520 200 -520 {}
N -1080 -600 -900 -600 {}
N -990 -600 -990 -620 {}
N -1080 -540 -900 -540 {}
N -990 -540 -990 -520 {}
N -480 -500 -300 -500 {}
N -390 -500 -390 -520 {}
N -480 -440 -300 -440 {}
N -390 -440 -390 -410 {}
N 390 -300 1300 -300 {}
N 620 -430 800 -430 {}
N 710 -430 710 -620 {}
N 620 -370 800 -370 {}
N 710 -370 710 -300 {}
N -990 -620 1300 -620 {}
N 920 -710 1100 -710 {}
N 1010 -710 1010 -740 {}
N 920 -650 1100 -650 {}
N 1010 -650 1010 -620 {}
N -1700 170 -1480 170 {}
N -1480 170 -1300 170 {}
N -1480 230 -1300 230 {}
N -1390 230 -1390 300 {}
N -1390 300 -530 300 {}
N -880 160 -700 160 {}
N -790 160 -790 300 {}
N -880 100 -700 100 {}
N -790 100 -790 0 {}
N -470 300 330 300 {}
N -80 160 100 160 {}
N 10 160 10 300 {}
N -80 100 100 100 {}
N 10 100 10 0 {}
N 200 440 200 520 {}
N 200 380 200 300 {}
N -990 520 200 520 {}
N -1080 600 -900 600 {}
N -990 600 -990 620 {}
N -1080 540 -900 540 {}
N -990 540 -990 520 {}
N -480 500 -300 500 {}
N -390 500 -390 520 {}
N -480 440 -300 440 {}
N -390 440 -390 410 {}
N 390 300 1300 300 {}
N 620 430 800 430 {}
N 710 430 710 620 {}
N 620 370 800 370 {}
N 710 370 710 300 {}
N -990 620 1300 620 {}
N 920 710 1100 710 {}
N 1010 710 1010 740 {}
N 920 650 1100 650 {}
N 1010 650 1010 620 {}
C {iopin.sym} -1700 -880 0 1 {name=p1 lab=vdda}
C {iopin.sym} -1700 880 0 1 {name=p2 lab=vss}
C {ipin.sym} -1700 -170 0 0 {name=p3 lab=inp}
C {ipin.sym} -1700 170 0 0 {name=p4 lab=inn}
C {ipin.sym} -1700 0 0 0 {name=p5 lab=vocm}
C {ipin.sym} -1800 -500 0 0 {name=p6 lab=phi1}
C {ipin.sym} -1800 -470 0 0 {name=p7 lab=phi1_n}
C {ipin.sym} -1800 -440 0 0 {name=p8 lab=phi2}
C {ipin.sym} -1800 -410 0 0 {name=p9 lab=phi2_n}
C {ipin.sym} -1800 -380 0 0 {name=p10 lab=phi1e}
C {ipin.sym} -1800 -350 0 0 {name=p11 lab=phi1e_n}
C {ipin.sym} -1800 -320 0 0 {name=p12 lab=hold}
C {ipin.sym} -1800 -290 0 0 {name=p13 lab=hold_n}
C {opin.sym} 1300 300 0 0 {name=p14 lab=x3p}
C {opin.sym} 1300 -300 0 0 {name=p15 lab=x3n}
C {ipin.sym} 1300 -620 0 1 {name=p16 lab=y3p}
C {ipin.sym} 1300 620 0 1 {name=p17 lab=y3n}
C {sg13g2_pr/cap_cmim.sym} -500 -300 3 0 {name=CIN3P model=cap_cmim w=36.462u l=36.462u m=1 spiceprefix=X}
T {8 Cu input,
gain of 8: the chain at 60 dB, 0.3 V a side at 600 uV} -560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -410 0 0 {name=CFB3P model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {1 Cu feedback} 230 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -300 3 0 {name=COS3P model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
T {holds the OTA offset, 1 pF
keeps the feedback factor} 300 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -130 0 0 {name=MZ3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing node to vocm, opens first} 130 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -130 2 1 {name=MZ3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 130 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -400 2 1 {name=MA3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sampling,
OTA at unity gain} 830 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MA3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 830 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -200 0 0 {name=MI3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {samples the biquad} -1270 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -200 2 1 {name=MI3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1270 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -130 0 0 {name=MJ3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transfer} -670 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -130 2 1 {name=MJ3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -670 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -470 0 0 {name=MC3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback cleared on the inner
phase, after MF3 opens} -270 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -470 2 1 {name=MC3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -270 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -570 2 1 {name=MF3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {closed except in phi1,
holds the output} -870 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -570 0 0 {name=MF3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -870 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -680 2 1 {name=MH3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output to vocm} 1130 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -680 0 0 {name=MH3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 1130 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 300 3 0 {name=CIN3N model=cap_cmim w=36.462u l=36.462u m=1 spiceprefix=X}
T {8 Cu input,
gain of 8: the chain at 60 dB, 0.3 V a side at 600 uV} -560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 410 2 1 {name=CFB3N model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {1 Cu feedback} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 300 3 0 {name=COS3N model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
T {holds the OTA offset, 1 pF
keeps the feedback factor} 300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 130 2 1 {name=MZ3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing node to vocm, opens first} 130 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 130 0 0 {name=MZ3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 130 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MA3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sampling,
OTA at unity gain} 830 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 2 1 {name=MA3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 830 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 200 2 1 {name=MI3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {samples the biquad} -1270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 200 0 0 {name=MI3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1270 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 130 2 1 {name=MJ3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transfer} -670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 130 0 0 {name=MJ3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -670 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 470 2 1 {name=MC3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback cleared on the inner
phase, after MF3 opens} -270 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 470 0 0 {name=MC3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -270 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 570 0 0 {name=MF3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {closed except in phi1,
holds the output} -870 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 570 2 1 {name=MF3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -870 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 680 0 0 {name=MH3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output to vocm} 1130 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 680 2 1 {name=MH3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 1130 685 0 0 0.2 0.2 {}
C {lab_pin.sym} -1520 -200 0 0 {name=l1 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} -1340 -200 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -920 -130 0 0 {name=l3 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} -740 -130 0 0 {name=l4 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 -130 0 0 {name=l5 sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 60 -130 0 0 {name=l6 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -1120 -570 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -940 -570 0 0 {name=l8 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} -520 -470 0 0 {name=l9 sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} -340 -470 0 0 {name=l10 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 580 -400 0 0 {name=l11 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 760 -400 0 0 {name=l12 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 880 -680 0 0 {name=l13 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1060 -680 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1520 200 0 0 {name=l15 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} -1340 200 0 0 {name=l16 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -920 130 0 0 {name=l17 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} -740 130 0 0 {name=l18 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 130 0 0 {name=l19 sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 60 130 0 0 {name=l20 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -1120 570 0 0 {name=l21 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -940 570 0 0 {name=l22 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} -520 470 0 0 {name=l23 sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} -340 470 0 0 {name=l24 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 580 400 0 0 {name=l25 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 760 400 0 0 {name=l26 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 880 680 0 0 {name=l27 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1060 680 0 0 {name=l28 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1480 -200 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1300 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -130 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -700 -130 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -130 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 100 -130 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 -570 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -900 -570 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -470 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -300 -470 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -680 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1100 -680 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1480 200 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1300 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 130 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -700 130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 130 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 100 130 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 570 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -900 570 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 470 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -300 470 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 680 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1100 680 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -390 -410 0 0 {name=l57 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1010 -740 0 0 {name=l58 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -390 410 0 0 {name=l59 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1010 740 0 0 {name=l60 sig_type=std_logic lab=vocm}
C {lab_wire.sym} -1100 -300 0 0 {name=l61 sig_type=std_logic lab=c1p}
C {lab_wire.sym} -300 -300 0 0 {name=l62 sig_type=std_logic lab=s3p}
C {lab_wire.sym} -700 -520 0 0 {name=l63 sig_type=std_logic lab=c2p}
C {lab_wire.sym} -1100 300 0 0 {name=l64 sig_type=std_logic lab=c1n}
C {lab_wire.sym} -300 300 0 0 {name=l65 sig_type=std_logic lab=s3n}
C {lab_wire.sym} -700 520 0 0 {name=l66 sig_type=std_logic lab=c2n}
