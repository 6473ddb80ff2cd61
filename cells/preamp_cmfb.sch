v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -360 -500 360 -500 {}
T {preamp_cmfb.sch  --  continuous-time CMFB of the preamplifier} -360 -490 0 0 0.3 0.3 {}
L 4 -360 -460 360 -460 {}
N -360 -400 360 -400 {}
N 0 -400 0 -350 {}
N 0 -320 40 -320 {}
N 40 -320 40 -400 {}
N -360 -320 -40 -320 {}
N 0 -290 0 -260 {}
N -100 -260 100 -260 {}
N -100 -260 -100 -230 {}
N 100 -260 100 -230 {}
N -100 -200 -60 -200 {}
N -60 -200 -60 -260 {}
N 100 -200 60 -200 {}
N 60 -200 60 -260 {}
N -360 -200 -140 -200 {}
N 140 -200 360 -200 {}
N -100 -170 -100 -80 {}
N -100 -80 -100 -30 {}
N -100 -80 -140 -80 {}
N -140 -80 -140 0 {}
N 100 -170 100 -80 {}
N 100 -80 100 -30 {}
N 100 -80 140 -80 {}
N 140 -80 140 0 {}
N 140 -80 360 -80 {}
N -100 0 -60 0 {}
N -60 0 -60 80 {}
N 100 0 60 0 {}
N 60 0 60 80 {}
N -100 30 -100 80 {}
N 100 30 100 80 {}
N -360 80 360 80 {}
C {iopin.sym} -360 -400 0 1 {name=p1 lab=vdda}
C {iopin.sym} -360 80 0 1 {name=p2 lab=vss}
C {ipin.sym} -360 -200 0 0 {name=p3 lab=mid}
C {ipin.sym} 360 -200 0 1 {name=p4 lab=vocm}
C {opin.sym} 360 -80 0 0 {name=p5 lab=vcmfb}
C {ipin.sym} -360 -320 0 0 {name=p6 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MT
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {one bias unit, 100 nA} 90 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -200 0 0 {name=MA
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak inversion, low gm
keeps the CM loop slow} -340 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 1 {name=MB
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {matches MA} 230 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 1 {name=MD
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {one finger of each
steered sink, 50 nA} 200 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=MDA
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches MD, equal drain
voltages on the pair} -340 -25 0 0 0.2 0.2 {}
C {lab_wire.sym} -40 -260 0 0 {name=l1 sig_type=std_logic lab=tc}
C {lab_wire.sym} -100 -120 0 0 {name=l2 sig_type=std_logic lab=sa}
