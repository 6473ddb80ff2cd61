honpile offset of the biquad and post-amplifier
* ------------------------------------------------------------------------------
* offset_post.sp  --  offset after the demodulator, at the macro output
* ------------------------------------------------------------------------------

.include $ROOT/spice/filter.spice
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

.param period = 156.25u
.param stop = 11.5m

* supplies ramp from zero and the run starts from rest
vvdda vdda 0 pwl(0 0 20u {vdd})
vvddd vddd 0 pwl(0 0 20u {vddd})
xvocm vocm vocm_source

* phases from clkgen; the integrators are released at clk edge 4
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

* demodulated preamplifier output at rest: both sides on vocm through the
* load resistors, with the output capacitance of the core
rsp vocm inp 5.5meg
rsn vocm inn 5.5meg
cip inp 0 1.5p
cin inn 0 1.5p

* device under test, loaded by the ADC
xfilter vdda 0 inp inn flt_p flt_n vocm ib_ota1 ib_ota2
+ phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n filter
xpost vdda 0 flt_p flt_n outp outn vocm ib_post
+ phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n hold hold_n poststage
xadc outp outn adc_load

* settings of the filter bench, which runs from rest at every corner
.options reltol=1e-3 chgtol=1e-13

.save v(outp) v(outn) v(flt_p) v(flt_n)
.tran 1u {stop} 0 10u uic

.control
set num_threads=1
run
let reached = vecmax(time)
if reached < 11.45e-3
  echo "offset_post: the run stopped early"
  quit 1
end

* Output read 1 us before the last 8 rising clk edges, 9.7 to 10.8 ms after
* the release, where the filter's step response lies within 4% of its final
* value, and referred to the input by the chain's 60 dB.
let vdiff = v(outp) - v(outn)
let sum = 0
let k = 0
while k < 8
  let tread = (73 - k) * 156.25e-6 - 1e-6
  meas tran vread find vdiff at=$&tread
  let sum = sum + vread
  let k = k + 1
end
let out_mv = sum / 8 * 1e3

* biquad output, read 1 us before the falling clk edges of the same periods
let fdiff = v(flt_p) - v(flt_n)
let fsum = 0
let k = 0
while k < 8
  let tread = (72.5 - k) * 156.25e-6 - 1e-6
  meas tran fread find fdiff at=$&tread
  let fsum = fsum + fread
  let k = k + 1
end
let biquad_mv = fsum / 8 * 1e3
echo "biquad_mv = $&biquad_mv"
let input_uv = abs(sum / 8 / 1000 * 1e6)
echo "out_mv = $&out_mv"
echo "input_uv = $&input_uv"
* CPU time of this ngspice process, read by tools/cputime.py
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
