* ------------------------------------------------------------------------------
* bias.cir  --  weak-inversion PMOS beta multiplier and mirrors
* ------------------------------------------------------------------------------
.subckt bias vdda vss en_a en_a_n vtp bias_ok ib_ota1 ib_ota2 ib_post vbp vbpc vbnc vbn
*.in  en_a en_a_n
*.out vtp bias_ok ib_ota1 ib_ota2 ib_post vbp vbpc vbnc vbn

* beta multiplier
MB1  vbp   vbp   vdda  vdda  sg13_lv_pmos w=20u  l=2u   ng=4  $ bias unit, deep weak inversion at 100 nA
MB2  nref  vbp   sr    sr    sg13_lv_pmos w=160u l=2u   ng=32 $ K = 8 units, well on its source
RB   vdda  sr    rhigh w=0.5u l=216u b=0 body=vss $ 0.7 MOhm, Iref = n UT ln K / RB
MB3  vbp   nref  vss   vss   sg13_lv_nmos w=1u   l=20u  ng=1  $ nmos unit, long for matching
MB4  nref  nref  vss   vss   sg13_lv_nmos w=1u   l=20u  ng=1  $ matches MB3

* power-down
MD1  vbp   en_a  vdda  vdda  sg13_lv_pmos w=1u   l=0.5u ng=1  $ gate pull-up, long for low leakage
MD2  nref  en_a_n vss  vss   sg13_lv_nmos w=1u   l=0.5u ng=1  $ gate pull-down
MD3  vbn   en_a_n vss  vss   sg13_lv_nmos w=1u   l=0.5u ng=1  $ gate pull-down

* start-up
MK1  st    en_a  vdda  vdda  sg13_lv_pmos w=0.3u l=0.5u ng=1  $ precharges st in power-down
CK1  vdda  st    cap_cmim w=5u l=5u $ lifts st on a supply ramp
MK2  st    nref  vss   vss   sg13_lv_nmos w=1u   l=1u   ng=1  $ clears st once the loop conducts
MK3  vbp   st    kick  vss   sg13_lv_nmos w=0.3u l=0.5u ng=1  $ kick current from vbp into nref
MK4  kick  en_a  nref  vss   sg13_lv_nmos w=0.3u l=0.5u ng=1  $ opens the kick path in power-down

* reference outputs
MO1  ib_ota1 vbp vdda  vdda  sg13_lv_pmos w=20u  l=2u   ng=4  $ one unit, 100 nA
MO2  ib_ota2 vbp vdda  vdda  sg13_lv_pmos w=20u  l=2u   ng=4  $ one unit, 100 nA
MO3  ib_post vbp vdda  vdda  sg13_lv_pmos w=20u  l=2u   ng=4  $ one unit, 100 nA

* input common mode and pmos cascode gate
RC1  vdda  srep  rhigh w=0.5u l=216u b=4 body=vss $ 5 segments, tail VSD near 0.17 V
MC1  vtp   vtp   srep  srep  sg13_lv_pmos w=20u  l=2u   ng=4  $ input pair density, 50 nA in one unit
RC2  vtp   vbpc  rhigh w=0.5u l=216u b=4 body=vss $ 5 segments, input VSD near 0.17 V
MC2  vbpc  nref  vss   vss   sg13_lv_nmos w=0.5u l=20u  ng=1  $ half unit, 50 nA

* nmos cascode gate
MN1  vbnc  vbp   vdda  vdda  sg13_lv_pmos w=20u  l=2u   ng=4  $ one unit, 100 nA
RN1  vbnc  vbn   rhigh w=0.5u l=216u b=1 body=vss $ 2 segments, sink VDS margin
MN2  vbn   vbn   vss   vss   sg13_lv_nmos w=1u   l=40u  ng=1  $ one sink finger at its own current; narrow or longer copies mirror badly

* bias_ok
MQ1  okx   vbp   vdda  vdda  sg13_lv_pmos w=10u  l=2u   ng=2  $ half unit, Iref/2
MQ2  okx   nref  sq    vss   sg13_lv_nmos w=4u   l=20u  ng=4  $ degenerated sink, nearly fixed current
RQ1  sq    vss   rhigh w=0.5u l=216u b=3 body=vss $ 4 segments, trips near Iref = 45 nA
MQ3  okx   en_a_n vss  vss   sg13_lv_nmos w=0.3u l=0.5u ng=1  $ low in power-down
MQ4  okb   okx   vdda  vdda  sg13_lv_pmos w=0.3u l=1u   ng=1  $ slow input, small shoot-through
MQ5  okb   okx   vss   vss   sg13_lv_nmos w=0.3u l=1u   ng=1  $ same length as MQ4
MQ6  bias_ok okb vdda  vdda  sg13_lv_pmos w=0.6u l=0.13u ng=1 $ output buffer, drives one shifter gate
MQ7  bias_ok okb vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half of MQ6 for a balanced inverter
.ends
