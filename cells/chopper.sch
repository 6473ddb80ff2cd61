v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper: drawn by tools/cir2sch.py from cells/src/chopper.cir; edit that file} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=ina}
C {ipin.sym} -200 30 0 0 {name=p1 lab=inb}
C {opin.sym} -200 60 0 0 {name=p2 lab=outa}
C {opin.sym} -200 90 0 0 {name=p3 lab=outb}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ch}
C {ipin.sym} -200 150 0 0 {name=p5 lab=ch_n}
C {ipin.sym} -200 180 0 0 {name=p6 lab=chb}
C {ipin.sym} -200 210 0 0 {name=p7 lab=chb_n}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vdda}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_MN1_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 180 0 0 0 {name=l_MN1_G sig_type=std_logic lab=ch}
C {lab_pin.sym} 220 30 0 1 {name=l_MN1_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 220 0 0 1 {name=l_MN1_B sig_type=std_logic lab=vss}
T {NMOS is nearly off at the slow corner, where the PMOS carries the input} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MP1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l_MP1_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 600 0 0 0 {name=l_MP1_G sig_type=std_logic lab=ch_n}
C {lab_pin.sym} 640 -30 0 1 {name=l_MP1_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 640 0 0 1 {name=l_MP1_B sig_type=std_logic lab=vdda}
T {about 3 kOhm at ss, 0 C, 1.08 V, so its noise stays small} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_MN2_D sig_type=std_logic lab=ina}
C {lab_pin.sym} 1020 0 0 0 {name=l_MN2_G sig_type=std_logic lab=ch_n}
C {lab_pin.sym} 1060 30 0 1 {name=l_MN2_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 1060 0 0 1 {name=l_MN2_B sig_type=std_logic lab=vss}
T {half-size dummy, input side} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l_MN3_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 1440 0 0 0 {name=l_MN3_G sig_type=std_logic lab=ch_n}
C {lab_pin.sym} 1480 30 0 1 {name=l_MN3_S sig_type=std_logic lab=outa}
C {lab_pin.sym} 1480 0 0 1 {name=l_MN3_B sig_type=std_logic lab=vss}
T {half-size dummy, output side} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MP2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l_MP2_D sig_type=std_logic lab=ina}
C {lab_pin.sym} 1860 0 0 0 {name=l_MP2_G sig_type=std_logic lab=ch}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MP2_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 1900 0 0 1 {name=l_MP2_B sig_type=std_logic lab=vdda}
T {half-size dummy, input side} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MP3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l_MP3_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 2280 0 0 0 {name=l_MP3_G sig_type=std_logic lab=ch}
C {lab_pin.sym} 2320 -30 0 1 {name=l_MP3_S sig_type=std_logic lab=outa}
C {lab_pin.sym} 2320 0 0 1 {name=l_MP3_B sig_type=std_logic lab=vdda}
T {half-size dummy, output side} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MN4_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 180 260 0 0 {name=l_MN4_G sig_type=std_logic lab=ch}
C {lab_pin.sym} 220 290 0 1 {name=l_MN4_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 220 260 0 1 {name=l_MN4_B sig_type=std_logic lab=vss}
T {matches MN1} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MP4
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l_MP4_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 600 260 0 0 {name=l_MP4_G sig_type=std_logic lab=ch_n}
C {lab_pin.sym} 640 230 0 1 {name=l_MP4_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 640 260 0 1 {name=l_MP4_B sig_type=std_logic lab=vdda}
T {matches MP1} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MN5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l_MN5_D sig_type=std_logic lab=inb}
C {lab_pin.sym} 1020 260 0 0 {name=l_MN5_G sig_type=std_logic lab=ch_n}
C {lab_pin.sym} 1060 290 0 1 {name=l_MN5_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 1060 260 0 1 {name=l_MN5_B sig_type=std_logic lab=vss}
T {half-size dummy} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MN6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MN6_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 1440 260 0 0 {name=l_MN6_G sig_type=std_logic lab=ch_n}
C {lab_pin.sym} 1480 290 0 1 {name=l_MN6_S sig_type=std_logic lab=outb}
C {lab_pin.sym} 1480 260 0 1 {name=l_MN6_B sig_type=std_logic lab=vss}
T {half-size dummy} 1400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MP5
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l_MP5_D sig_type=std_logic lab=inb}
C {lab_pin.sym} 1860 260 0 0 {name=l_MP5_G sig_type=std_logic lab=ch}
C {lab_pin.sym} 1900 230 0 1 {name=l_MP5_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 1900 260 0 1 {name=l_MP5_B sig_type=std_logic lab=vdda}
T {half-size dummy} 1820 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=MP6
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l_MP6_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 2280 260 0 0 {name=l_MP6_G sig_type=std_logic lab=ch}
C {lab_pin.sym} 2320 230 0 1 {name=l_MP6_S sig_type=std_logic lab=outb}
C {lab_pin.sym} 2320 260 0 1 {name=l_MP6_B sig_type=std_logic lab=vdda}
T {half-size dummy} 2240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MN7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l_MN7_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 180 520 0 0 {name=l_MN7_G sig_type=std_logic lab=chb}
C {lab_pin.sym} 220 550 0 1 {name=l_MN7_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 220 520 0 1 {name=l_MN7_B sig_type=std_logic lab=vss}
T {matches MN1} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MP7
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l_MP7_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 600 520 0 0 {name=l_MP7_G sig_type=std_logic lab=chb_n}
C {lab_pin.sym} 640 490 0 1 {name=l_MP7_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 640 520 0 1 {name=l_MP7_B sig_type=std_logic lab=vdda}
T {matches MP1} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MN8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l_MN8_D sig_type=std_logic lab=ina}
C {lab_pin.sym} 1020 520 0 0 {name=l_MN8_G sig_type=std_logic lab=chb_n}
C {lab_pin.sym} 1060 550 0 1 {name=l_MN8_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 1060 520 0 1 {name=l_MN8_B sig_type=std_logic lab=vss}
T {half-size dummy} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MN9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MN9_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 1440 520 0 0 {name=l_MN9_G sig_type=std_logic lab=chb_n}
C {lab_pin.sym} 1480 550 0 1 {name=l_MN9_S sig_type=std_logic lab=outb}
C {lab_pin.sym} 1480 520 0 1 {name=l_MN9_B sig_type=std_logic lab=vss}
T {half-size dummy} 1400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=MP8
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 550 0 1 {name=l_MP8_D sig_type=std_logic lab=ina}
C {lab_pin.sym} 1860 520 0 0 {name=l_MP8_G sig_type=std_logic lab=chb}
C {lab_pin.sym} 1900 490 0 1 {name=l_MP8_S sig_type=std_logic lab=ina}
C {lab_pin.sym} 1900 520 0 1 {name=l_MP8_B sig_type=std_logic lab=vdda}
T {half-size dummy} 1820 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=MP9
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 550 0 1 {name=l_MP9_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 2280 520 0 0 {name=l_MP9_G sig_type=std_logic lab=chb}
C {lab_pin.sym} 2320 490 0 1 {name=l_MP9_S sig_type=std_logic lab=outb}
C {lab_pin.sym} 2320 520 0 1 {name=l_MP9_B sig_type=std_logic lab=vdda}
T {half-size dummy} 2240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MN10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l_MN10_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 180 780 0 0 {name=l_MN10_G sig_type=std_logic lab=chb}
C {lab_pin.sym} 220 810 0 1 {name=l_MN10_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 220 780 0 1 {name=l_MN10_B sig_type=std_logic lab=vss}
T {matches MN1} 140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 780 0 0 {name=MP10
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l_MP10_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 600 780 0 0 {name=l_MP10_G sig_type=std_logic lab=chb_n}
C {lab_pin.sym} 640 750 0 1 {name=l_MP10_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 640 780 0 1 {name=l_MP10_B sig_type=std_logic lab=vdda}
T {matches MP1} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l_MN11_D sig_type=std_logic lab=inb}
C {lab_pin.sym} 1020 780 0 0 {name=l_MN11_G sig_type=std_logic lab=chb_n}
C {lab_pin.sym} 1060 810 0 1 {name=l_MN11_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 1060 780 0 1 {name=l_MN11_B sig_type=std_logic lab=vss}
T {half-size dummy} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MN12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MN12_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 1440 780 0 0 {name=l_MN12_G sig_type=std_logic lab=chb_n}
C {lab_pin.sym} 1480 810 0 1 {name=l_MN12_S sig_type=std_logic lab=outa}
C {lab_pin.sym} 1480 780 0 1 {name=l_MN12_B sig_type=std_logic lab=vss}
T {half-size dummy} 1400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 780 0 0 {name=MP11
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 810 0 1 {name=l_MP11_D sig_type=std_logic lab=inb}
C {lab_pin.sym} 1860 780 0 0 {name=l_MP11_G sig_type=std_logic lab=chb}
C {lab_pin.sym} 1900 750 0 1 {name=l_MP11_S sig_type=std_logic lab=inb}
C {lab_pin.sym} 1900 780 0 1 {name=l_MP11_B sig_type=std_logic lab=vdda}
T {half-size dummy} 1820 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 780 0 0 {name=MP12
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l_MP12_D sig_type=std_logic lab=outa}
C {lab_pin.sym} 2280 780 0 0 {name=l_MP12_G sig_type=std_logic lab=chb}
C {lab_pin.sym} 2320 750 0 1 {name=l_MP12_S sig_type=std_logic lab=outa}
C {lab_pin.sym} 2320 780 0 1 {name=l_MP12_B sig_type=std_logic lab=vdda}
T {half-size dummy} 2240 825 0 0 0.2 0.2 {}
