v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp_cmfb: drawn by tools/cir2sch.py from cells/src/preamp_cmfb.cir; edit that file} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p2 lab=mid}
C {ipin.sym} -200 90 0 0 {name=p3 lab=vocm}
C {opin.sym} -200 120 0 0 {name=p4 lab=vcmfb}
C {ipin.sym} -200 150 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_MT_D sig_type=std_logic lab=tc}
C {lab_pin.sym} 180 0 0 0 {name=l_MT_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 1 {name=l_MT_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 0 0 1 {name=l_MT_B sig_type=std_logic lab=vdda}
T {one bias unit, 100 nA} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MA
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l_MA_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 600 0 0 0 {name=l_MA_G sig_type=std_logic lab=mid}
C {lab_pin.sym} 640 -30 0 1 {name=l_MA_S sig_type=std_logic lab=tc}
C {lab_pin.sym} 640 0 0 1 {name=l_MA_B sig_type=std_logic lab=tc}
T {weak inversion, low gm keeps the CM loop slow} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MB
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l_MB_D sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1020 0 0 0 {name=l_MB_G sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1060 -30 0 1 {name=l_MB_S sig_type=std_logic lab=tc}
C {lab_pin.sym} 1060 0 0 1 {name=l_MB_B sig_type=std_logic lab=tc}
T {matches MA} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MD
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l_MD_D sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1440 0 0 0 {name=l_MD_G sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1480 30 0 1 {name=l_MD_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l_MD_B sig_type=std_logic lab=vss}
T {one finger of each steered sink, 50 nA} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MDA
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MDA_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1860 0 0 0 {name=l_MDA_G sig_type=std_logic lab=sa}
C {lab_pin.sym} 1900 30 0 1 {name=l_MDA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l_MDA_B sig_type=std_logic lab=vss}
T {matches MD, equal drain voltages on the pair} 1820 45 0 0 0.2 0.2 {}
