* ------------------------------------------------------------------------------
* phases.inc  --  clkgen's switched-capacitor phases from ideal sources
* ------------------------------------------------------------------------------
* For the filter bench, which needs the phases only as the clock of the
* biquad. clkgen on transistors needs the step window after every clk edge,
* which sets about four fifths of a deck's time points (Chain integration
* notes, section 11); these sources need none. The offset bench's deck after
* the demodulator keeps clkgen, since its offset moves with the phases' edges
* as clkgen drives them (Offset bench notes, section 11); the whole-macro
* benches, the offset core deck and the clock bench keep it too.
*
* Edges as clkgen's at typical, loaded by the biquad and the post-amplifier:
* 50% crossings after a clk edge, and their 10 to 90% times, from the post
* deck at tt, 1.2 V, 27 C (ngspice, 2026-12-26, 22:41 UTC):
*   after the rising edge    phi1    rises  51.1 ns (1.7 ns)
*                            phi1_n  falls  51.2 ns (1.8 ns)
*                            phi1e   rises  57.3 ns (0.9 ns)
*                            phi1e_n falls  57.4 ns (1.6 ns)
*   after the falling edge   phi1e   falls   7.3 ns (0.45 ns)
*                            phi1e_n rises   7.2 ns (0.6 ns)
*                            phi1_n  rises  17.7 ns (1.3 ns)
*                            phi1    falls  18.3 ns (1.0 ns)
* phi2 follows half a period later within 0.1 ns, but for phi2e's fall,
* whose 10 to 90% time is 0.2 ns. A linear ramp of t has its 10 to 90% in
* 0.8 t, so each source's ramp is its 10 to 90% time over 0.8 and starts
* half a ramp before the 50% crossing. The later edges at the slow corners
* (up to 92 ns) and their slower ramps are not followed; the phases keep
* their order and non-overlap at every corner. Each phase is a unit pulse
* times v(vdda), so the phases follow the supply's ramp, as clkgen's do; at
* slow 0 C the filter deck stopped 4 us into the ramp with pulses at the
* full vdd from t = 0. Breakpoints 100 ns apart over the first 100 us keep the
* steps short over the ramp, as the step window's start does.

.subckt ideal_phases vdda phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n
+ params: period=156.25u
* outer phases: rise 50.1 ns after their clk edge in 2 ns, fall 17.6 ns
* after the next edge in 1.2 ns
vu1  u1  0 pulse(0 1 50.1n 2n 1.2n {period/2 - 34.5n} {period})
vu2  u2  0 pulse(0 1 {period/2 + 50.1n} 2n 1.2n {period/2 - 34.5n} {period})
* their complements: fall 50.4 ns after the edge in 1.5 ns, rise 16.9 ns
* after the next edge in 1.7 ns
vu1n u1n 0 pulse(1 0 50.4n 1.5n 1.7n {period/2 - 35n} {period})
vu2n u2n 0 pulse(1 0 {period/2 + 50.4n} 1.5n 1.7n {period/2 - 35n} {period})
* inner phases: rise 56.75 ns after the edge in 1.1 ns, fall 7.05 ns after
* the next edge in 0.6 ns, inside the outer phases on both edges
vu1e  u1e  0 pulse(0 1 56.75n 1.1n 0.6n {period/2 - 50.8n} {period})
vu2e  u2e  0 pulse(0 1 {period/2 + 56.75n} 1.1n 0.6n {period/2 - 50.8n} {period})
* their complements: fall 56.4 ns after the edge in 2 ns, rise 6.8 ns after
* the next edge in 0.75 ns
vu1en u1en 0 pulse(1 0 56.4n 2n 0.75n {period/2 - 51.6n} {period})
vu2en u2en 0 pulse(1 0 {period/2 + 56.4n} 2n 0.75n {period/2 - 51.6n} {period})
* the phases at vdda
bphi1    phi1    0 v = v(vdda) * v(u1)
bphi2    phi2    0 v = v(vdda) * v(u2)
bphi1_n  phi1_n  0 v = v(vdda) * v(u1n)
bphi2_n  phi2_n  0 v = v(vdda) * v(u2n)
bphi1e   phi1e   0 v = v(vdda) * v(u1e)
bphi2e   phi2e   0 v = v(vdda) * v(u2e)
bphi1e_n phi1e_n 0 v = v(vdda) * v(u1en)
bphi2e_n phi2e_n 0 v = v(vdda) * v(u2en)
* short steps over the supply ramp
vstart start 0 pulse(0 1 0 100n 100n 100n 400n 250)
rstart start 0 1meg
.ends
