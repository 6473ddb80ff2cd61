v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: drawn by tools/cir2sch.py from cells/src/ota.cir; edit that file} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -200 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 90 0 0 {name=p3 lab=inn}
C {opin.sym} -200 120 0 0 {name=p4 lab=outp}
C {opin.sym} -200 150 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 180 0 0 {name=p6 lab=vocm}
C {ipin.sym} -200 210 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNREF
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_MNREF_D sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l_MNREF_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l_MNREF_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l_MNREF_B sig_type=std_logic lab=vss}
T {sinks the 100 nA reference; L of 4u halves the power-down leakage of its mirrors} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MNBP
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l_MNBP_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 0 0 0 {name=l_MNBP_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 30 0 1 {name=l_MNBP_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l_MNBP_B sig_type=std_logic lab=vss}
T {quarter of the reference, 25 nA} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPBP
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l_MPBP_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 0 0 0 {name=l_MPBP_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 -30 0 1 {name=l_MPBP_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 0 0 1 {name=l_MPBP_B sig_type=std_logic lab=vdda}
T {tail mirror diode at 25 nA} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MPBN
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l_MPBN_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1440 0 0 0 {name=l_MPBN_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 -30 0 1 {name=l_MPBN_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 0 0 1 {name=l_MPBN_B sig_type=std_logic lab=vdda}
T {25 nA into the cascode bias diode} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MNBN
l=20u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MNBN_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1860 0 0 0 {name=l_MNBN_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1900 30 0 1 {name=l_MNBN_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l_MNBN_B sig_type=std_logic lab=vss}
T {long diode lifts vcn about 0.15 V above a VGS} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MNBC
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l_MNBC_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2280 0 0 0 {name=l_MNBC_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 2320 30 0 1 {name=l_MNBC_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l_MNBC_B sig_type=std_logic lab=vss}
T {25 nA out of the PMOS cascode bias diode} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPBC
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l_MPBC_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 180 260 0 0 {name=l_MPBC_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 230 0 1 {name=l_MPBC_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 260 0 1 {name=l_MPBC_B sig_type=std_logic lab=vdda}
T {long diode sets vcp about 0.15 V below a VSG} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MPTAIL
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l_MPTAIL_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 260 0 0 {name=l_MPTAIL_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 230 0 1 {name=l_MPTAIL_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 260 0 1 {name=l_MPTAIL_B sig_type=std_logic lab=vdda}
T {100 nA tail, four times the mirror diode} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPINP
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l_MPINP_D sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1020 260 0 0 {name=l_MPINP_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 230 0 1 {name=l_MPINP_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 260 0 1 {name=l_MPINP_B sig_type=std_logic lab=tail}
T {deep weak inversion, well on the common source for headroom} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MPINN
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l_MPINN_D sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1440 260 0 0 {name=l_MPINN_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPINN_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 260 0 1 {name=l_MPINN_B sig_type=std_logic lab=tail}
T {matches MPINP} 1400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MPSP
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l_MPSP_D sig_type=std_logic lab=srcp}
C {lab_pin.sym} 1860 260 0 0 {name=l_MPSP_G sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1900 230 0 1 {name=l_MPSP_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 260 0 1 {name=l_MPSP_B sig_type=std_logic lab=vdda}
T {50 nA, four times the CMFB diode} 1820 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=MPSN
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l_MPSN_D sig_type=std_logic lab=srcn}
C {lab_pin.sym} 2280 260 0 0 {name=l_MPSN_G sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2320 230 0 1 {name=l_MPSN_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2320 260 0 1 {name=l_MPSN_B sig_type=std_logic lab=vdda}
T {matches MPSP} 2240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MPCP
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l_MPCP_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 520 0 0 {name=l_MPCP_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 490 0 1 {name=l_MPCP_S sig_type=std_logic lab=srcp}
C {lab_pin.sym} 220 520 0 1 {name=l_MPCP_B sig_type=std_logic lab=vdda}
T {PMOS cascode for output resistance} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MPCN
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l_MPCN_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 520 0 0 {name=l_MPCN_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 640 490 0 1 {name=l_MPCN_S sig_type=std_logic lab=srcn}
C {lab_pin.sym} 640 520 0 1 {name=l_MPCN_B sig_type=std_logic lab=vdda}
T {matches MPCP} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MNCP
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l_MNCP_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 520 0 0 {name=l_MNCP_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1060 550 0 1 {name=l_MNCP_S sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1060 520 0 1 {name=l_MNCP_B sig_type=std_logic lab=vss}
T {NMOS cascode, sets the folding pole} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MNCN
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MNCN_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 520 0 0 {name=l_MNCN_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1480 550 0 1 {name=l_MNCN_S sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1480 520 0 1 {name=l_MNCN_B sig_type=std_logic lab=vss}
T {matches MNCP} 1400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MNFP
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l_MNFP_D sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1860 520 0 0 {name=l_MNFP_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1900 550 0 1 {name=l_MNFP_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 520 0 1 {name=l_MNFP_B sig_type=std_logic lab=vss}
T {100 nA, same size as the reference diode} 1820 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=MNFN
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l_MNFN_D sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2280 520 0 0 {name=l_MNFN_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 2320 550 0 1 {name=l_MNFN_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 520 0 1 {name=l_MNFN_B sig_type=std_logic lab=vss}
T {matches MNFP} 2240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MNTP
l=4u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l_MNTP_D sig_type=std_logic lab=cmtp}
C {lab_pin.sym} 180 780 0 0 {name=l_MNTP_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 810 0 1 {name=l_MNTP_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l_MNTP_B sig_type=std_logic lab=vss}
T {12.5 nA tail of the outp sense pair} 140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MNTN
l=4u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MNTN_D sig_type=std_logic lab=cmtn}
C {lab_pin.sym} 600 780 0 0 {name=l_MNTN_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 810 0 1 {name=l_MNTN_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l_MNTN_B sig_type=std_logic lab=vss}
T {12.5 nA tail of the outn sense pair} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MNSP
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l_MNSP_D sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 780 0 0 {name=l_MNSP_G sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 810 0 1 {name=l_MNSP_S sig_type=std_logic lab=cmtp}
C {lab_pin.sym} 1060 780 0 1 {name=l_MNSP_B sig_type=std_logic lab=vss}
T {senses outp, small gate load on the output} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MNRP
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MNRP_D sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1440 780 0 0 {name=l_MNRP_G sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 810 0 1 {name=l_MNRP_S sig_type=std_logic lab=cmtp}
C {lab_pin.sym} 1480 780 0 1 {name=l_MNRP_B sig_type=std_logic lab=vss}
T {reference half of the outp pair} 1400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 780 0 0 {name=MNSN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l_MNSN_D sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 780 0 0 {name=l_MNSN_G sig_type=std_logic lab=outn}
C {lab_pin.sym} 1900 810 0 1 {name=l_MNSN_S sig_type=std_logic lab=cmtn}
C {lab_pin.sym} 1900 780 0 1 {name=l_MNSN_B sig_type=std_logic lab=vss}
T {senses outn} 1820 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=MNRN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l_MNRN_D sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2280 780 0 0 {name=l_MNRN_G sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2320 810 0 1 {name=l_MNRN_S sig_type=std_logic lab=cmtn}
C {lab_pin.sym} 2320 780 0 1 {name=l_MNRN_B sig_type=std_logic lab=vss}
T {reference half of the outn pair} 2240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MPCM
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l_MPCM_D sig_type=std_logic lab=cmp}
C {lab_pin.sym} 180 1040 0 0 {name=l_MPCM_G sig_type=std_logic lab=cmp}
C {lab_pin.sym} 220 1010 0 1 {name=l_MPCM_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 1040 0 1 {name=l_MPCM_B sig_type=std_logic lab=vdda}
T {12.5 nA at balance} 140 1085 0 0 0.2 0.2 {}
