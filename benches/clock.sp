honpile clock generator and sequencer testbench
* ------------------------------------------------------------------------------
* clock.sp  --  clkgen and synthesised sequencer through wake-up
* ------------------------------------------------------------------------------

.include $ROOT/benches/sequencer_xspice.inc

* supplies ramp from zero
Vdda vdda 0 PWL(0 0 2u {vdd})
Vddd vddd 0 PWL(0 0 2u {vddd})

* clk, en and bias_ok
Vclk clk 0 PULSE(0 {vddd} 20u 10n 10n 78.115u 156.25u)
Ven  en 0 PWL(0 0 5u 0 5.01u {vddd})
Vbok bias_ok 0 PWL(0 0 500u 0 500.01u {vdd})

Xseq vddd 0 clk en bias_ok_d chop run rst_int ready sequencer
Xclk vdda vddd 0 clk en chop run rst_int bias_ok en_a en_a_n bias_ok_d
+    ch ch_n chb chb_n phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n
+    rst rst_n hold hold_n clkgen

* switch gate loads
Cph1   phi1    0 100f
Cph1n  phi1_n  0 100f
Cph2   phi2    0 100f
Cph2n  phi2_n  0 100f
Cph1e  phi1e   0 100f
Cph1en phi1e_n 0 100f
Cph2e  phi2e   0 100f
Cph2en phi2e_n 0 100f
Cch    ch      0 100f
Cchn   ch_n    0 100f
Cchb   chb     0 100f
Cchbn  chb_n   0 100f
Crst   rst     0 100f
Crstn  rst_n   0 100f
Chold  hold    0 100f
Choldn hold_n  0 100f
Cena   en_a    0 20f
Cenan  en_a_n  0 20f
Cready ready   0 10f

.include $ROOT/benches/solver.inc

.control
set num_threads=1
save v(vdda) v(vddd) v(phi1) v(phi2) v(phi1e) v(phi2e) v(ch) v(chb) v(rst) v(run) v(ready) i(vdda) i(vddd)
tran 20n 3.75m 0 2u uic

let amid = mean(v(vdda)) / 2
let dmid = mean(v(vddd)) / 2

* phase timing
meas tran p2fall  when v(phi2)=$&amid  fall=1 from=2m > /dev/null
meas tran p1rise  when v(phi1)=$&amid  rise=1 from=2m > /dev/null
meas tran p1fall  when v(phi1)=$&amid  fall=1 from=2m > /dev/null
meas tran p2rise  when v(phi2)=$&amid  rise=1 from=2m > /dev/null
meas tran p1efall when v(phi1e)=$&amid fall=1 from=2m > /dev/null
meas tran p2efall when v(phi2e)=$&amid fall=1 from=2m > /dev/null
meas tran p1erise when v(phi1e)=$&amid rise=1 from=2m > /dev/null
meas tran p2erise when v(phi2e)=$&amid rise=1 from=2m > /dev/null

* one chopper edge each way
meas tran chfall  when v(ch)=$&amid  fall=1 from=2m > /dev/null
meas tran chbrise when v(chb)=$&amid rise=1 from=2m > /dev/null
meas tran chbfall when v(chb)=$&amid fall=1 from=2m > /dev/null
meas tran chrise  when v(ch)=$&amid  rise=1 from=2m > /dev/null

* chopper edge against the phases
let t0 = chfall - 1u
meas tran p2eb0 when v(phi2e)=$&amid fall=1 from=$&t0 > /dev/null
meas tran p1a0  when v(phi1)=$&amid  rise=1 from=$&chfall > /dev/null
let t1 = chbfall - 1u
meas tran p2eb1 when v(phi2e)=$&amid fall=1 from=$&t1 > /dev/null
meas tran p1a1  when v(phi1)=$&amid  rise=1 from=$&chbfall > /dev/null

* wake-up
meas tran trelease when v(rst)=$&amid fall=1 > /dev/null

* phi2 runt at the rise of run
meas tran runrise  when v(run)=$&dmid rise=1 > /dev/null
meas tran p1first  when v(phi1)=$&amid fall=1 from=$&runrise > /dev/null
meas tran p2runt   max v(phi2) from=$&runrise to=$&p1first > /dev/null

* clkgen supply current
let itotal = -i(vdda) - i(vddd)
meas tran iavg avg itotal from=1.25m to=2.5m > /dev/null

* smallest of both orders
let nonoverlap = 1e9 * (p1rise - p2fall)
let gap = 1e9 * (p2rise - p1fall)
if gap < nonoverlap
  let nonoverlap = gap
end
let early = 1e9 * (p1fall - p1efall)
let lead = 1e9 * (p2fall - p2efall)
if lead < early
  let early = lead
end
let late = 1e9 * (p1erise - p1rise)
let trail = 1e9 * (p2erise - p2rise)
if trail < late
  let late = trail
end
let break = 1e9 * (chbrise - chfall)
let other = 1e9 * (chrise - chbfall)
if other < break
  let break = other
end
let after = 1e9 * (chfall - p2eb0)
let other = 1e9 * (chbfall - p2eb1)
if other < after
  let after = other
end
let lead = 1e9 * (p1a0 - chbrise)
let other = 1e9 * (p1a1 - chrise)
if other < lead
  let lead = other
end
let runt = 1e3 * p2runt
let release = 1e3 * (trelease - 5u)
let supply = 1e6 * iavg
echo "nonoverlap_ns = $&nonoverlap"
echo "early_ns = $&early"
echo "late_ns = $&late"
echo "break_ns = $&break"
echo "chop_after_phi2e_ns = $&after"
echo "chop_before_phi1_ns = $&lead"
echo "phi2_at_run_mv = $&runt"
echo "release_ms = $&release"
echo "supply_ua = $&supply"
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
