v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1400 -860 1400 -860 {}
T {ota.sch  --  folded-cascode fully differential OTA with its CMFB} -1400 -850 0 0 0.3 0.3 {}
L 4 -1400 -820 1400 -820 {}
N -1400 -700 1400 -700 {}
N -1400 260 1400 260 {}
N -1200 220 1120 220 {}
N -1020 -540 -980 -540 {}
N -980 -540 -40 -540 {}
N -360 -560 900 -560 {}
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
N 400 -200 660 -200 {}
N 360 -60 360 0 {}
N 400 -60 420 -60 {}
N 420 -60 420 260 {}
N 400 -30 400 130 {}
N 400 160 420 160 {}
N 360 160 360 220 {}
N 400 190 400 260 {}
N 900 -650 900 -700 {}
N 900 -620 920 -620 {}
N 920 -620 920 -700 {}
N 860 -620 860 -560 {}
N 900 -590 900 -230 {}
N 900 -300 1060 -300 {}
N 1060 -300 1060 -230 {}
N 700 -230 700 -700 {}
N 700 -170 700 -140 {}
N 700 -140 900 -140 {}
N 900 -170 900 -140 {}
N 800 -140 800 130 {}
N 700 -200 720 -200 {}
N 720 -200 720 260 {}
N 900 -200 920 -200 {}
N 920 -200 920 260 {}
N 860 -200 860 -100 {}
N 860 -100 1100 -100 {}
N 1100 -200 1100 -100 {}
N 980 -60 980 -100 {}
N 1060 -170 1060 -140 {}
N 1060 -140 1260 -140 {}
N 1260 -170 1260 -140 {}
N 1160 -140 1160 130 {}
N 1060 -200 1040 -200 {}
N 1040 -200 1040 260 {}
N 1260 -200 1240 -200 {}
N 1240 -200 1240 260 {}
N 1260 -230 1260 -700 {}
N 760 160 760 220 {}
N 800 190 800 260 {}
N 800 160 820 160 {}
N 820 160 820 260 {}
N 1120 160 1120 220 {}
N 1160 190 1160 260 {}
N 1160 160 1180 160 {}
N 1180 160 1180 260 {}
C {iopin.sym} -1400 -700 0 1 {name=p1 lab=vdda}
C {iopin.sym} -1400 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 -300 0 1 {name=p4 lab=inn}
C {opin.sym} 520 -300 0 0 {name=p5 lab=outp}
C {opin.sym} -520 -300 0 1 {name=p6 lab=outn}
C {ipin.sym} 980 -60 3 0 {name=p7 lab=vocm}
C {ipin.sym} -1400 100 0 0 {name=p8 lab=ib}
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
T {50 nA, four times
the CMFB diode} 440 -660 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MNTP l=4u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12.5 nA tail of
the outp sense pair} 840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 160 0 0 {name=MNTN l=4u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12.5 nA tail of
the outn sense pair} 1200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 0 {name=MNSP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {senses outp, small
gate load on the output} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=MNRP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference half of
the outp pair} 760 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 1 {name=MNSN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {senses outn} 1300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 1 {name=MNRN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference half of
the outn pair} 1080 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -620 0 0 {name=MPCM l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {12.5 nA at balance} 940 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -200 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_wire.sym} -500 -540 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -500 0 0 0 {name=l3 sig_type=std_logic lab=vcn}
C {lab_wire.sym} -500 -420 0 0 {name=l4 sig_type=std_logic lab=vcp}
C {lab_wire.sym} -60 -520 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_wire.sym} 280 60 0 0 {name=l6 sig_type=std_logic lab=foldp}
C {lab_wire.sym} -260 60 0 0 {name=l7 sig_type=std_logic lab=foldn}
C {lab_wire.sym} 400 -530 0 0 {name=l8 sig_type=std_logic lab=srcp}
C {lab_wire.sym} -400 -530 0 0 {name=l9 sig_type=std_logic lab=srcn}
C {lab_wire.sym} 620 -560 0 0 {name=l10 sig_type=std_logic lab=cmp}
C {lab_wire.sym} 800 -140 0 0 {name=l11 sig_type=std_logic lab=cmtp}
C {lab_wire.sym} 1160 -140 0 0 {name=l12 sig_type=std_logic lab=cmtn}
