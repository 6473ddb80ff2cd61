v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1400 -860 2500 -860 {}
T {ota.sch  --  folded-cascode fully differential OTA, switched-capacitor CMFB} -1400 -850 0 0 0.3 0.3 {}
L 4 -1400 -820 2500 -820 {}
N -1400 -700 2500 -700 {}
N -1400 260 2500 260 {}
N -1200 220 2160 220 {}
N -1020 -540 -980 -540 {}
N -980 -540 -40 -540 {}
N -620 -420 -580 -420 {}
N -580 -420 360 -420 {}
N -780 0 360 0 {}
N -1400 100 -1200 100 {}
N -1200 100 -1160 100 {}
N -1160 100 -1160 130 {}
N -1200 160 -1200 100 {}
N -1200 160 -1200 220 {}
N -1160 190 -1160 260 {}
N -1160 160 -1140 160 {}
N -1140 160 -1140 260 {}
N -1020 160 -1020 220 {}
N -980 130 -980 -590 {}
N -980 190 -980 260 {}
N -980 160 -960 160 {}
N -960 160 -960 260 {}
N -980 -650 -980 -700 {}
N -980 -620 -960 -620 {}
N -960 -620 -960 -700 {}
N -1020 -620 -1020 -540 {}
N -780 -650 -780 -700 {}
N -780 -620 -760 -620 {}
N -760 -620 -760 -700 {}
N -820 -620 -820 -540 {}
N -780 -590 -780 130 {}
N -820 160 -820 100 {}
N -820 100 -780 100 {}
N -780 190 -780 260 {}
N -780 160 -760 160 {}
N -760 160 -760 260 {}
N -580 -650 -580 -700 {}
N -580 -620 -560 -620 {}
N -560 -620 -560 -700 {}
N -620 -620 -620 -420 {}
N -580 -590 -580 130 {}
N -620 160 -620 220 {}
N -580 190 -580 260 {}
N -580 160 -560 160 {}
N -560 160 -560 260 {}
N 0 -650 0 -700 {}
N 0 -620 20 -620 {}
N 20 -620 20 -700 {}
N -40 -620 -40 -540 {}
N 0 -590 0 -520 {}
N -140 -520 140 -520 {}
N -140 -520 -140 -330 {}
N 140 -520 140 -330 {}
N -140 -300 -120 -300 {}
N -120 -300 -120 -350 {}
N -120 -350 -140 -350 {}
N 140 -300 120 -300 {}
N 120 -300 120 -350 {}
N 120 -350 140 -350 {}
N -300 -300 -180 -300 {}
N 300 -300 180 -300 {}
N -140 -270 -140 60 {}
N -140 60 -400 60 {}
N 140 -270 140 60 {}
N 140 60 400 60 {}
N -400 -650 -400 -700 {}
N -400 -620 -420 -620 {}
N -420 -480 -420 -700 {}
N -400 -480 -420 -480 {}
N -360 -620 -360 -560 {}
N -360 -480 -360 -420 {}
N -400 -590 -400 -510 {}
N -400 -450 -400 -90 {}
N -400 -300 -520 -300 {}
N -360 -60 -360 0 {}
N -400 -60 -420 -60 {}
N -420 -60 -420 260 {}
N -400 -30 -400 130 {}
N -400 160 -420 160 {}
N -360 160 -360 220 {}
N -400 190 -400 260 {}
N 400 -650 400 -700 {}
N 400 -620 420 -620 {}
N 420 -480 420 -700 {}
N 400 -480 420 -480 {}
N 360 -620 360 -560 {}
N 360 -480 360 -420 {}
N 400 -590 400 -510 {}
N 400 -450 400 -90 {}
N 400 -300 520 -300 {}
N 360 -60 360 0 {}
N 400 -60 420 -60 {}
N 420 -60 420 260 {}
N 400 -30 400 130 {}
N 400 160 420 160 {}
N 360 160 360 220 {}
N 400 190 400 260 {}
N -360 -560 1400 -560 {}
N 700 -560 700 -500 {}
N 700 -440 700 -300 {}
N 520 -300 700 -300 {}
N 820 -560 820 -500 {}
N 820 -440 820 -400 {}
N 1400 -560 1400 -520 {}
N 1400 -460 1400 -360 {}
N 1400 -360 1700 -360 {}
N 1700 -460 1700 -360 {}
N 1700 -560 1700 -520 {}
N 2200 -650 2200 -700 {}
N 2200 -620 2220 -620 {}
N 2220 -620 2220 -700 {}
N 2200 190 2200 260 {}
N 2200 160 2220 160 {}
N 2220 160 2220 260 {}
N 2160 160 2160 220 {}
N 1480 -360 1480 -330 {}
N 1620 -360 1620 -330 {}
N 1480 -270 1480 -10 {}
N 1230 -10 1480 -10 {}
N 1230 -70 1230 50 {}
N 1140 -130 1320 -130 {}
N 1140 -70 1320 -70 {}
N 1230 -160 1230 -130 {}
N 1140 50 1320 50 {}
N 1140 110 1320 110 {}
N 1230 110 1230 140 {}
N 1620 -270 1620 -10 {}
N 1620 -10 1870 -10 {}
N 1870 -70 1870 50 {}
N 1780 -130 1960 -130 {}
N 1780 -70 1960 -70 {}
N 1870 -160 1870 -130 {}
N 1780 50 1960 50 {}
N 1780 110 1960 110 {}
N 1870 110 1870 140 {}
N 1700 -560 2120 -560 {}
N 2120 -620 2160 -620 {}
N 2120 -620 2120 -420 {}
N 2120 -420 2200 -420 {}
N 2200 -590 2200 -530 {}
N 2200 -470 2200 -330 {}
N 2200 -270 2200 130 {}
N 2400 -650 2400 -700 {}
N 2400 -620 2420 -620 {}
N 2420 -620 2420 -700 {}
N 2400 -590 2400 0 {}
N 2200 0 2400 0 {}
C {iopin.sym} -1400 -700 0 1 {name=p1 lab=vdda}
C {iopin.sym} -1400 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 -300 0 1 {name=p4 lab=inn}
C {opin.sym} 520 -300 0 0 {name=p5 lab=outp}
C {opin.sym} -520 -300 0 1 {name=p6 lab=outn}
C {ipin.sym} 1230 140 3 0 {name=p7 lab=vocm}
C {ipin.sym} -1400 100 0 0 {name=p8 lab=ib}
C {ipin.sym} -1400 -400 0 0 {name=p9 lab=phi1}
C {ipin.sym} -1400 -370 0 0 {name=p10 lab=phi1_n}
C {ipin.sym} -1400 -340 0 0 {name=p11 lab=phi2}
C {ipin.sym} -1400 -310 0 0 {name=p12 lab=phi2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 160 0 0 {name=MNREF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks the 100 nA reference;
L of 4u halves the power-down
leakage of its mirrors} -1380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 160 0 0 {name=MNBP l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quarter of the
reference, 25 nA} -1000 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -620 0 0 {name=MPBP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail mirror diode
at 25 nA} -1120 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -620 0 0 {name=MPBN l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 nA into the cascode
bias diode} -770 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 160 0 0 {name=MNBN l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long diode lifts vcn
about 0.15 V above a VGS} -770 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 160 0 0 {name=MNBC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 nA out of the PMOS
cascode bias diode} -570 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -620 0 0 {name=MPBC l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long diode sets vcp about
0.15 V below a VSG} -570 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -620 0 0 {name=MPTAIL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {100 nA tail, four times
the mirror diode} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 0 {name=MPINP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {deep weak inversion, well on
the common source for headroom} -320 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 1 {name=MPINN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPINP} 170 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -620 0 0 {name=MPSP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output source, copied
by the replica MPCM} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -620 0 1 {name=MPSN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPSP} -520 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -480 0 0 {name=MPCP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode for
output resistance} 440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -480 0 1 {name=MPCN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPCP} -520 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -60 0 0 {name=MNCP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode, sets
the folding pole} 440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -60 0 1 {name=MNCN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNCP} -520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 160 0 0 {name=MNFP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 nA, same size as
the reference diode} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 160 0 1 {name=MNFN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNFP} -520 100 0 0 0.2 0.2 {}
T {Cs rides on the outputs in phi1 and is refreshed in phi2. An OTA that works in phi1 gets its phases swapped.} 700 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -470 0 0 {name=CCP model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {Cc, 1 Cu: carries the output
common mode to cmp, well above
the gates of MPSP and MPSN} 560 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 -470 0 0 {name=CCN model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {matches CCP} 850 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -490 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Cs onto cmp in phi1; PMOS
alone, cmp sits near vdda} 1200 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -490 0 0 {name=MSR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Cs onto the replica
level in phi2} 1720 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -300 0 0 {name=CSP model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {Cs, 1 Cu: equal to Cc, so
close to half of an error
goes each period} 1380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 -300 0 0 {name=CSN model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
T {matches CSP} 1650 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -100 2 1 {name=MKPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MKPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Cs onto outp in phi1,
switch of the post-amplifier,
PMOS half twice as wide} 960 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 2 1 {name=MVPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=MVPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Cs to vocm in phi2} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 1 {name=MKNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -100 2 0 {name=MKNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MKPN, MKPP} 1900 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 80 0 1 {name=MVNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 80 2 0 {name=MVNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MVPN, MVPP} 1900 150 0 0 0.2 0.2 {}
T {A full-size copy of one output half at balance sets cmb; scaled copies missed by up to 50 mV.} 1900 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -620 0 0 {name=MPCM l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MPSP, diode
through MPCR} 2240 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -500 0 0 {name=MPCR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MPCP, holds MPCM
at the drain voltage of MPSP} 2240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -300 0 0 {name=MNCR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MNCP} 2240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 160 0 0 {name=MNTP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MNFP, 100 nA} 2240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -620 0 0 {name=MPTR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of MPTAIL, the
input device's share} 2330 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2160 -500 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2160 -300 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2360 -620 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2200 -500 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2200 -300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2200 -560 0 0 {name=l43 sig_type=std_logic lab=reps}
C {lab_wire.sym} 2200 -100 0 0 {name=l44 sig_type=std_logic lab=repf}
C {lab_pin.sym} 820 -400 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1230 -160 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1870 -160 0 1 {name=l12 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1870 140 0 1 {name=l13 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1360 -490 0 0 {name=l14 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1660 -490 0 0 {name=l15 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1100 -100 0 0 {name=l16 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1280 -100 0 0 {name=l17 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1100 80 0 0 {name=l18 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1280 80 0 0 {name=l19 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1820 -100 0 1 {name=l20 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2000 -100 0 1 {name=l21 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1820 80 0 1 {name=l22 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2000 80 0 1 {name=l23 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1400 -490 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 -490 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1140 -100 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 80 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 80 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -100 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 80 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 80 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 1550 -360 0 0 {name=l34 sig_type=std_logic lab=csb}
C {lab_wire.sym} 1350 -10 0 0 {name=l35 sig_type=std_logic lab=csp}
C {lab_wire.sym} 1750 -10 0 0 {name=l36 sig_type=std_logic lab=csn}
C {lab_wire.sym} 1950 -560 0 0 {name=l37 sig_type=std_logic lab=cmb}
C {lab_wire.sym} -500 -540 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -500 0 0 0 {name=l3 sig_type=std_logic lab=vcn}
C {lab_wire.sym} -500 -420 0 0 {name=l4 sig_type=std_logic lab=vcp}
C {lab_wire.sym} -60 -520 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_wire.sym} 280 60 0 0 {name=l6 sig_type=std_logic lab=foldp}
C {lab_wire.sym} -260 60 0 0 {name=l7 sig_type=std_logic lab=foldn}
C {lab_wire.sym} 400 -530 0 0 {name=l8 sig_type=std_logic lab=srcp}
C {lab_wire.sym} -400 -530 0 0 {name=l9 sig_type=std_logic lab=srcn}
C {lab_wire.sym} 620 -560 0 0 {name=l10 sig_type=std_logic lab=cmp}
