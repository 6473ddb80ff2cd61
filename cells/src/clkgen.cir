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
MD5 vddd_ok dlost vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MD6 vddd_ok dlost vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* clk shifter
MK1 clk_b clk vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
MK2 clk_b clk vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
MK3 clk_xn clk clk_xs vss sg13_lv_nmos w=0.6u l=0.13u $ two in series still beat the latch PMOS at vddd 1.08 V, vdda 1.32 V
MK3S clk_xs vddd_ok vss vss sg13_lv_nmos w=0.6u l=0.13u $ no input moves the latch while vddd is missing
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
ME3 en_xn en en_xs vss sg13_lv_nmos w=0.6u l=0.13u $ two in series still beat the latch PMOS at vddd 1.08 V, vdda 1.32 V
ME3S en_xs vddd_ok vss vss sg13_lv_nmos w=0.6u l=0.13u $ no input moves the latch while vddd is missing
ME4 en_xp en_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
ME5 en_xp dlost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vddd
ME6 en_xn en_xp vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
ME7 en_xp en_xn vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
ME8 en_s en_xn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
ME9 en_s en_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* chop shifter
MC1 chop_b chop vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
MC2 chop_b chop vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
MC3 chop_xn chop chop_xs vss sg13_lv_nmos w=0.6u l=0.13u $ two in series still beat the latch PMOS at vddd 1.08 V, vdda 1.32 V
MC3S chop_xs vddd_ok vss vss sg13_lv_nmos w=0.6u l=0.13u $ no input moves the latch while vddd is missing
MC4 chop_xp chop_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the latch PMOS at vddd 1.08 V, vdda 1.32 V
MC5 chop_xp dlost vss vss sg13_lv_nmos w=0.15u l=0.13u $ forces the low state without vddd
MC6 chop_xn chop_xp vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MC7 chop_xp chop_xn vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak latch load
MC8 chop_a chop_xn vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size
MC9 chop_a chop_xn vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size

* run shifter
MR1 run_b run vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ input inverter on vddd
MR2 run_b run vss vss sg13_lv_nmos w=0.15u l=0.13u $ input inverter on vddd
MR3 run_xn run run_xs vss sg13_lv_nmos w=0.6u l=0.13u $ two in series still beat the latch PMOS at vddd 1.08 V, vdda 1.32 V
MR3S run_xs vddd_ok vss vss sg13_lv_nmos w=0.6u l=0.13u $ no input moves the latch while vddd is missing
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
MI3 rsti_xn rst_int rsti_xs vss sg13_lv_nmos w=0.6u l=0.13u $ two in series still beat the latch PMOS at vddd 1.08 V, vdda 1.32 V
MI3S rsti_xs vddd_ok vss vss sg13_lv_nmos w=0.6u l=0.13u $ no input moves the latch while vddd is missing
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

* phi1 request, held off until phi2 has been low for the interlock delay
MA1 g1_n clk_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MA2 g1_n run_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MA3 g1_n ok1 vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MA4 g1_n clk_a g1s1 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MA5 g1s1 run_a g1s2 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MA6 g1s2 ok1 vss vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MA7 g1 g1_n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MA8 g1 g1_n vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage

* phi1 inner delay
MA9 t1a g1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MA10 t1a g1 vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CA1 t1a vss cap_cmim w=14u l=14u $ 300 fF, inner phase about 8 ns inside the outer at the fast corner
MA11 t1 t1a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MA12 t1 t1a vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge

* phi1, rises with g1 and falls with t1
MA13 o1s g1 vdda vdda sg13_lv_pmos w=0.6u l=0.2u $ two in series
MA14 o1_n t1 o1s vdda sg13_lv_pmos w=0.6u l=0.2u $ two in series
MA15 o1_n g1 vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage
MA16 o1_n t1 vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage
MA17 phi1 o1_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA18 phi1 o1_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MA19 phi1_n phi1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA20 phi1_n phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns

* phi1e, rises with t1 and falls with g1
MA21 e1_n g1 vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MA22 e1_n t1 vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MA23 e1_n g1 e1s vss sg13_lv_nmos w=0.3u l=0.2u $ two in series
MA24 e1s t1 vss vss sg13_lv_nmos w=0.3u l=0.2u $ two in series
MA25 phi1e e1_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA26 phi1e e1_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MA27 phi1e_n phi1e vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MA28 phi1e_n phi1e vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns

* interlock delay after phi1
MA29 k1a phi1_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MA30 k1a phi1_n vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CA2 k1a vss cap_cmim w=21u l=21u $ 660 fF, half the non-overlap
MA31 k1b k1a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MA32 k1b k1a vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge
MA33 k1c k1b vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MA34 k1c k1b vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CA3 k1c vss cap_cmim w=21u l=21u $ 660 fF, half the non-overlap
MA35 ok2 k1c vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MA36 ok2 k1c vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge

* run for the phi2 request, late by about 8 ns, so that the first phi1 after
* run rises wins against clk_an still falling in its shifter
MB37 run_da run_a vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MB38 run_da run_a vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CB4 run_da vss cap_cmim w=14u l=14u $ 300 fF, about 8 ns at the fast corner
MB39 run_d run_da vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MB40 run_d run_da vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge

