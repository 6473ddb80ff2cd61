honpile biquad response at four tones
* ------------------------------------------------------------------------------
* filter.sp  --  biquad gain against H(s) at four tones
* ------------------------------------------------------------------------------

.include $ROOT/spice/filter.spice
.include $ROOT/benches/phases.inc

.param period = 156.25u
* 10 ms from rest, whose remaining decay the fit takes out with the tones,
* then 40 ms fitted: whole cycles of all four tones
.param settle = 10m
.param stop = 50m

* supply ramps from zero
vvdda vdda 0 pwl(0 0 20u {vdd})
vsrc vocm_src 0 {vdd/2}
rsrc vocm_src vocm 10k
cflt vocm 0 10p
ib1 vdda ib1 {100n + 0}
ib2 vdda ib2 {100n + 0}

* The phases from ideal sources with clkgen's edges (phases.inc): this bench
* needs them only as the switched capacitors' clock, and clkgen on
* transistors would need the step window. The integrators' reset is off.
xphases vdda phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n ideal_phases
vrst rst 0 0
vrst_n rst_n 0 pwl(0 0 20u {vdd})

* four tones of 10 mV
vt1 t1 0 sin(0 10m 25)
vt2 t2 t1 sin(0 10m 50)
vt3 t3 t2 sin(0 10m 125)
vt4 tone t3 sin(0 10m 250)
bsp srcp 0 v = {vdd/2} + v(tone)/2
bsn srcn 0 v = {vdd/2} - v(tone)/2
rsp srcp inp 5.5meg
rsn srcn inn 5.5meg
cmid mid 0 10p
rmid vocm mid 1k
cip inp mid 1.5p
cin inn mid 1.5p

* device under test
xdut vdda 0 inp inn outp outn vocm ib1 ib2 phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n
+ rst rst_n filter
cpl outp 0 2p
cnl outn 0 2p

.include $ROOT/benches/solver.inc

.save v(inp) v(inn) v(outp) v(outn)
.tran 1u {stop} {settle} 10u uic

.control
set num_threads=1
run
linearize v(inp) v(inn) v(outp) v(outn)
wrdata filter.dat v(inp)-v(inn) v(outp)-v(outn)
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
