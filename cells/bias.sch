v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -600 -860 3900 -860 {}
T {bias.sch  --  weak-inversion PMOS beta multiplier and mirrors} -600 -850 0 0 0.3 0.3 {}
L 4 -600 -820 3900 -820 {}
N -600 -700 3900 -700 {}
N -600 260 3900 260 {}
N -260 -540 3900 -540 {}
N -20 80 2220 80 {}
N -440 -620 -300 -620 {}
N -260 -650 -260 -700 {}
N -260 -620 -240 -620 {}
N -240 -620 -240 -700 {}
N -260 -590 -260 -540 {}
N 20 -650 20 -700 {}
N 20 -620 40 -620 {}
N 40 -620 40 -700 {}
N 20 -590 20 -540 {}
N 20 -540 20 130 {}
N -20 -620 -20 -540 {}
N 20 190 20 260 {}
N 20 160 40 160 {}
N 40 160 40 260 {}
N -20 160 -20 80 {}
N 300 -650 300 -700 {}
N 300 -590 300 -450 {}
N 300 -420 320 -420 {}
N 320 -420 320 -470 {}
N 320 -470 300 -470 {}
N 260 -420 260 -540 {}
N 300 -390 300 80 {}
N 300 80 300 130 {}
N 260 160 260 80 {}
N 300 190 300 260 {}
N 300 160 320 160 {}
N 320 160 320 260 {}
N 580 130 580 80 {}
N 580 190 580 260 {}
N 580 160 600 160 {}
N 600 160 600 260 {}
N 860 -650 860 -700 {}
N 860 -620 880 -620 {}
N 880 -620 880 -700 {}
N 860 -590 860 130 {}
N 1000 -650 1000 -700 {}
N 1000 -590 1000 -560 {}
N 1000 -560 860 -560 {}
N 820 160 820 80 {}
N 860 190 860 260 {}
N 860 160 880 160 {}
N 880 160 880 260 {}
N 1100 -380 860 -380 {}
N 1140 -410 1140 -540 {}
N 1140 -350 1140 -230 {}
N 1140 -170 1140 80 {}
N 1140 -380 1160 -380 {}
N 1160 -380 1160 260 {}
N 1140 -200 1160 -200 {}
N 1420 -650 1420 -700 {}
N 1420 -590 1420 -450 {}
N 1420 -420 1440 -420 {}
N 1440 -420 1440 -470 {}
N 1440 -470 1420 -470 {}
N 1420 -390 1420 -230 {}
N 1380 -420 1380 -320 {}
N 1380 -320 1420 -320 {}
N 1420 -300 1520 -300 {}
N 1420 -170 1420 130 {}
N 1420 0 1520 0 {}
N 1380 160 1380 80 {}
N 1420 190 1420 260 {}
N 1420 160 1440 160 {}
N 1440 160 1440 260 {}
N 1700 -650 1700 -700 {}
N 1700 -620 1720 -620 {}
N 1720 -620 1720 -700 {}
N 1660 -620 1660 -540 {}
N 1700 -590 1700 -330 {}
N 1700 -400 1800 -400 {}
N 1700 -270 1700 130 {}
N 1700 40 1800 40 {}
N 1660 160 1660 100 {}
N 1660 100 1700 100 {}
N 1700 100 1980 100 {}
N 1980 100 1980 130 {}
N 1700 190 1700 260 {}
N 1700 160 1720 160 {}
N 1720 160 1720 260 {}
N 1980 190 1980 260 {}
N 1980 160 2000 160 {}
N 2000 160 2000 260 {}
N 2260 -650 2260 -700 {}
N 2260 -620 2280 -620 {}
N 2280 -620 2280 -700 {}
N 2220 -620 2220 -540 {}
N 2260 -590 2260 -130 {}
N 2220 -100 2220 80 {}
N 2260 -100 2280 -100 {}
N 2280 -100 2280 260 {}
N 2260 -70 2260 -30 {}
N 2260 30 2260 260 {}
N 2260 -160 2420 -160 {}
N 2420 -160 2580 -160 {}
N 2420 130 2420 -160 {}
N 2420 190 2420 260 {}
N 2420 160 2440 160 {}
N 2440 160 2440 260 {}
N 2620 -650 2620 -700 {}
N 2620 -620 2640 -620 {}
N 2640 -620 2640 -700 {}
N 2580 -620 2580 160 {}
N 2620 -590 2620 130 {}
N 2620 190 2620 260 {}
N 2620 160 2640 160 {}
N 2640 160 2640 260 {}
N 2620 -160 2820 -160 {}
N 2860 -650 2860 -700 {}
N 2860 -620 2880 -620 {}
N 2880 -620 2880 -700 {}
N 2820 -620 2820 160 {}
N 2860 -590 2860 130 {}
N 2860 190 2860 260 {}
N 2860 160 2880 160 {}
N 2880 160 2880 260 {}
N 2860 -160 2960 -160 {}
N 3140 -650 3140 -700 {}
N 3140 -620 3160 -620 {}
N 3160 -620 3160 -700 {}
N 3100 -620 3100 -540 {}
N 3140 -590 3140 -460 {}
N 3140 -460 3220 -460 {}
N 3420 -650 3420 -700 {}
N 3420 -620 3440 -620 {}
N 3440 -620 3440 -700 {}
N 3380 -620 3380 -540 {}
N 3420 -590 3420 -460 {}
N 3420 -460 3500 -460 {}
N 3700 -650 3700 -700 {}
N 3700 -620 3720 -620 {}
N 3720 -620 3720 -700 {}
N 3660 -620 3660 -540 {}
N 3700 -590 3700 -460 {}
N 3700 -460 3780 -460 {}
C {iopin.sym} -600 -700 0 1 {name=p1 lab=vdda}
C {iopin.sym} -600 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -440 -620 0 0 {name=p3 lab=en_a}
C {ipin.sym} -440 0 0 0 {name=p4 lab=en_a_n}
C {opin.sym} 1520 -300 0 0 {name=p5 lab=vtp}
C {opin.sym} 2960 -160 0 0 {name=p6 lab=bias_ok}
C {opin.sym} 3220 -460 0 0 {name=p7 lab=ib_ota1}
C {opin.sym} 3500 -460 0 0 {name=p8 lab=ib_ota2}
C {opin.sym} 3780 -460 0 0 {name=p9 lab=ib_post}
C {opin.sym} 3900 -540 0 0 {name=p10 lab=vbp}
C {opin.sym} 1520 0 0 0 {name=p11 lab=vbpc}
C {opin.sym} 1800 -400 0 0 {name=p12 lab=vbnc}
C {opin.sym} 1800 40 0 0 {name=p13 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=MB1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias unit, deep weak
inversion at 100 nA} 50 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -420 0 0 {name=MB2 l=2u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {K = 8 units,
well on its source} 330 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -620 0 0 {name=RB w=0.5u l=184u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.6 MOhm, 184 um for the noise margin,
Iref = n UT ln K / RB} 330 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MB3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos unit,
long for matching} 50 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 160 0 0 {name=MB4 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MB3} 330 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -620 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate pull-up, long
for low leakage} -230 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate pull-down} 610 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 160 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate pull-down} 2010 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -620 0 0 {name=MK1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges st
in power-down} 890 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -620 0 0 {name=CK1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {lifts st on a
supply ramp} 1020 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=MK2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears st once the
loop conducts} 890 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -380 0 0 {name=MK3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick current from
vbp into nref} 1170 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -200 0 0 {name=MK4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the kick path
in power-down} 1170 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -620 0 0 {name=MO1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 100 nA} 3150 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -620 0 0 {name=MO2 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 100 nA} 3430 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -620 0 0 {name=MO3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 100 nA} 3710 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 -620 0 0 {name=RC1 w=0.5u l=216u model=rhigh body=vss spiceprefix=X b=4 m=1}
T {5 segments, tail
VSD near 0.17 V} 1450 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=MC1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair density,
50 nA in one unit} 1460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 -200 0 0 {name=RC2 w=0.5u l=216u model=rhigh body=vss spiceprefix=X b=4 m=1}
T {5 segments, input
VSD near 0.17 V} 1450 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MC2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half unit, 50 nA} 1450 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -620 0 0 {name=MN1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 100 nA} 1730 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 -300 0 0 {name=RN1 w=0.5u l=216u model=rhigh body=vss spiceprefix=X b=1 m=1}
T {2 segments,
sink VDS margin} 1730 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MN2 l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one sink finger at its own
current; narrow or longer
copies mirror badly} 1730 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -620 0 0 {name=MQ1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half unit, Iref/2} 2290 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -100 0 0 {name=MQ2 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {degenerated sink,
nearly fixed current} 2290 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2260 0 0 0 {name=RQ1 w=0.5u l=216u model=rhigh body=vss spiceprefix=X b=3 m=1}
T {4 segments, trips
near Iref = 45 nA} 2290 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MQ3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low in power-down} 2450 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -620 0 0 {name=MQ4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow input, small
shoot-through} 2650 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MQ5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same length
as MQ4} 2650 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -620 0 0 {name=MQ6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer, drives
one shifter gate} 2890 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 160 0 0 {name=MQ7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MQ6 for a
balanced inverter} 2890 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -620 0 0 {name=l1 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1100 -200 0 0 {name=l2 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 540 160 0 0 {name=l3 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 1940 160 0 0 {name=l4 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 2380 160 0 0 {name=l5 sig_type=std_logic lab=en_a_n}
C {lab_wire.sym} 300 -520 0 0 {name=l6 sig_type=std_logic lab=sr}
C {lab_wire.sym} 700 80 0 0 {name=l7 sig_type=std_logic lab=nref}
C {lab_wire.sym} 860 -300 0 0 {name=l8 sig_type=std_logic lab=st}
C {lab_wire.sym} 1140 -290 0 0 {name=l9 sig_type=std_logic lab=kick}
C {lab_wire.sym} 1420 -520 0 0 {name=l10 sig_type=std_logic lab=srep}
C {lab_wire.sym} 2260 -260 0 0 {name=l11 sig_type=std_logic lab=okx}
C {lab_wire.sym} 2260 -50 0 0 {name=l12 sig_type=std_logic lab=sq}
C {lab_wire.sym} 2620 -300 0 0 {name=l13 sig_type=std_logic lab=okb}
