v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -2700 -1020 2700 -1020 {}
T {biquad.sch  --  switches and capacitors of the low-Q biquad} -2700 -1010 0 0 0.3 0.3 {}
L 4 -2700 -980 2700 -980 {}
T {side p} -2500 -920 0 0 0.3 0.3 {}
T {side n} -2500 880 0 0 0.3 0.3 {}
T {first integrator} -1600 -920 0 0 0.3 0.3 {}
T {second integrator} 1000 -920 0 0 0.3 0.3 {}
T {Each switch is an NMOS and a PMOS in parallel, bulks on vss and vdda.
The feedback from the second integrator is crossed (y2n to side p, y2p to side n), so it subtracts.} -2500 -880 0 0 0.2 0.2 {}
C {iopin.sym} -2500 -960 0 1 {name=p1 lab=vdda}
C {iopin.sym} -2500 960 0 1 {name=p2 lab=vss}
C {ipin.sym} -2400 -170 0 0 {name=p3 lab=inp}
C {ipin.sym} -2400 170 0 0 {name=p4 lab=inn}
C {ipin.sym} -2400 0 0 0 {name=p5 lab=vocm}
C {ipin.sym} -2600 -60 0 0 {name=p6 lab=phi1}
C {ipin.sym} -2600 -30 0 0 {name=p7 lab=phi1_n}
C {ipin.sym} -2600 30 0 0 {name=p8 lab=phi2}
C {ipin.sym} -2600 60 0 0 {name=p9 lab=phi2_n}
C {ipin.sym} -2600 -360 0 0 {name=p10 lab=phi1e}
C {ipin.sym} -2600 -330 0 0 {name=p11 lab=phi1e_n}
C {ipin.sym} -2600 330 0 0 {name=p12 lab=phi2e}
C {ipin.sym} -2600 360 0 0 {name=p13 lab=phi2e_n}
C {ipin.sym} -2600 -760 0 0 {name=p14 lab=rst}
C {ipin.sym} -2600 -730 0 0 {name=p15 lab=rst_n}
C {opin.sym} 200 300 0 0 {name=p16 lab=x1p}
C {opin.sym} 200 -300 0 0 {name=p17 lab=x1n}
C {ipin.sym} 700 -480 0 1 {name=p18 lab=y1p}
C {ipin.sym} 700 480 0 1 {name=p19 lab=y1n}
C {opin.sym} 2600 300 0 0 {name=p20 lab=x2p}
C {opin.sym} 2600 -300 0 0 {name=p21 lab=x2n}
C {ipin.sym} 2600 -480 0 1 {name=p22 lab=y2p}
C {ipin.sym} 2600 480 0 1 {name=p23 lab=y2n}
N -2400 0 1200 0 {}
N -2180 -230 -2000 -230 {}
N -2090 -230 -2090 -300 {}
N -2180 -170 -2000 -170 {}
N -2400 -170 -2300 -170 {}
N -2300 -170 -2180 -170 {}
N -2090 -300 -1430 -300 {}
N -1780 -160 -1600 -160 {}
N -1690 -160 -1690 -300 {}
N -1780 -100 -1600 -100 {}
N -1690 -100 -1690 0 {}
N -2180 -450 -2000 -450 {}
N -2090 -450 -2090 -480 {}
N -2180 -390 -2000 -390 {}
N -2300 -390 -2180 -390 {}
N -2300 -170 -2300 -390 {}
N -2090 -480 -1430 -480 {}
N -2180 -610 -2000 -610 {}
N -2090 -610 -2090 -640 {}
N -2180 -550 -2000 -550 {}
N -2090 -550 -2090 -520 {}
N -2090 -640 -1430 -640 {}
N -1780 -610 -1600 -610 {}
N -1690 -610 -1690 -640 {}
N -1780 -550 -1600 -550 {}
N -1690 -550 -1690 -520 {}
N -1370 -480 -1370 -300 {}
N -1370 -640 -1370 -480 {}
N -1370 -300 -730 -300 {}
N -1180 -160 -1000 -160 {}
N -1090 -160 -1090 -300 {}
N -1180 -100 -1000 -100 {}
N -1090 -100 -1090 0 {}
N -980 -450 -800 -450 {}
N -890 -450 -890 -640 {}
N -980 -390 -800 -390 {}
N -890 -390 -890 -300 {}
N -890 -640 -630 -640 {}
N -890 -640 -890 -820 {}
N -890 -820 -650 -820 {}
N -650 -820 -650 -790 {}
N -740 -790 -560 -790 {}
N -740 -730 -560 -730 {}
N -650 -730 -650 -700 {}
N -650 -700 -500 -700 {}
N -500 -700 -500 -640 {}
N -570 -640 -190 -640 {}
N -280 -590 -100 -590 {}
N -190 -590 -190 -640 {}
N -280 -530 -100 -530 {}
N -190 -530 -190 -480 {}
N -190 -480 700 -480 {}
N -670 -300 200 -300 {}
N -80 -420 100 -420 {}
N 10 -420 10 -480 {}
N -80 -360 100 -360 {}
N 10 -360 10 -300 {}
N 420 -420 600 -420 {}
N 510 -420 510 -480 {}
N 420 -360 600 -360 {}
N 510 -360 510 -300 {}
N 510 -300 870 -300 {}
N 720 -160 900 -160 {}
N 810 -160 810 -300 {}
N 720 -100 900 -100 {}
N 810 -100 810 0 {}
N 420 -610 600 -610 {}
N 510 -610 510 -640 {}
N 420 -550 600 -550 {}
N 510 -550 510 -520 {}
N 510 -640 870 -640 {}
N 620 -760 800 -760 {}
N 710 -760 710 -790 {}
N 620 -700 800 -700 {}
N 710 -700 710 -640 {}
N 930 -640 930 -300 {}
N 930 -300 1570 -300 {}
N 1020 -160 1200 -160 {}
N 1110 -160 1110 -300 {}
N 1020 -100 1200 -100 {}
N 1110 -100 1110 0 {}
N 1220 -450 1400 -450 {}
N 1310 -450 1310 -640 {}
N 1220 -390 1400 -390 {}
N 1310 -390 1310 -300 {}
N 1310 -640 1670 -640 {}
N 1310 -640 1310 -820 {}
N 1310 -820 1550 -820 {}
N 1550 -820 1550 -790 {}
N 1460 -790 1640 -790 {}
N 1460 -730 1640 -730 {}
N 1550 -730 1550 -700 {}
N 1550 -700 1800 -700 {}
N 1800 -700 1800 -640 {}
N 1730 -640 2010 -640 {}
N 1920 -590 2100 -590 {}
N 2010 -590 2010 -640 {}
N 1920 -530 2100 -530 {}
N 2010 -530 2010 -480 {}
N 2010 -480 2600 -480 {}
N 1630 -300 2600 -300 {}
N 2220 -420 2400 -420 {}
N 2310 -420 2310 -480 {}
N 2220 -360 2400 -360 {}
N 2310 -360 2310 -300 {}
N -2180 230 -2000 230 {}
N -2090 230 -2090 300 {}
N -2180 170 -2000 170 {}
N -2400 170 -2300 170 {}
N -2300 170 -2180 170 {}
N -2090 300 -1430 300 {}
N -1780 160 -1600 160 {}
N -1690 160 -1690 300 {}
N -1780 100 -1600 100 {}
N -1690 100 -1690 0 {}
N -2180 450 -2000 450 {}
N -2090 450 -2090 480 {}
N -2180 390 -2000 390 {}
N -2300 390 -2180 390 {}
N -2300 170 -2300 390 {}
N -2090 480 -1430 480 {}
N -2180 610 -2000 610 {}
N -2090 610 -2090 640 {}
N -2180 550 -2000 550 {}
N -2090 550 -2090 520 {}
N -2090 640 -1430 640 {}
N -1780 610 -1600 610 {}
N -1690 610 -1690 640 {}
N -1780 550 -1600 550 {}
N -1690 550 -1690 520 {}
N -1370 480 -1370 300 {}
N -1370 640 -1370 480 {}
N -1370 300 -730 300 {}
N -1180 160 -1000 160 {}
N -1090 160 -1090 300 {}
N -1180 100 -1000 100 {}
N -1090 100 -1090 0 {}
N -980 450 -800 450 {}
N -890 450 -890 640 {}
N -980 390 -800 390 {}
N -890 390 -890 300 {}
N -890 640 -630 640 {}
N -890 640 -890 820 {}
N -890 820 -650 820 {}
N -650 820 -650 790 {}
N -740 790 -560 790 {}
N -740 730 -560 730 {}
N -650 730 -650 700 {}
N -650 700 -500 700 {}
N -500 700 -500 640 {}
N -570 640 -190 640 {}
N -280 590 -100 590 {}
N -190 590 -190 640 {}
N -280 530 -100 530 {}
N -190 530 -190 480 {}
N -190 480 700 480 {}
N -670 300 200 300 {}
N -80 420 100 420 {}
N 10 420 10 480 {}
N -80 360 100 360 {}
N 10 360 10 300 {}
N 420 420 600 420 {}
N 510 420 510 480 {}
N 420 360 600 360 {}
N 510 360 510 300 {}
N 510 300 870 300 {}
N 720 160 900 160 {}
N 810 160 810 300 {}
N 720 100 900 100 {}
N 810 100 810 0 {}
N 420 610 600 610 {}
N 510 610 510 640 {}
N 420 550 600 550 {}
N 510 550 510 520 {}
N 510 640 870 640 {}
N 620 760 800 760 {}
N 710 760 710 790 {}
N 620 700 800 700 {}
N 710 700 710 640 {}
N 930 640 930 300 {}
N 930 300 1570 300 {}
N 1020 160 1200 160 {}
N 1110 160 1110 300 {}
N 1020 100 1200 100 {}
N 1110 100 1110 0 {}
N 1220 450 1400 450 {}
N 1310 450 1310 640 {}
N 1220 390 1400 390 {}
N 1310 390 1310 300 {}
N 1310 640 1670 640 {}
N 1310 640 1310 820 {}
N 1310 820 1550 820 {}
N 1550 820 1550 790 {}
N 1460 790 1640 790 {}
N 1460 730 1640 730 {}
N 1550 730 1550 700 {}
N 1550 700 1800 700 {}
N 1800 700 1800 640 {}
N 1730 640 2010 640 {}
N 1920 590 2100 590 {}
N 2010 590 2010 640 {}
N 1920 530 2100 530 {}
N 2010 530 2010 480 {}
N 2010 480 2600 480 {}
N 1630 300 2600 300 {}
N 2220 420 2400 420 {}
N 2310 420 2310 480 {}
N 2220 360 2400 360 {}
N 2310 360 2310 300 {}
C {sg13g2_pr/cap_cmim.sym} -1400 -300 3 0 {name=CIN1P model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {input, 1 Cu, sampled
at the end of phi1} -1460 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1400 -480 3 0 {name=CDL1P model=cap_cmim w=9.076u l=9.076u m=1 spiceprefix=X}
T {half Cu, subtracts the
step since the last phi2} -1460 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1400 -640 3 0 {name=CFB1P model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {feedback from
the output, 1 Cu} -1460 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -600 -640 3 0 {name=CINT1P model=cap_cmim w=67.77u l=67.77u m=1 spiceprefix=X}
T {27.6 Cu, pre-warped with the damping
so the network lies on H(s)} -640 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -700 -300 3 0 {name=COS1P model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
T {4 Cu, divides the charge
of the offset switches} -760 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 -130 0 0 {name=MZ1PN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing node to vocm, opens first; small,
since its charge mismatch is integrated} -970 -185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -130 2 1 {name=MZ1PP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -970 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -390 2 1 {name=MA1PN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sampling; small, since its charge
mismatch is stored as offset} 130 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -390 0 0 {name=MA1PP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 130 -385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -420 2 1 {name=MCS1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator in
during phi2} -770 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -420 0 0 {name=MCS1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} -770 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -560 0 0 {name=MCO1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator out during phi2} -70 -585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -560 2 1 {name=MCO1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -70 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -760 0 0 {name=MR1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset} -530 -785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -760 2 1 {name=MR1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -530 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -200 0 0 {name=MI1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input sample} -1970 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -200 2 1 {name=MI1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1970 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -130 0 0 {name=MJ1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input transfer} -1570 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -130 2 1 {name=MJ1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} -1570 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -420 0 0 {name=MD1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input step, opens
before the integrator} -1970 -445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -420 2 1 {name=MD1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1970 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -580 0 0 {name=MF1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {crossed, so the
feedback subtracts} -1970 -605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -580 2 1 {name=MF1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1970 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -580 0 0 {name=MG1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback transfer} -1570 -605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -580 2 1 {name=MG1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} -1570 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1400 300 3 0 {name=CIN1N model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {input, 1 Cu, sampled
at the end of phi1} -1460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1400 480 3 0 {name=CDL1N model=cap_cmim w=9.076u l=9.076u m=1 spiceprefix=X}
T {half Cu, subtracts the
step since the last phi2} -1460 420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1400 640 3 0 {name=CFB1N model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {feedback from
the output, 1 Cu} -1460 670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -600 640 3 0 {name=CINT1N model=cap_cmim w=67.77u l=67.77u m=1 spiceprefix=X}
T {27.6 Cu, pre-warped with the damping
so the network lies on H(s)} -640 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -700 300 3 0 {name=COS1N model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
T {4 Cu, divides the charge
of the offset switches} -760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 130 2 1 {name=MZ1NN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing node to vocm, opens first; small,
since its charge mismatch is integrated} -970 155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 130 0 0 {name=MZ1NP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -970 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 390 0 0 {name=MA1NN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sampling; small, since its charge
mismatch is stored as offset} 130 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 390 2 1 {name=MA1NP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 130 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 420 0 0 {name=MCS1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator in
during phi2} -770 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 420 2 1 {name=MCS1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} -770 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 560 2 1 {name=MCO1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator out during phi2} -70 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 560 0 0 {name=MCO1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -70 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 760 2 1 {name=MR1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset} -530 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 760 0 0 {name=MR1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -530 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 200 2 1 {name=MI1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input sample} -1970 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 200 0 0 {name=MI1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1970 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 130 2 1 {name=MJ1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input transfer} -1570 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 130 0 0 {name=MJ1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} -1570 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 420 2 1 {name=MD1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input step, opens
before the integrator} -1970 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 420 0 0 {name=MD1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1970 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 580 2 1 {name=MF1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {crossed, so the
feedback subtracts} -1970 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 580 0 0 {name=MF1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} -1970 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 580 2 1 {name=MG1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback transfer} -1570 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 580 0 0 {name=MG1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} -1570 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 3 0 {name=CIN2P model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
T {2 Cu from the
first integrator} 850 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 -640 3 0 {name=CDM2P model=cap_cmim w=18.61u l=18.61u m=1 spiceprefix=X}
T {2.09 Cu damping, pre-warped
with the first integrator} 850 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -640 3 0 {name=CINT2P model=cap_cmim w=69.469u l=69.469u m=1 spiceprefix=X}
T {29 Cu integrator} 1650 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 3 0 {name=COS2P model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
T {holds the OTA offset} 1540 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -130 0 0 {name=MZ2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing node to vocm,
opens first} 1230 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -130 2 1 {name=MZ2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 1230 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -390 2 1 {name=MA2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sampling,
OTA at unity gain} 2430 -415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -390 0 0 {name=MA2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 2430 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -420 2 1 {name=MCS2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator in
during phi1} 1430 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -420 0 0 {name=MCS2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 1430 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -560 0 0 {name=MCO2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator out during phi1} 2130 -585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -560 2 1 {name=MCO2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 2130 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -760 0 0 {name=MR2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset} 1670 -785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -760 2 1 {name=MR2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 1670 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -390 2 1 {name=MI2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {samples the first
integrator} 630 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -390 0 0 {name=MI2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 630 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -130 0 0 {name=MJ2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transfer} 930 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -130 2 1 {name=MJ2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 930 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -580 0 0 {name=ME2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {damping across
the integrator} 630 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -580 2 1 {name=ME2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 630 -565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -730 2 1 {name=MK2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {damping cleared} 830 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -730 0 0 {name=MK2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 830 -735 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 3 0 {name=CIN2N model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
T {2 Cu from the
first integrator} 850 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 640 3 0 {name=CDM2N model=cap_cmim w=18.61u l=18.61u m=1 spiceprefix=X}
T {2.09 Cu damping, pre-warped
with the first integrator} 850 670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 640 3 0 {name=CINT2N model=cap_cmim w=69.469u l=69.469u m=1 spiceprefix=X}
T {29 Cu integrator} 1650 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 3 0 {name=COS2N model=cap_cmim w=18.204u l=18.204u m=1 spiceprefix=X}
T {holds the OTA offset} 1540 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 130 2 1 {name=MZ2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing node to vocm,
opens first} 1230 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 130 0 0 {name=MZ2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 1230 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 390 0 0 {name=MA2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sampling,
OTA at unity gain} 2430 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 390 2 1 {name=MA2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 2430 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 420 0 0 {name=MCS2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator in
during phi1} 1430 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 2 1 {name=MCS2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 1430 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 560 2 1 {name=MCO2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {integrator out during phi1} 2130 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 560 0 0 {name=MCO2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 2130 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 760 2 1 {name=MR2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset} 1670 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 760 0 0 {name=MR2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 1670 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 390 0 0 {name=MI2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {samples the first
integrator} 630 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 390 2 1 {name=MI2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 630 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 130 2 1 {name=MJ2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transfer} 930 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 130 0 0 {name=MJ2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 930 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 580 2 1 {name=ME2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {damping across
the integrator} 630 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 580 0 0 {name=ME2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half,
twice as wide} 630 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 730 0 0 {name=MK2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {damping cleared} 830 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 730 2 1 {name=MK2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, twice as wide} 830 715 0 0 0.15 0.15 {}
C {lab_pin.sym} -1220 -130 0 0 {name=g1 lab=phi1e_n}
C {lab_pin.sym} -1040 -130 0 0 {name=g2 lab=phi1e}
C {lab_pin.sym} -120 -390 0 0 {name=g3 lab=phi1_n}
C {lab_pin.sym} 60 -390 0 0 {name=g4 lab=phi1}
C {lab_pin.sym} -1020 -420 0 0 {name=g5 lab=phi2_n}
C {lab_pin.sym} -840 -420 0 0 {name=g6 lab=phi2}
C {lab_pin.sym} -320 -560 0 0 {name=g7 lab=phi2_n}
C {lab_pin.sym} -140 -560 0 0 {name=g8 lab=phi2}
C {lab_pin.sym} -780 -760 0 0 {name=g9 lab=rst_n}
C {lab_pin.sym} -600 -760 0 0 {name=g10 lab=rst}
C {lab_pin.sym} -2220 -200 0 0 {name=g11 lab=phi1_n}
C {lab_pin.sym} -2040 -200 0 0 {name=g12 lab=phi1}
C {lab_pin.sym} -1820 -130 0 0 {name=g13 lab=phi2_n}
C {lab_pin.sym} -1640 -130 0 0 {name=g14 lab=phi2}
C {lab_pin.sym} -2220 -420 0 0 {name=g15 lab=phi2e_n}
C {lab_pin.sym} -2040 -420 0 0 {name=g16 lab=phi2e}
C {lab_pin.sym} -2220 -580 0 0 {name=g17 lab=phi1_n}
C {lab_pin.sym} -2040 -580 0 0 {name=g18 lab=phi1}
C {lab_pin.sym} -1820 -580 0 0 {name=g19 lab=phi2_n}
C {lab_pin.sym} -1640 -580 0 0 {name=g20 lab=phi2}
C {lab_pin.sym} -1220 130 0 0 {name=g21 lab=phi1e_n}
C {lab_pin.sym} -1040 130 0 0 {name=g22 lab=phi1e}
C {lab_pin.sym} -120 390 0 0 {name=g23 lab=phi1_n}
C {lab_pin.sym} 60 390 0 0 {name=g24 lab=phi1}
C {lab_pin.sym} -1020 420 0 0 {name=g25 lab=phi2_n}
C {lab_pin.sym} -840 420 0 0 {name=g26 lab=phi2}
C {lab_pin.sym} -320 560 0 0 {name=g27 lab=phi2_n}
C {lab_pin.sym} -140 560 0 0 {name=g28 lab=phi2}
C {lab_pin.sym} -780 760 0 0 {name=g29 lab=rst_n}
C {lab_pin.sym} -600 760 0 0 {name=g30 lab=rst}
C {lab_pin.sym} -2220 200 0 0 {name=g31 lab=phi1_n}
C {lab_pin.sym} -2040 200 0 0 {name=g32 lab=phi1}
C {lab_pin.sym} -1820 130 0 0 {name=g33 lab=phi2_n}
C {lab_pin.sym} -1640 130 0 0 {name=g34 lab=phi2}
C {lab_pin.sym} -2220 420 0 0 {name=g35 lab=phi2e_n}
C {lab_pin.sym} -2040 420 0 0 {name=g36 lab=phi2e}
C {lab_pin.sym} -2220 580 0 0 {name=g37 lab=phi1_n}
C {lab_pin.sym} -2040 580 0 0 {name=g38 lab=phi1}
C {lab_pin.sym} -1820 580 0 0 {name=g39 lab=phi2_n}
C {lab_pin.sym} -1640 580 0 0 {name=g40 lab=phi2}
C {lab_pin.sym} 980 -130 0 0 {name=g41 lab=phi2e_n}
C {lab_pin.sym} 1160 -130 0 0 {name=g42 lab=phi2e}
C {lab_pin.sym} 2180 -390 0 0 {name=g43 lab=phi2_n}
C {lab_pin.sym} 2360 -390 0 0 {name=g44 lab=phi2}
C {lab_pin.sym} 1180 -420 0 0 {name=g45 lab=phi1_n}
C {lab_pin.sym} 1360 -420 0 0 {name=g46 lab=phi1}
C {lab_pin.sym} 1880 -560 0 0 {name=g47 lab=phi1_n}
C {lab_pin.sym} 2060 -560 0 0 {name=g48 lab=phi1}
C {lab_pin.sym} 1420 -760 0 0 {name=g49 lab=rst_n}
C {lab_pin.sym} 1600 -760 0 0 {name=g50 lab=rst}
C {lab_pin.sym} 380 -390 0 0 {name=g51 lab=phi2_n}
C {lab_pin.sym} 560 -390 0 0 {name=g52 lab=phi2}
C {lab_pin.sym} 680 -130 0 0 {name=g53 lab=phi1_n}
C {lab_pin.sym} 860 -130 0 0 {name=g54 lab=phi1}
C {lab_pin.sym} 380 -580 0 0 {name=g55 lab=phi1_n}
C {lab_pin.sym} 560 -580 0 0 {name=g56 lab=phi1}
C {lab_pin.sym} 580 -730 0 0 {name=g57 lab=phi2_n}
C {lab_pin.sym} 760 -730 0 0 {name=g58 lab=phi2}
C {lab_pin.sym} 980 130 0 0 {name=g59 lab=phi2e_n}
C {lab_pin.sym} 1160 130 0 0 {name=g60 lab=phi2e}
C {lab_pin.sym} 2180 390 0 0 {name=g61 lab=phi2_n}
C {lab_pin.sym} 2360 390 0 0 {name=g62 lab=phi2}
C {lab_pin.sym} 1180 420 0 0 {name=g63 lab=phi1_n}
C {lab_pin.sym} 1360 420 0 0 {name=g64 lab=phi1}
C {lab_pin.sym} 1880 560 0 0 {name=g65 lab=phi1_n}
C {lab_pin.sym} 2060 560 0 0 {name=g66 lab=phi1}
C {lab_pin.sym} 1420 760 0 0 {name=g67 lab=rst_n}
C {lab_pin.sym} 1600 760 0 0 {name=g68 lab=rst}
C {lab_pin.sym} 380 390 0 0 {name=g69 lab=phi2_n}
C {lab_pin.sym} 560 390 0 0 {name=g70 lab=phi2}
C {lab_pin.sym} 680 130 0 0 {name=g71 lab=phi1_n}
C {lab_pin.sym} 860 130 0 0 {name=g72 lab=phi1}
C {lab_pin.sym} 380 580 0 0 {name=g73 lab=phi1_n}
C {lab_pin.sym} 560 580 0 0 {name=g74 lab=phi1}
C {lab_pin.sym} 580 730 0 0 {name=g75 lab=phi2_n}
C {lab_pin.sym} 760 730 0 0 {name=g76 lab=phi2}
C {lab_pin.sym} -1180 -130 0 1 {name=b1 lab=vdda}
C {lab_pin.sym} -1000 -130 0 1 {name=b2 lab=vss}
C {lab_pin.sym} -80 -390 0 1 {name=b3 lab=vdda}
C {lab_pin.sym} 100 -390 0 1 {name=b4 lab=vss}
C {lab_pin.sym} -980 -420 0 1 {name=b5 lab=vdda}
C {lab_pin.sym} -800 -420 0 1 {name=b6 lab=vss}
C {lab_pin.sym} -280 -560 0 1 {name=b7 lab=vdda}
C {lab_pin.sym} -100 -560 0 1 {name=b8 lab=vss}
C {lab_pin.sym} -740 -760 0 1 {name=b9 lab=vdda}
C {lab_pin.sym} -560 -760 0 1 {name=b10 lab=vss}
C {lab_pin.sym} -2180 -200 0 1 {name=b11 lab=vdda}
C {lab_pin.sym} -2000 -200 0 1 {name=b12 lab=vss}
C {lab_pin.sym} -1780 -130 0 1 {name=b13 lab=vdda}
C {lab_pin.sym} -1600 -130 0 1 {name=b14 lab=vss}
C {lab_pin.sym} -2180 -420 0 1 {name=b15 lab=vdda}
C {lab_pin.sym} -2000 -420 0 1 {name=b16 lab=vss}
C {lab_pin.sym} -2180 -580 0 1 {name=b17 lab=vdda}
C {lab_pin.sym} -2000 -580 0 1 {name=b18 lab=vss}
C {lab_pin.sym} -1780 -580 0 1 {name=b19 lab=vdda}
C {lab_pin.sym} -1600 -580 0 1 {name=b20 lab=vss}
C {lab_pin.sym} -1180 130 0 1 {name=b21 lab=vdda}
C {lab_pin.sym} -1000 130 0 1 {name=b22 lab=vss}
C {lab_pin.sym} -80 390 0 1 {name=b23 lab=vdda}
C {lab_pin.sym} 100 390 0 1 {name=b24 lab=vss}
C {lab_pin.sym} -980 420 0 1 {name=b25 lab=vdda}
C {lab_pin.sym} -800 420 0 1 {name=b26 lab=vss}
C {lab_pin.sym} -280 560 0 1 {name=b27 lab=vdda}
C {lab_pin.sym} -100 560 0 1 {name=b28 lab=vss}
C {lab_pin.sym} -740 760 0 1 {name=b29 lab=vdda}
C {lab_pin.sym} -560 760 0 1 {name=b30 lab=vss}
C {lab_pin.sym} -2180 200 0 1 {name=b31 lab=vdda}
C {lab_pin.sym} -2000 200 0 1 {name=b32 lab=vss}
C {lab_pin.sym} -1780 130 0 1 {name=b33 lab=vdda}
C {lab_pin.sym} -1600 130 0 1 {name=b34 lab=vss}
C {lab_pin.sym} -2180 420 0 1 {name=b35 lab=vdda}
C {lab_pin.sym} -2000 420 0 1 {name=b36 lab=vss}
C {lab_pin.sym} -2180 580 0 1 {name=b37 lab=vdda}
C {lab_pin.sym} -2000 580 0 1 {name=b38 lab=vss}
C {lab_pin.sym} -1780 580 0 1 {name=b39 lab=vdda}
C {lab_pin.sym} -1600 580 0 1 {name=b40 lab=vss}
C {lab_pin.sym} 1020 -130 0 1 {name=b41 lab=vdda}
C {lab_pin.sym} 1200 -130 0 1 {name=b42 lab=vss}
C {lab_pin.sym} 2220 -390 0 1 {name=b43 lab=vdda}
C {lab_pin.sym} 2400 -390 0 1 {name=b44 lab=vss}
C {lab_pin.sym} 1220 -420 0 1 {name=b45 lab=vdda}
C {lab_pin.sym} 1400 -420 0 1 {name=b46 lab=vss}
C {lab_pin.sym} 1920 -560 0 1 {name=b47 lab=vdda}
C {lab_pin.sym} 2100 -560 0 1 {name=b48 lab=vss}
C {lab_pin.sym} 1460 -760 0 1 {name=b49 lab=vdda}
C {lab_pin.sym} 1640 -760 0 1 {name=b50 lab=vss}
C {lab_pin.sym} 420 -390 0 1 {name=b51 lab=vdda}
C {lab_pin.sym} 600 -390 0 1 {name=b52 lab=vss}
C {lab_pin.sym} 720 -130 0 1 {name=b53 lab=vdda}
C {lab_pin.sym} 900 -130 0 1 {name=b54 lab=vss}
C {lab_pin.sym} 420 -580 0 1 {name=b55 lab=vdda}
C {lab_pin.sym} 600 -580 0 1 {name=b56 lab=vss}
C {lab_pin.sym} 620 -730 0 1 {name=b57 lab=vdda}
C {lab_pin.sym} 800 -730 0 1 {name=b58 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=b59 lab=vdda}
C {lab_pin.sym} 1200 130 0 1 {name=b60 lab=vss}
C {lab_pin.sym} 2220 390 0 1 {name=b61 lab=vdda}
C {lab_pin.sym} 2400 390 0 1 {name=b62 lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=b63 lab=vdda}
C {lab_pin.sym} 1400 420 0 1 {name=b64 lab=vss}
C {lab_pin.sym} 1920 560 0 1 {name=b65 lab=vdda}
C {lab_pin.sym} 2100 560 0 1 {name=b66 lab=vss}
C {lab_pin.sym} 1460 760 0 1 {name=b67 lab=vdda}
C {lab_pin.sym} 1640 760 0 1 {name=b68 lab=vss}
C {lab_pin.sym} 420 390 0 1 {name=b69 lab=vdda}
C {lab_pin.sym} 600 390 0 1 {name=b70 lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=b71 lab=vdda}
C {lab_pin.sym} 900 130 0 1 {name=b72 lab=vss}
C {lab_pin.sym} 420 580 0 1 {name=b73 lab=vdda}
C {lab_pin.sym} 600 580 0 1 {name=b74 lab=vss}
C {lab_pin.sym} 620 730 0 1 {name=b75 lab=vdda}
C {lab_pin.sym} 800 730 0 1 {name=b76 lab=vss}
C {lab_pin.sym} -2090 -520 0 0 {name=s1 lab=y2n}
C {lab_pin.sym} -2090 520 0 0 {name=s2 lab=y2p}
C {lab_pin.sym} 510 -520 0 0 {name=s3 lab=y2p}
C {lab_pin.sym} 510 520 0 0 {name=s4 lab=y2n}
C {lab_pin.sym} -1690 -520 0 0 {name=s5 lab=vocm}
C {lab_pin.sym} -1690 520 0 0 {name=s6 lab=vocm}
C {lab_pin.sym} 710 -790 0 0 {name=s7 lab=vocm}
C {lab_pin.sym} 710 790 0 0 {name=s8 lab=vocm}
C {lab_wire.sym} -1900 -300 0 0 {name=w1 lab=ia1p}
C {lab_wire.sym} -1900 -480 0 0 {name=w2 lab=id1p}
C {lab_wire.sym} -1900 -640 0 0 {name=w3 lab=if1p}
C {lab_wire.sym} -1250 -300 0 0 {name=w4 lab=s1p}
C {lab_wire.sym} -750 -640 0 0 {name=w5 lab=ca1p}
C {lab_wire.sym} -400 -640 0 0 {name=w6 lab=co1p}
C {lab_wire.sym} 650 -300 0 0 {name=w7 lab=i2p}
C {lab_wire.sym} 820 -640 0 0 {name=w8 lab=d2p}
C {lab_wire.sym} 1450 -300 0 0 {name=w9 lab=s2p}
C {lab_wire.sym} 1450 -640 0 0 {name=w10 lab=cb2p}
C {lab_wire.sym} 1900 -640 0 0 {name=w11 lab=co2p}
C {lab_wire.sym} -1900 300 0 0 {name=w12 lab=ia1n}
C {lab_wire.sym} -1900 480 0 0 {name=w13 lab=id1n}
C {lab_wire.sym} -1900 640 0 0 {name=w14 lab=if1n}
C {lab_wire.sym} -1250 300 0 0 {name=w15 lab=s1n}
C {lab_wire.sym} -750 640 0 0 {name=w16 lab=ca1n}
C {lab_wire.sym} -400 640 0 0 {name=w17 lab=co1n}
C {lab_wire.sym} 650 300 0 0 {name=w18 lab=i2n}
C {lab_wire.sym} 820 640 0 0 {name=w19 lab=d2n}
C {lab_wire.sym} 1450 300 0 0 {name=w20 lab=s2n}
C {lab_wire.sym} 1450 640 0 0 {name=w21 lab=cb2n}
C {lab_wire.sym} 1900 640 0 0 {name=w22 lab=co2n}
