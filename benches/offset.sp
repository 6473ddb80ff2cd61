honpile residual input offset with the chopper running
* ------------------------------------------------------------------------------
* offset.sp  --  residual input offset of the chopped core
* ------------------------------------------------------------------------------

.include $ROOT/spice/core.spice
.include $ROOT/spice/filter.spice
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

.param period = 156.25u
* Each level takes four reads (two chopper periods): reads 6 to 9 at 0 uV and
* 10 to 13 at 200 uV. On the reads of the 2.9 ms deck with its step at 12.5
* periods (all 32 runs of the CI run of 2026-12-27, 11:24 UTC) these reads
* give offsets within 0.003 uV of its six-read means (Offset bench notes,
* section 14).
.param tstep_in = {8.5 * period + 5u}

* supply ramps from zero
vvdda vdda 0 pwl(0 0 20u {vdd})
vvddd vddd 0 pwl(0 0 20u {vddd})
xvocm vocm vocm_source

* thermopile at 0, then 200 uV
vemf emf_p 0 pwl(0 0 {tstep_in} 0 {tstep_in + 10u} 200u)
xtp inp inn vtp emf_p 0 thermopile

* clk, en
vclk clk 0 pulse(0 {vddd} 1u 10n 10n 78.115u {period})
ven en 0 pwl(0 0 30u 0 30.01u {vddd})

* sequencer outputs
vchop chop 0 pulse(0 {vddd} 1.02u 10n 10n {period - 10n} {2 * period})
vrun run 0 pwl(0 0 {3 * period + 1.02u} 0 {3 * period + 1.03u} {vddd})
vrsti rst_int 0 pwl(0 {vddd} 30u {vddd} {4 * period + 1.02u} {vddd} {4 * period + 1.03u} 0)

* phases and bias
xclk vdda vddd 0 clk en chop run rst_int bias_ok en_a en_a_n bias_ok_d
+ ch ch_n chb chb_n phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n
+ rst rst_n hold hold_n clkgen
xbias vdda 0 en_a en_a_n vtp bias_ok ib_ota1 ib_ota2 ib_post vbp vbpc vbnc vbn bias
xload ib_post ib_post 0 0 sg13_lv_nmos w=1u l=1u

* device under test
xcore vdda 0 inp inn dem_p dem_n vocm ch ch_n chb chb_n vbp vbpc vbnc vbn core
xfilter vdda 0 dem_p dem_n flt_p flt_n vocm ib_ota1 ib_ota2
+ phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n filter
cpl flt_p 0 2p
cnl flt_n 0 2p
* chop follows clk by 20 ns here, past chop_window's 4 to 20 ns, so its flip
* falls within the 1 ns breakpoints of step_window and chop_window is left out
xwindow step_window first=1u

.save v(dem_p) v(dem_n)
.include $ROOT/benches/solver.inc
.tran 0.3125u 1.96m 0 2u uic

.control
set num_threads=1
run
let reached = vecmax(time)
set reached = $&reached
linearize v(dem_p) v(dem_n)

* reads 1 us before each falling clk edge
let count = 13
let reads = vector(count)
let diffs = vector(count)
let k = 0
while k < count
  let index = (2 * k + 1) * 250
  let reads[k] = time[index]
  let diffs[k] = v(dem_p)[index] - v(dem_n)[index]
  let k = k + 1
end

* Copy the reads to a plot of their own, since wrdata pads them to the
* length of time. A run that stopped early writes nothing.
if $reached > 1.955e-3
  set dataplot = $curplot
  setplot new
  let reads = {$dataplot}.reads
  let diffs = {$dataplot}.diffs
  wrdata offset.dat reads diffs
end
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
