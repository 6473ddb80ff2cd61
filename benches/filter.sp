* filter.sp  --  biquad gain against H(s) at four tones
* ------------------------------------------------------------------------------

.include $ROOT/spice/filter.spice

.param period = 156.25u
.param settle = 30m
.param stop = 112m

* supplies, references and bias currents
vvdda vdda 0 {vdd}
vsrc vocm_src 0 {vdd/2}
rsrc vocm_src vocm 10k
cflt vocm 0 10p
ib1 vdda ib1 {100n + 0}
ib2 vdda ib2 {100n + 0}

* phases: clk rises at k * period, phi1 while it is high, 200 ns non-overlap
vphi1 phi1 0 pulse(0 {vdd} 0.2u 10n 10n 77.79u {period})
vphi1n phi1_n 0 pulse({vdd} 0 0.2u 10n 10n 77.79u {period})
vphi1e phi1e 0 pulse(0 {vdd} 0.2u 10n 10n 77.74u {period})
vphi1en phi1e_n 0 pulse({vdd} 0 0.2u 10n 10n 77.74u {period})
vphi2 phi2 0 pulse(0 {vdd} 78.3u 10n 10n 77.74u {period})
vphi2n phi2_n 0 pulse({vdd} 0 78.3u 10n 10n 77.74u {period})
vphi2e phi2e 0 pulse(0 {vdd} 78.3u 10n 10n 77.69u {period})
vphi2en phi2e_n 0 pulse({vdd} 0 78.3u 10n 10n 77.69u {period})
vrst rst 0 0
vrstn rst_n 0 {vdd}

* four tones of 10 mV differential from the preamplifier's resistive output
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

* device under test, loaded by the post-amplifier's input capacitors
xdut vdda 0 inp inn outp outn vocm ib1 ib2 phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n
+ rst rst_n filter
cpl outp 0 2.5p
cnl outn 0 2.5p

.save v(inp) v(inn) v(outp) v(outn)
.tran 1u {stop} {settle} 10u

.control
set num_threads=1
run
linearize v(inp) v(inn) v(outp) v(outn)
wrdata filter.dat v(inp)-v(inn) v(outp)-v(outn)
.endc

.end
