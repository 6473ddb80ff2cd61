honpile clock generator with one supply missing
* ------------------------------------------------------------------------------
* supply.sp  --  clkgen with vddd missing, and with vdda missing
* ------------------------------------------------------------------------------

.include $ROOT/benches/window.inc

* short steps after every clk edge and while the supply ramps, as in the long
* benches; without them the slow corner stops 5 us into the ramp
xwindow step_window first=20u
xchop chop_window first=20u

* first copy: vddd missing
Vdda1 vdda1 0 PWL(0 0 20u {vdd})
Vddd1 vddd1 0 0
Vclk1 clk1 0 PULSE(0 {vddd} 20u 10n 10n 78.115u 156.25u)
Ven1  en1 0 PWL(0 0 50u 0 50.01u {vddd})
Vchop1 chop1 0 PULSE(0 {vddd} 20u 10n 10n 156.24u 312.5u)
Vrun1 run1 0 PWL(0 0 100u 0 100.01u {vddd})
Vrst1 rsti1 0 0
X1 vdda1 vddd1 0 clk1 en1 chop1 run1 rsti1 vdda1 en_a1 en_a_n1 bias_ok_d1
+    ch1 ch_n1 chb1 chb_n1 phi1_1 phi1_n1 phi2_1 phi2_n1 phi1e_1 phi1e_n1 phi2e_1 phi2e_n1
+    rst1 rst_n1 hold1 hold_n1 clkgen

* second copy: vdda missing
Vdda2 vdda2 0 0
Vddd2 vddd2 0 PWL(0 0 20u {vddd})
Vclk2 clk2 0 PULSE(0 {vddd} 20u 10n 10n 78.115u 156.25u)
Ven2  en2 0 PWL(0 0 50u 0 50.01u {vddd})
X2 vdda2 vddd2 0 clk2 en2 clk2 en2 0 0 en_a2 en_a_n2 bias_ok_d2
+    ch2 ch_n2 chb2 chb_n2 phi1_2 phi1_n2 phi2_2 phi2_n2 phi1e_2 phi1e_n2 phi2e_2 phi2e_n2
+    rst2 rst_n2 hold2 hold_n2 clkgen

* switch gate loads
Cph1   phi1_1  0 100f
Cph2   phi2_1  0 100f
Cph1e  phi1e_1 0 100f
Cph2e  phi2e_1 0 100f
Cch    ch1     0 100f
Cchb   chb1    0 100f
Crst   rst1    0 100f
Chold  hold1   0 100f
Cena   en_a1   0 20f
Cbok   bias_ok_d2 0 20f

.include $ROOT/benches/solver.inc

.control
set num_threads=1
save v(vdda1) v(phi1_1) v(phi2_1) v(phi1e_1) v(phi2e_1) v(ch1) v(chb1) v(en_a1)
+ v(rst1) v(hold1) v(bias_ok_d2) i(vdda1) i(vddd2)
tran 20n 1.5m 0 2u uic

* worst output levels
meas tran m1 max v(phi1_1) from=100u to=1.5m > /dev/null
meas tran m2 max v(phi2_1) from=100u to=1.5m > /dev/null
meas tran m3 max v(phi1e_1) from=100u to=1.5m > /dev/null
meas tran m4 max v(phi2e_1) from=100u to=1.5m > /dev/null
meas tran m5 max v(ch1) from=100u to=1.5m > /dev/null
meas tran m6 max v(chb1) from=100u to=1.5m > /dev/null
meas tran m7 max v(en_a1) from=100u to=1.5m > /dev/null
meas tran h1 min v(rst1) from=100u to=1.5m > /dev/null
meas tran h2 min v(hold1) from=100u to=1.5m > /dev/null
let worst_high = m1
foreach m m2 m3 m4 m5 m6 m7
  if $m > worst_high
    let worst_high = $m
  end
end
let worst_held = h1
if h2 < worst_held
  let worst_held = h2
end
meas tran bok_high max v(bias_ok_d2) from=100u to=1.5m > /dev/null
meas tran ia avg i(vdda1) from=0.5m to=1.5m > /dev/null
meas tran id avg i(vddd2) from=0.5m to=1.5m > /dev/null

let high_mv = 1e3 * worst_high
let held_v = worst_held
let bok_mv = 1e3 * bok_high
let ia_na = -1e9 * ia
let id_na = -1e9 * id
echo "no_vddd_active_mv = $&high_mv"
echo "no_vddd_held_v = $&held_v"
echo "no_vddd_vdda_na = $&ia_na"
echo "no_vdda_bias_ok_mv = $&bok_mv"
echo "no_vdda_vddd_na = $&id_na"
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
