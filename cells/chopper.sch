v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1600 -800 1600 -800 {}
T {chopper.sch  --  chopper switch quad with half-size dummies} -1600 -790 0 0 0.3 0.3 {}
L 4 -1600 -760 1600 -760 {}
T {straight, ina to outa} -1320 -660 0 0 0.25 0.25 {}
T {straight, inb to outb} -680 -660 0 0 0.25 0.25 {}
T {crossed, ina to outb} 200 -660 0 0 0.25 0.25 {}
T {crossed, inb to outa} 840 -660 0 0 0.25 0.25 {}
N -1600 -600 1600 -600 {}
N -1600 190 1600 190 {}
N -1600 -460 -1400 -460 {}
N -1400 -460 460 -460 {}
N -1600 -430 -1440 -430 {}
N -1440 -430 1100 -430 {}
N -1400 -460 -1400 50 {}
N -1440 -430 -1440 20 {}
N -1400 50 460 50 {}
N -1440 20 1100 20 {}
N -1060 -220 1600 -220 {}
N -420 -190 1600 -190 {}
N -1600 -540 -1480 -540 {}
N -1480 -540 -260 -540 {}
N -1600 -510 -1520 -510 {}
N -1520 -510 -460 -510 {}
N -1480 -540 -1480 100 {}
N -1520 -510 -1520 130 {}
N -1480 100 -460 100 {}
N -1520 130 -260 130 {}
N 220 -540 1480 -540 {}
N 1480 -540 1600 -540 {}
N 420 -510 1520 -510 {}
N 1520 -510 1600 -510 {}
N 1480 -540 1480 100 {}
N 1520 -510 1520 130 {}
N 420 100 1480 100 {}
N 220 130 1520 130 {}
N -1260 -340 -1180 -340 {}
N -1180 -340 -1180 -600 {}
N -1300 -340 -1300 -540 {}
N -1260 -370 -1260 -460 {}
N -1260 -310 -1260 -295 {}
N -1260 -295 -1320 -295 {}
N -1320 -295 -1320 -460 {}
N -1060 -340 -980 -340 {}
N -980 -340 -980 -600 {}
N -1100 -340 -1100 -510 {}
N -1060 -370 -1060 -460 {}
N -1060 -310 -1060 -220 {}
N -860 -340 -780 -340 {}
N -780 -340 -780 -600 {}
N -900 -340 -900 -540 {}
N -860 -310 -860 -220 {}
N -860 -370 -860 -385 {}
N -860 -385 -920 -385 {}
N -920 -385 -920 -220 {}
N -1260 -70 -1180 -70 {}
N -1180 -70 -1180 190 {}
N -1300 -70 -1300 130 {}
N -1260 -40 -1260 50 {}
N -1260 -100 -1260 -115 {}
N -1260 -115 -1320 -115 {}
N -1320 -115 -1320 50 {}
N -1060 -70 -980 -70 {}
N -980 -70 -980 190 {}
N -1100 -70 -1100 100 {}
N -1060 -100 -1060 -220 {}
N -1060 -40 -1060 50 {}
N -860 -70 -780 -70 {}
N -780 -70 -780 190 {}
N -900 -70 -900 130 {}
N -860 -100 -860 -220 {}
N -860 -40 -860 -25 {}
N -860 -25 -920 -25 {}
N -920 -25 -920 -220 {}
N -620 -340 -540 -340 {}
N -540 -340 -540 -600 {}
N -660 -340 -660 -540 {}
N -620 -370 -620 -430 {}
N -620 -310 -620 -295 {}
N -620 -295 -680 -295 {}
N -680 -295 -680 -430 {}
N -420 -340 -340 -340 {}
N -340 -340 -340 -600 {}
N -460 -340 -460 -510 {}
N -420 -370 -420 -430 {}
N -420 -310 -420 -190 {}
N -220 -340 -140 -340 {}
N -140 -340 -140 -600 {}
N -260 -340 -260 -540 {}
N -220 -310 -220 -190 {}
N -220 -370 -220 -385 {}
N -220 -385 -280 -385 {}
N -280 -385 -280 -190 {}
N -620 -70 -540 -70 {}
N -540 -70 -540 190 {}
N -660 -70 -660 130 {}
N -620 -40 -620 20 {}
N -620 -100 -620 -115 {}
N -620 -115 -680 -115 {}
N -680 -115 -680 20 {}
N -420 -70 -340 -70 {}
N -340 -70 -340 190 {}
N -460 -70 -460 100 {}
N -420 -100 -420 -190 {}
N -420 -40 -420 20 {}
N -220 -70 -140 -70 {}
N -140 -70 -140 190 {}
N -260 -70 -260 130 {}
N -220 -100 -220 -190 {}
N -220 -40 -220 -25 {}
N -220 -25 -280 -25 {}
N -280 -25 -280 -190 {}
N 260 -340 340 -340 {}
N 340 -340 340 -600 {}
N 220 -340 220 -540 {}
N 260 -370 260 -460 {}
N 260 -310 260 -295 {}
N 260 -295 200 -295 {}
N 200 -295 200 -460 {}
N 460 -340 540 -340 {}
N 540 -340 540 -600 {}
N 420 -340 420 -510 {}
N 460 -370 460 -460 {}
N 460 -310 460 -190 {}
N 660 -340 740 -340 {}
N 740 -340 740 -600 {}
N 620 -340 620 -540 {}
N 660 -310 660 -190 {}
N 660 -370 660 -385 {}
N 660 -385 600 -385 {}
N 600 -385 600 -190 {}
N 260 -70 340 -70 {}
N 340 -70 340 190 {}
N 220 -70 220 130 {}
N 260 -40 260 50 {}
N 260 -100 260 -115 {}
N 260 -115 200 -115 {}
N 200 -115 200 50 {}
N 460 -70 540 -70 {}
N 540 -70 540 190 {}
N 420 -70 420 100 {}
N 460 -100 460 -190 {}
N 460 -40 460 50 {}
N 660 -70 740 -70 {}
N 740 -70 740 190 {}
N 620 -70 620 130 {}
N 660 -100 660 -190 {}
N 660 -40 660 -25 {}
N 660 -25 600 -25 {}
N 600 -25 600 -190 {}
N 900 -340 980 -340 {}
N 980 -340 980 -600 {}
N 860 -340 860 -540 {}
N 900 -370 900 -430 {}
N 900 -310 900 -295 {}
N 900 -295 840 -295 {}
N 840 -295 840 -430 {}
N 1100 -340 1180 -340 {}
N 1180 -340 1180 -600 {}
N 1060 -340 1060 -510 {}
N 1100 -370 1100 -430 {}
N 1100 -310 1100 -220 {}
N 1300 -340 1380 -340 {}
N 1380 -340 1380 -600 {}
N 1260 -340 1260 -540 {}
N 1300 -310 1300 -220 {}
N 1300 -370 1300 -385 {}
N 1300 -385 1240 -385 {}
N 1240 -385 1240 -220 {}
N 900 -70 980 -70 {}
N 980 -70 980 190 {}
N 860 -70 860 130 {}
N 900 -40 900 20 {}
N 900 -100 900 -115 {}
N 900 -115 840 -115 {}
N 840 -115 840 20 {}
N 1100 -70 1180 -70 {}
N 1180 -70 1180 190 {}
N 1060 -70 1060 100 {}
N 1100 -100 1100 -220 {}
N 1100 -40 1100 20 {}
N 1300 -70 1380 -70 {}
N 1380 -70 1380 190 {}
N 1260 -70 1260 130 {}
N 1300 -100 1300 -220 {}
N 1300 -40 1300 -25 {}
N 1300 -25 1240 -25 {}
N 1240 -25 1240 -220 {}
C {ipin.sym} -1600 -460 0 0 {name=p1 lab=ina}
C {ipin.sym} -1600 -430 0 0 {name=p2 lab=inb}
C {opin.sym} 1600 -220 0 0 {name=p3 lab=outa}
C {opin.sym} 1600 -190 0 0 {name=p4 lab=outb}
C {ipin.sym} -1600 -540 0 0 {name=p5 lab=ch}
C {ipin.sym} -1600 -510 0 0 {name=p6 lab=ch_n}
C {ipin.sym} 1600 -540 0 1 {name=p7 lab=chb}
C {ipin.sym} 1600 -510 0 1 {name=p8 lab=chb_n}
C {iopin.sym} -1600 -600 0 1 {name=p9 lab=vdda}
C {iopin.sym} -1600 190 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -70 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {NMOS is nearly off at the
slow corner, where the
PMOS carries the input} -1050 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -340 0 0 {name=MP1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {small, since its gate
current flows into the
75 kOhm source} -1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 -70 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy,
input side} -1250 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -70 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy,
output side} -850 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -340 0 0 {name=MP2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy,
input side} -1250 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -340 0 0 {name=MP3
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy,
output side} -850 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -70 0 0 {name=MN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches MN1} -410 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -340 0 0 {name=MP4
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {matches MP1} -410 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -70 0 0 {name=MN5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy} -610 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -70 0 0 {name=MN6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy} -210 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -340 0 0 {name=MP5
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy} -610 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -340 0 0 {name=MP6
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy} -210 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -70 0 0 {name=MN7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches MN1} 470 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -340 0 0 {name=MP7
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {matches MP1} 470 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -70 0 0 {name=MN8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy} 270 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -70 0 0 {name=MN9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy} 670 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -340 0 0 {name=MP8
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy} 270 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=MP9
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy} 670 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -70 0 0 {name=MN10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches MN1} 1110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -340 0 0 {name=MP10
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {matches MP1} 1110 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -70 0 0 {name=MN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy} 910 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -70 0 0 {name=MN12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half-size dummy} 1310 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -340 0 0 {name=MP11
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy} 910 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -340 0 0 {name=MP12
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half-size dummy} 1310 -300 0 0 0.2 0.2 {}
