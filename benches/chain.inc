* ------------------------------------------------------------------------------
* chain.inc  --  macro, sources and reads of the chain decks
* ------------------------------------------------------------------------------

.include $ROOT/spice/honpile.spice
.include $ROOT/benches/sequencer_xspice.inc
.include $ROOT/benches/thermopile.inc
.include $ROOT/benches/window.inc

* supply ramps from zero
vvdda vdda 0 pwl(0 0 20u {vdd})
vvddd vddd 0 pwl(0 0 20u {vddd})
xvocm vocm vocm_source

* thermopile with the wanted signal
vemf emf_p 0 pwl(0 {high} {tstep_in} {high} {tstep_in + 10u} {low})
xtp inp inn vtp emf_p 0 thermopile

* clk; en comes from the deck
vclk clk 0 pulse(0 {vddd} 0 10n 10n 78.115u 156.25u)

* device under test
xdut vdda vddd 0 inp inn vtp vocm clk en outp outn ready honpile
xadc outp outn adc_load
xwindow step_window
xchop chop_window

.save v(outp) v(outn) v(ready)
* stop time for the reads
.csparam tstop = {tstop}
.tran 0.25u {tstop} 0 2u uic

* solver settings
.include $ROOT/benches/solver.inc

.control
set num_threads=1
run
let reached = vecmax(time)
set reached = $&reached
linearize v(outp) v(outn) v(ready)

* reads 1 us before each rising clk edge
let count = floor(tstop / 156.25u + 1e-6) - 1
let reads = vector(count)
let diffs = vector(count)
let readys = vector(count)
let k = 0
while k < count
  let index = (k + 1) * 625 - 4
  let reads[k] = time[index]
  let diffs[k] = v(outp)[index] - v(outn)[index]
  let readys[k] = v(ready)[index]
  let k = k + 1
end
* Copy the reads to a plot of their own, since wrdata pads them to the
* length of time. A run that stopped early writes nothing.
let enough = tstop - 0.1m
set enough = $&enough
if $reached > $enough
  set dataplot = $curplot
  setplot new
  let reads = {$dataplot}.reads
  let diffs = {$dataplot}.diffs
  let readys = {$dataplot}.readys
  wrdata chain.dat reads diffs readys
end
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
