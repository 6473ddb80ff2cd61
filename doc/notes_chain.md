# Chain integration notes

## 1. Design

The top (spice/honpile.spice) joins the sequencer, clkgen, the bias, the core, the biquad with its two OTAs and the post-amplifier with its OTA. The decks include the sequencer separately, so that a bench can choose its form. The chain, power, powerdown and clock benches take the synthesised gate netlist through ngspice's d_cosim (benches/sequencer_cosim.inc, built by `make -C rtl cosim`), and the transistor netlist of the standard cells (build/rtl/sequencer.spice) is built, but no bench uses it yet. The whole-macro benches ramp both supplies from zero over 20 us and start the transient from rest (`uic`), and en rises at 50 us.

## 2. Design failures met

The following failures were met while the chain was brought up at typical, each with its cause and fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| The whole-macro operating point fails, and the transient fallback stops at 86 us | Floating switch and capacitor nodes, and latches with no defined state at 1.2 V | Supplies ramp from zero and the run starts from rest (`uic`), as the macro does on the chip |
| The transistor-level standard cells stop the run with 'timestep too small' at the first clk edges | The kit's flip-flops in ngspice converge only with `maxord=1`, at about 7 minutes of CPU per millisecond of the chain | The long runs take the gate netlist through d_cosim; the standard cells on transistors stay out of them (listed in signoff/pending) |
| Every sequencer output read as unknown (vddd/2) after enable | adc_bridge gives an unknown level between its two thresholds, and bias_ok ramps through that band, so the asynchronous clear left the flip-flops at X | One threshold at vddd/2 for the bridge |
| 'timestep too small' at the seventh clk edge | The dac_bridge drove clkgen's level shifters with 1 ns edges | 10 ns edges, near a small standard cell driving the shifters' gates |
| 'timestep too small' at the same edge with `reltol=1e-3`, with the trapezoidal method, and with `xtrtol=7` (XSPICE's truncation tolerance back at ngspice's default) | Steps too long where the phase edges inside clkgen follow the clk edge by 0.1 to 0.4 us | The long runs keep gear, `reltol=1e-4` and XSPICE's truncation tolerance of 1, and add `rshunt=1e12` for the floating plates |
| 'timestep too small' at a phase edge, with 'trouble with node vocm' or 'cause unrecorded', at 1 to 13 ms depending on corner and solver settings | Each solver setting tried (reltol 5e-5, trap, maxord=1, vntol and abstol raised, minbreak, slower bridge edges, shunts, and a 1 kOhm vocm source for diagnosis) moves the stop to another edge or corner | Open. The post-amplifier's feedback switches change with phi1 and its complement, with no break against the switches that clear the feedback capacitor to vocm, so the OTA output meets vocm for a moment at every phi1 edge. Moving them to phi2 let the fast corner run past its stop at 1.09 ms, but typical then stopped at its seventh clk edge, so that change was taken back. The vocm node, which every switched capacitor kicks through the 10 kOhm of the bench, is the other suspect |
| The chain's read file held thousands of rows of zeros after the reads | wrdata writes as many rows as the plot's scale has points | The reads are copied into a plot of their own before wrdata |
| The powerdown bench printed no output figures | Its measures read the outputs at 10 ms, the last instant of the run, where ngspice's find fails | The outputs are read at 9.9 ms, from vectors made with let |
| A run that stopped early still printed figures from stale measures | A failed measure keeps its old value | The whole-macro decks print and write nothing unless the run reached its end |
