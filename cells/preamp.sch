v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -800 -900 800 -900 {}
T {preamp.sch  --  telescopic weak-inversion preamplifier, resistive load} -800 -890 0 0 0.3 0.3 {}
L 4 -800 -860 800 -860 {}
N -800 -760 800 -760 {}
N 0 -760 0 -710 {}
N 0 -680 40 -680 {}
N 40 -680 40 -760 {}
N -800 -680 -40 -680 {}
N 0 -650 0 -620 {}
N -320 -620 320 -620 {}
N -320 -620 -320 -590 {}
N -320 -560 -290 -560 {}
N -290 -560 -290 -620 {}
N -800 -560 -360 -560 {}
N 320 -620 320 -590 {}
N 320 -560 290 -560 {}
N 290 -560 290 -620 {}
N 360 -560 800 -560 {}
N -320 -530 -320 -500 {}
N -320 -500 -320 -470 {}
N -320 -440 -360 -440 {}
N -360 -440 -360 -500 {}
N -360 -500 -320 -500 {}
N 320 -530 320 -500 {}
N 320 -500 320 -470 {}
N 320 -440 360 -440 {}
N 360 -440 360 -500 {}
N 360 -500 320 -500 {}
N -280 -440 280 -440 {}
N 0 -440 0 -490 {}
N -60 -490 0 -490 {}
N -320 -410 -320 -360 {}
N -320 -360 -320 -170 {}
N 320 -410 320 -360 {}
N 320 -360 320 -170 {}
N -800 -360 -560 -360 {}
N -560 -360 -320 -360 {}
N 320 -360 560 -360 {}
N 560 -360 800 -360 {}
N -320 -360 -220 -360 {}
N -220 -360 -100 -360 {}
N -220 -360 -220 -330 {}
N -100 -360 -100 -330 {}
N -220 -270 -220 -240 {}
N -100 -270 -100 -240 {}
N 320 -360 220 -360 {}
N 220 -360 100 -360 {}
N 220 -360 220 -330 {}
N 100 -360 100 -330 {}
N 220 -270 220 -240 {}
N 100 -270 100 -240 {}
N -220 -240 -100 -240 {}
N -100 -240 0 -240 {}
N 0 -240 100 -240 {}
N 100 -240 220 -240 {}
N 0 -240 0 -200 {}
N 0 -200 40 -200 {}
N -560 -360 -560 -330 {}
N -560 -270 -560 -140 {}
N -560 -140 -560 120 {}
N -560 120 -560 260 {}
N 560 -360 560 -330 {}
N 560 -270 560 -140 {}
N 560 -140 560 120 {}
N 560 120 560 260 {}
N -320 -140 -560 -140 {}
N 320 -140 560 -140 {}
N -280 -140 280 -140 {}
N 0 -140 0 -100 {}
N -60 -100 0 -100 {}
N -320 -110 -320 -70 {}
N -320 -70 -320 -30 {}
N -320 -70 -460 -70 {}
N -460 -70 -460 90 {}
N 320 -110 320 -70 {}
N 320 -70 320 -30 {}
N 320 -70 460 -70 {}
N 460 -70 460 90 {}
N -320 0 -360 0 {}
N -360 0 -360 60 {}
N -360 60 -320 60 {}
N -320 30 -320 60 {}
N -320 60 -320 260 {}
N 320 0 360 0 {}
N 360 0 360 60 {}
N 360 60 320 60 {}
N 320 30 320 60 {}
N 320 60 320 260 {}
N -280 0 280 0 {}
N 0 0 0 40 {}
N -60 40 0 40 {}
N -460 120 -560 120 {}
N -460 150 -460 260 {}
N 460 120 560 120 {}
N 460 150 460 260 {}
N -420 120 420 120 {}
N 0 120 0 160 {}
N -60 160 0 160 {}
N -800 260 800 260 {}
C {iopin.sym} -800 -760 0 1 {name=p1 lab=vdda}
C {iopin.sym} -800 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} 800 -560 0 1 {name=p4 lab=inn}
C {opin.sym} 800 -360 0 0 {name=p5 lab=outp}
C {opin.sym} -800 -360 0 1 {name=p6 lab=outn}
C {opin.sym} 40 -200 0 0 {name=p7 lab=mid}
C {ipin.sym} -800 -680 0 0 {name=p8 lab=vbp}
C {ipin.sym} -60 -490 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -60 -100 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -60 40 0 0 {name=p11 lab=vbn}
C {ipin.sym} -60 160 0 0 {name=p12 lab=vcmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -680 0 0 {name=MT
l=2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {12 bias units, 1.2 uA} 110 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -560 0 0 {name=MI1
l=2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {12 units at half density, area for flicker} -380 -545 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -560 0 1 {name=MI2
l=2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {matches MI1} 380 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 1 {name=MC1
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {VSG near the input pair, own well} -400 -465 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=MC2
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {matches MC1} 400 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 1 {name=MC3
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak inversion at 600 nA} -400 -175 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=MC4
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches MC3} 400 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 1 {name=MS1
l=40u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {5 units, 500 nA, long
for low gm and flicker} -260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS2
l=40u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches MS1} 260 -50 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 120 0 1 {name=MS3
l=10u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {100 nA, a sixth of
the branch, small gate
for a fast CM loop} -430 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 0 {name=MS4
l=10u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches MS3} 445 135 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 -300 0 1 {name=RL1
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=7
m=1
}
T {8 RB segments, gain 8 M ln K} 130 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -220 -300 0 0 {name=RL2
w=0.5u
l=216u
model=rhigh
body=vss
spiceprefix=X
b=7
m=1
}
T {matches RL1} -130 -405 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 1 {name=CB1
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
T {midpoint follows the outputs,
half of the pole capacitance} 110 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -300 0 0 {name=CB2
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
T {matches CB1} -110 -225 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 1 {name=CG1
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
T {other half, slows the CM loop} 580 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -300 0 0 {name=CG2
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
T {matches CG1} -580 -315 0 1 0.2 0.2 {}
C {lab_wire.sym} -150 -620 0 0 {name=l1 sig_type=std_logic lab=cs}
C {lab_wire.sym} -320 -515 0 0 {name=l2 sig_type=std_logic lab=da}
C {lab_wire.sym} 320 -515 0 1 {name=l3 sig_type=std_logic lab=db}
C {lab_wire.sym} -400 -70 0 0 {name=l4 sig_type=std_logic lab=xa}
C {lab_wire.sym} 400 -70 0 1 {name=l5 sig_type=std_logic lab=xb}
