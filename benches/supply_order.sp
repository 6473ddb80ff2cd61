honpile supplies ramped in order, en held high or low
* ------------------------------------------------------------------------------
* supply_order.sp  --  whole macro with vdda and vddd ramped in turn
* ------------------------------------------------------------------------------

.include $ROOT/spice/honpile.spice
.include $ROOT/benches/sequencer_xspice.inc
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

* ------------------------------------------------------------------ case

* case line, written by benches/supply_order.py
.param vdda_at = 0 vddd_at = 200u en_level = 0 clk_stop = 2m tstop = 3m

* ------------------------------------------------------------------ sources

* Each supply ramps from zero over 20 us, the second 200 us after the first.
* Two regulators started by one power-on sequence come up some tens to a few
* hundred microseconds apart. The startup bench's at most 101 us is the bias
* without the core; with the core as its load the bias starts more slowly,
* longest at slow 1.08 V, 0 C.
vvdda vdda 0 pulse(0 {vdd} {vdda_at} 20u 20u 1 2)
vvddd vddd 0 pulse(0 {vddd} {vddd_at} 20u 20u 1 2)

* vocm follows vdda
bvocm vocm_src 0 v = v(vdda) / 2
rvocm vocm_src vocm 10k
cvocm vocm 0 10p

* A host on its own supply drives clk and en from the start, also while
* vddd is missing. clk stops low at clk_stop.
vclkrun clkrun 0 pulse(0 {vddd} 0 10n 10n 78.115u 156.25u)
bclk clk 0 v = v(clkrun) * (time < {clk_stop} ? 1 : 0)
ven en 0 {en_level * vddd}

* thermopile at 500 uV
vemf emf_p 0 500u
xtp inp inn vtp emf_p 0 thermopile

xdut vdda vddd 0 inp inn vtp vocm clk en outp outn ready honpile
xadc outp outn adc_load
* With en low the sequencer stays cleared, so chop never flips, and once clk
* stops at clk_stop nothing of clkgen switches; the windows end there
xwindow step_window count={clk_stop < tstop ? floor(clk_stop / 78.125u) + 1 : 0}
xchop chop_window count={en_level > 0.5 ? 0 : 1}

* The step window keeps the steps within 100 ns over the first 100 us only, so
* this source does the same over 250 us from the start of the second ramp, as
* long as the bias takes to start after a late vdda. With 100 us the run with
* vddd first stopped at fast 70 C 20 us after the source's end, and with none
* 4 us into the second ramp, each with 'trouble with node vocm'.
vwin5 win5 0 pulse(0 1 {max(vdda_at, vddd_at)} 100n 100n 100n 400n 625)
rwin5 win5 0 1meg

* breakpoints 5 ns apart over the second ramp, where clkgen's supply detectors
* and level shifters flip; with 400 ns the deck with vdda first and en low
* stopped 4.5 us into the vddd ramp on the common solver settings
vwin6 win6 0 pulse(0 1 {max(vdda_at, vddd_at)} 2n 2n 2n 20n 1100)
rwin6 win6 0 1meg

* reference apart from vocm
bhalf half 0 v = v(vdda) / 2

.save i(vvdda) i(vvddd) v(outp) v(outn) v(half) v(ready) v(xdut.rst_int)
.csparam tstop = {tstop}
.csparam clk_stop = {clk_stop}
.csparam supply = {vddd}
.csparam en_level = {en_level}
.tran 0.25u {tstop} 0 2u uic

* solver settings
.include $ROOT/benches/solver.inc

.control
set num_threads=1
run
let reached = vecmax(time)
set reached = $&reached

let level = supply / 2
let read_at = tstop - 0.1m
let out_diff = v(outp) - v(outn)
let out_cm_err = (v(outp) + v(outn)) / 2 - v(half)
let enough = tstop - 10u
set enough = $&enough

* outputs and ready
meas tran outd find out_diff at=$&read_at
meas tran outcm find out_cm_err at=$&read_at
meas tran ready_top max v(ready)

if en_level > 0.5
  * release of the integrators
  meas tran release when v(xdut.rst_int)=$&level fall=1
else
  * vdda current
  let run_from = clk_stop - 0.8m
  let run_to = clk_stop - 0.05m
  let stop_from = tstop - 0.75m
  meas tran running avg i(vvdda) from=$&run_from to=$&run_to
  meas tran stopped avg i(vvdda) from=$&stop_from to=$&tstop
  meas tran digital avg i(vvddd) from=$&stop_from to=$&tstop
end

* A run that stopped early keeps stale measures, so it prints nothing.
if $reached > $enough
  let diff_mv = abs(outd) * 1e3
  let cm_mv = abs(outcm) * 1e3
  let ready_mv = ready_top * 1e3
  echo "out_diff_mv = $&diff_mv"
  echo "out_cm_err_mv = $&cm_mv"
  echo "ready_max_mv = $&ready_mv"
  if en_level > 0.5
    echo "release_s = $&release"
  else
    let iq_na = max(abs(running), abs(stopped)) * 1e9
    let iq_vddd_na = abs(digital) * 1e9
    echo "iq_na = $&iq_na"
    echo "iq_vddd_na = $&iq_vddd_na"
  end
end
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
