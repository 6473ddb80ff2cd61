* ------------------------------------------------------------------------------
* clkgen.cir  --  level shifters and non-overlapping switch phases
* ------------------------------------------------------------------------------
.subckt clkgen vdda vddd vss clk en chop run rst_int bias_ok en_a en_a_n bias_ok_d ch ch_n chb chb_n phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n hold hold_n
*.in  clk en chop run rst_int bias_ok
*.out en_a en_a_n bias_ok_d ch ch_n chb chb_n phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n hold hold_n

* supply-loss detectors
MD1 dlost vddd vdda vdda sg13_lv_pmos w=0.15u l=20u $ long, so it leaks little with vddd 0.24 V below vdda
MD2 dlost vddd vss vss sg13_lv_nmos w=0.3u l=0.5u $ holds dlost low once vddd is up
MD3 alost vdda vddd vddd sg13_lv_pmos w=0.15u l=20u $ long, so it leaks little with vdda 0.24 V below vddd
MD4 alost vdda vss vss sg13_lv_nmos w=0.3u l=0.5u $ holds alost low once vdda is up

* clk shifter
MK1 clk_b clk vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
MK2 clk_b clk vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
MK3 clk_xn clk vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MK4 clk_xp clk_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MK5 clk_xp dlost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vddd
MK6 clk_xn clk_xp vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MK7 clk_xp clk_xn vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MK8 clk_a clk_xn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MK9 clk_a clk_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage
MK10 clk_an clk_xp vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MK11 clk_an clk_xp vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* en shifter
ME1 en_b en vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
ME2 en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
ME3 en_xn en vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
ME4 en_xp en_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
ME5 en_xp dlost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vddd
ME6 en_xn en_xp vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
ME7 en_xp en_xn vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
ME8 en_s en_xn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
ME9 en_s en_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* chop shifter
MC1 chop_b chop vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
MC2 chop_b chop vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
MC3 chop_xn chop vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MC4 chop_xp chop_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MC5 chop_xp dlost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vddd
MC6 chop_xn chop_xp vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MC7 chop_xp chop_xn vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MC8 chop_a chop_xn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MC9 chop_a chop_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size
MC10 chop_an chop_xp vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MC11 chop_an chop_xp vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* run shifter
MR1 run_b run vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
MR2 run_b run vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
MR3 run_xn run vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MR4 run_xp run_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MR5 run_xp dlost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vddd
MR6 run_xn run_xp vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MR7 run_xp run_xn vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MR8 run_a run_xn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MR9 run_a run_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size
MR10 run_an run_xp vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MR11 run_an run_xp vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* rst_int shifter
MI1 rsti_b rst_int vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
MI2 rsti_b rst_int vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
MI3 rsti_xn rst_int vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MI4 rsti_xp rsti_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MI5 rsti_xp dlost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vddd
MI6 rsti_xn rsti_xp vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MI7 rsti_xp rsti_xn vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MI8 rsti_a rsti_xn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MI9 rsti_a rsti_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* bias_ok shifter
MO1 bok_b bias_ok vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vdda
MO2 bok_b bias_ok vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vdda
MO3 bok_xn bias_ok vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vdda 1.08 V, vddd 1.32 V
MO4 bok_xp bok_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vdda 1.08 V, vddd 1.32 V
MO5 bok_xp alost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vdda
MO6 bok_xn bok_xp vddd vddd sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MO7 bok_xp bok_xn vddd vddd sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MO8 bias_ok_d bok_xn vddd vddd sg13_lv_pmos w=0.3u l=0.2u $ logic size
MO9 bias_ok_d bok_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* phi1 request, gated by the delayed phi2
MA1 p1c_n clk_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MA2 p1c_n run_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MA3 p1c_n d2n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MA4 p1c_n clk_a p1s1 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MA5 p1s1 run_a p1s2 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MA6 p1s2 d2n vss vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MA7 p1c p1c_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ drives the early RC and the phi1e driver
MA8 p1c p1c_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the early RC and the phi1e driver

* phi1 fall delay
RA1 p1c e1c rhigh w=0.5u l=50u b=3 body=vss $ 0.6 MOhm, early fall about 95 ns with CA1
CA1 e1c vss cap_cmim w=10u l=10u $ 150 fF
MA9 e1n e1c vdda vdda sg13_lv_pmos w=0.3u l=1u $ long, limits crowbar current on the slow edge
MA10 e1n e1c vss vss sg13_lv_nmos w=0.15u l=1u $ long, limits crowbar current on the slow edge
MA11 phi1_l p1c_n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MA12 phi1_l e1n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MA13 phi1_l p1c_n p1s3 vss sg13_lv_nmos w=0.3u l=0.2u $ two in series
MA14 p1s3 e1n vss vss sg13_lv_nmos w=0.3u l=0.2u $ two in series

* phi1 drivers
MA15 phi1_n phi1_l vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA16 phi1_n phi1_l vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MA17 phi1 phi1_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA18 phi1 phi1_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MA19 phi1e_n p1c vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA20 phi1e_n p1c vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MA21 phi1e phi1e_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA22 phi1e phi1e_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns

