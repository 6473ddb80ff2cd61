honpile offset of the biquad and post-amplifier
* ------------------------------------------------------------------------------
* offset_post.sp  --  offset after the demodulator, at the macro output
* ------------------------------------------------------------------------------

.include $ROOT/spice/filter.spice
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

.param period = 156.25u
.param stop     = {42 * period + 2u}

* supply ramps from zero
vvdda vdda 0 pwl(0 0 20u {vdd})
vvddd vddd 0 pwl(0 0 20u {vddd})
xvocm vocm vocm_source

* phases from clkgen
vclk clk 0 pulse(0 {vddd} 0 10n 10n 78.115u {period})
ven en 0 pwl(0 0 20u {vddd})
vchop chop 0 0
vrun run 0 pwl(0 0 20u {vddd})
vrsti rst_int 0 pwl(0 {vddd} {4 * period + 20n} {vddd} {4 * period + 30n} 0)
xclk vdda vddd 0 clk en chop run rst_int bias_ok en_a en_a_n bias_ok_d
+ ch ch_n chb chb_n phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n
+ rst rst_n hold hold_n clkgen
xbias vdda 0 en_a en_a_n vtp bias_ok ib_ota1 ib_ota2 ib_post vbp vbpc vbnc vbn bias
xwindow step_window

* two samples at ss, 1.08 V, 0 C stopped on vocm near 110 us, after the
* window's 100 us of short steps: breakpoints 100 ns apart in the first 300 ns
* of every 1.6 us, up to 400 us
vwin5 win5 0 pulse(0 1 100u 100n 100n 100n 1600n 187)
rwin5 win5 0 1meg

* demodulated preamplifier output, at zero. The gain of the biquad and the
* post-amplifier that refers the output to the biquad input comes from a
* table of the corners in benches/offset.py, as a step after these reads
* took as long again to settle (Offset bench notes, section 12).
vstp src_p vocm 0
vstn src_n vocm 0
rsp src_p inp 5.5meg
rsn src_n inn 5.5meg
cip inp 0 1.5p
cin inn 0 1.5p

* device under test
xfilter vdda 0 inp inn flt_p flt_n vocm ib_ota1 ib_ota2
+ phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n filter
xpost vdda 0 flt_p flt_n outp outn vocm ib_post
+ phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n hold hold_n poststage
xadc outp outn adc_load

.include $ROOT/benches/solver.inc

.save v(outp) v(outn) v(inp) v(inn)
.tran 1u {stop} 0 10u uic

.control
set num_threads=1
run
let reached = vecmax(time)
if reached < 6.56e-3
  echo "offset_post: the run stopped early"
  quit 1
end

* A read every clk period, 12 to 37 periods after the integrators' release;
* measure/offset.py fits the output's settled value, since it still rings at
* the biquad's poles there, and takes the mean of the last eight input reads.
let count = 26
let reads = vector(count)
let outs = vector(count)
let ins = vector(count)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let k = 0
while k < count
  let edge = 16 + k
  let tread = edge * 156.25e-6 - 1e-6
  let tin = tread - 78.125e-6
  meas tran oread find vout at=$&tread
  meas tran iread find vin at=$&tin
  let reads[k] = tread
  let outs[k] = oread
  let ins[k] = iread
  let k = k + 1
end

* reads in a plot of their own
set dataplot = $curplot
setplot new
let reads = {$dataplot}.reads
let outs = {$dataplot}.outs
let ins = {$dataplot}.ins
wrdata offset_post.dat reads outs ins

* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