* phi2 request, held off until phi1 has been low for the interlock delay
MB1 g2_n clk_an vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MB2 g2_n run_d vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MB3 g2_n ok2 vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MB4 g2_n clk_an g2s1 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MB5 g2s1 run_d g2s2 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MB6 g2s2 ok2 vss vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MB7 g2 g2_n vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MB8 g2 g2_n vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage

* phi2 inner delay
MB9 t2a g2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MB10 t2a g2 vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CB1 t2a vss cap_cmim w=14u l=14u $ 300 fF, inner phase about 8 ns inside the outer at the fast corner
MB11 t2 t2a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MB12 t2 t2a vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge

* phi2, rises with g2 and falls with t2
MB13 o2s g2 vdda vdda sg13_lv_pmos w=0.6u l=0.2u $ two in series
MB14 o2_n t2 o2s vdda sg13_lv_pmos w=0.6u l=0.2u $ two in series
MB15 o2_n g2 vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage
MB16 o2_n t2 vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage
MB17 phi2 o2_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB18 phi2 o2_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MB19 phi2_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB20 phi2_n phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns

* phi2e, rises with t2 and falls with g2
MB21 e2_n g2 vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MB22 e2_n t2 vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MB23 e2_n g2 e2s vss sg13_lv_nmos w=0.3u l=0.2u $ two in series
MB24 e2s t2 vss vss sg13_lv_nmos w=0.3u l=0.2u $ two in series
MB25 phi2e e2_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB26 phi2e e2_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns
MB27 phi2e_n phi2e vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 100 fF in about 2 ns
MB28 phi2e_n phi2e vss vss sg13_lv_nmos w=0.3u l=0.13u $ 100 fF in about 2 ns

* interlock delay after phi2
MB29 k2a phi2_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MB30 k2a phi2_n vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CB2 k2a vss cap_cmim w=21u l=21u $ 660 fF, half the non-overlap
MB31 k2b k2a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MB32 k2b k2a vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge
MB33 k2c k2b vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MB34 k2c k2b vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CB3 k2c vss cap_cmim w=21u l=21u $ 660 fF, half the non-overlap
MB35 ok1 k2c vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MB36 ok1 k2c vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge

* chop latch, open while phi2 is low, so the chopper moves only in the
* non-overlap after phi2 and never while the biquad takes its phi2e sample
MH29 chop_l phi2_n chop_a vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
MH30 chop_l phi2 chop_a vdda sg13_lv_pmos w=0.3u l=0.13u $ pass gate
MH31 chop_lb chop_l vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MH32 chop_lb chop_l vss vss sg13_lv_nmos w=0.15u l=0.2u $ logic size, long for leakage
MH33 chop_lp chop_lb vdda vdda sg13_lv_pmos w=0.15u l=0.2u $ clocked keeper, weak
MH34 chop_l phi2_n chop_lp vdda sg13_lv_pmos w=0.15u l=0.2u $ clocked keeper, weak
MH35 chop_l phi2 chop_ln vss sg13_lv_nmos w=0.15u l=0.2u $ clocked keeper, weak
MH36 chop_ln chop_lb vss vss sg13_lv_nmos w=0.15u l=0.2u $ clocked keeper, weak

* ch, held off until chb has been low for the break delay
MH1 c_n chop_l vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MH2 c_n run_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MH3 c_n okc vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MH4 c_n chop_l chs1 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MH5 chs1 run_a chs2 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MH6 chs2 okc vss vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MH7 ch c_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH8 ch c_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH9 ch_n ch vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH10 ch_n ch vss vss sg13_lv_nmos w=0.3u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH11 kca ch_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MH12 kca ch_n vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CH1 kca vss cap_cmim w=14u l=14u $ 300 fF, break before make about 8 ns at the fast corner
MH13 okcb kca vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MH14 okcb kca vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge

* chb, held off until ch has been low for the break delay
MH15 cb_n chop_lb vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MH16 cb_n run_a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MH17 cb_n okcb vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ logic size, long for leakage
MH18 cb_n chop_lb cbs1 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MH19 cbs1 run_a cbs2 vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MH20 cbs2 okcb vss vss sg13_lv_nmos w=0.45u l=0.2u $ three in series
MH21 chb cb_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH22 chb cb_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH23 chb_n chb vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH24 chb_n chb vss vss sg13_lv_nmos w=0.3u l=0.13u $ 200 fF of chopper gates in about 4 ns
MH25 kcb chb_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
MH26 kcb chb_n vss vss sg13_lv_nmos w=0.15u l=0.5u $ slow edge into the capacitor, short gate against gate leakage
CH2 kcb vss cap_cmim w=14u l=14u $ 300 fF, break before make about 8 ns at the fast corner
MH27 okc kcb vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ restores a sharp edge
MH28 okc kcb vss vss sg13_lv_nmos w=0.15u l=0.2u $ restores a sharp edge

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