* phi1 non-overlap delay
RA2 phi1_l c1 rhigh w=0.5u l=50u b=3 body=vss $ 0.6 MOhm, non-overlap about 290 ns with CA2, 186 ns at the fast corner
CA2 c1 vss cap_cmim w=18u l=18u $ 490 fF
MA23 d1n c1 vdda vdda sg13_lv_pmos w=0.3u l=1u $ long, limits crowbar current on the slow edge
MA24 d1n c1 vss vss sg13_lv_nmos w=0.15u l=1u $ long, limits crowbar current on the slow edge

* phi2 request, gated by the delayed phi1
MB10 p2c_n clk_an vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MB11 p2c_n run_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MB12 p2c_n d1n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MB13 p2c_n clk_an p2s1 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MB14 p2s1 run_a p2s2 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MB15 p2s2 d1n vss vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MB16 p2c p2c_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ drives the early RC and the phi2e driver
MB17 p2c p2c_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the early RC and the phi2e driver

* phi2 fall delay
RB1 p2c e2c rhigh w=0.5u l=50u b=3 body=vss $ 0.6 MOhm, early fall about 95 ns with CB1
CB1 e2c vss cap_cmim w=10u l=10u $ 150 fF
MB18 e2n e2c vdda vdda sg13_lv_pmos w=0.3u l=1u $ long, limits crowbar current on the slow edge
MB19 e2n e2c vss vss sg13_lv_nmos w=0.15u l=1u $ long, limits crowbar current on the slow edge
MB20 phi2_l p2c_n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MB21 phi2_l e2n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MB22 phi2_l p2c_n p2s3 vss sg13_lv_nmos w=0.3u l=0.2u $ two in series
MB23 p2s3 e2n vss vss sg13_lv_nmos w=0.3u l=0.2u $ two in series

* phi2 drivers
MB24 phi2_n phi2_l vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB25 phi2_n phi2_l vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MB26 phi2 phi2_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB27 phi2 phi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MB28 phi2e_n p2c vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB29 phi2e_n p2c vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MB30 phi2e phi2e_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB31 phi2e phi2e_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns

* phi2 non-overlap delay
RB2 phi2_l c2 rhigh w=0.5u l=50u b=3 body=vss $ 0.6 MOhm, non-overlap about 290 ns with CB2, 186 ns at the fast corner
CB2 c2 vss cap_cmim w=18u l=18u $ 490 fF
MB32 d2n c2 vdda vdda sg13_lv_pmos w=0.3u l=1u $ long, limits crowbar current on the slow edge
MB33 d2n c2 vss vss sg13_lv_nmos w=0.15u l=1u $ long, limits crowbar current on the slow edge

* ch, gated by the delayed chb
MH1 chc_n chop_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH2 chc_n run_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH3 chc_n dbn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH4 chc_n chop_a chs1 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MH5 chs1 run_a chs2 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MH6 chs2 dbn vss vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MH7 chx chc_n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH8 chx chc_n vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size
MH9 ch_n chx vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MH10 ch_n chx vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MH11 ch ch_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MH12 ch ch_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
RH1 chx cc rhigh w=0.5u l=50u body=vss $ 0.15 MOhm, break before make about 17 ns with CH1
CH1 cc vss cap_cmim w=8u l=8u $ 96 fF
MH13 dan cc vdda vdda sg13_lv_pmos w=0.3u l=1u $ long, limits crowbar current on the slow edge
MH14 dan cc vss vss sg13_lv_nmos w=0.15u l=1u $ long, limits crowbar current on the slow edge

* chb, gated by the delayed ch
MH15 chbc_n chop_an vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH16 chbc_n run_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH17 chbc_n dan vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH18 chbc_n chop_an cbs1 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MH19 cbs1 run_a cbs2 vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MH20 cbs2 dan vss vss sg13_lv_nmos w=0.3u l=0.2u $ three in series
MH21 chbx chbc_n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MH22 chbx chbc_n vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size
MH23 chb_n chbx vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MH24 chb_n chbx vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MH25 chb chb_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MH26 chb chb_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
RH2 chbx cb rhigh w=0.5u l=50u body=vss $ 0.15 MOhm, break before make about 17 ns with CH2
CH2 cb vss cap_cmim w=8u l=8u $ 96 fF
MH27 dbn cb vdda vdda sg13_lv_pmos w=0.3u l=1u $ long, limits crowbar current on the slow edge
MH28 dbn cb vss vss sg13_lv_nmos w=0.15u l=1u $ long, limits crowbar current on the slow edge

* rst and hold
MS1 rst_n rsti_a rss1 vdda sg13_lv_pmos w=0.6u l=0.13u $ two in series, 100 fF in about 4 ns
MS2 rss1 run_an vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ two in series, 100 fF in about 4 ns
MS3 rst_n rsti_a vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MS4 rst_n run_an vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MS5 rst rst_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MS6 rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MS7 hold run_a vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MS8 hold run_a vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MS9 hold_n hold vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MS10 hold_n hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns

* en_a
MS11 en_a_n en_s vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MS12 en_a_n en_s vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MS13 en_a en_a_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MS14 en_a en_a_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
.ends
