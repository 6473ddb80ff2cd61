# Filter design notes

## 1. Offset path

Every OTA of the filter and post-amplifier has an offset capacitor in series with each input. In its offset-sampling phase the OTA runs at unity gain with the summing nodes on vocm, so the capacitors store the offset. In the other phase the summing nodes are true virtual grounds and the output carries no offset. The integrating capacitors are disconnected on both plates while their OTA samples its offset.

The following table gives the phase of each OTA.

| OTA | Works (output valid) | Samples its offset |
|-----|----------------------|--------------------|
| first integrator | phi2 | phi1 |
| second integrator (biquad output) | phi1 | phi2 |
| post-amplifier | phi2, held through the following non-overlap | phi1 |

The biquad output is therefore valid in phi1, which is when the post-amplifier samples it. The post-amplifier output is valid at the end of phi2. The residual offset of the second integrator is removed by the loop through the first integrator, so only the first integrator and the post-amplifier count. A first estimate for a 3 mV OTA offset and 57 dB of OTA gain is 10 to 20 uV at the biquad input (finite gain and switch charge injection mismatch), or about 0.2 uV at the macro input. This has not been simulated with mismatch.

## 2. Input zero at z = -1

The input branch realizes (1 + z^-1)/2 with one unit capacitor sampled at the end of phi1 and transferred in phi2, plus a half-unit capacitor whose input plate is connected to the input during phi2 only and floats in phi1. The half unit delivers minus half the change of the input since the previous phi2, so the branch transfers half of each of the last two samples. It needs no divided clock and keeps sampling while rst holds the integrators.

## 3. Design failures met

| Failure | Cause | Fix |
|---------|-------|-----|
| A switched-capacitor CMFB had no DC operating point in .op and .ac | Its control node is defined by capacitors alone | Continuous-time CMFB with two sense pairs (25 nA), so the OTA needs no phase pins |
| Output common mode 0.2 V below vocm | CMFB diode and output sources of different lengths, so the mirror ratio was wrong | Every mirror off ib and off the CMFB diode uses L = 2 um |
| Post-amplifier swing limited to about +0.19 V at 1.08 V | PMOS cascode bias diode too weak, output sources left 0.25 V | Cascode diode W/L = 0.5/10 gives 0.12 V across the output sources |
| Operating point of the filter with clkgen fails, and a run started from zero stops at the clkgen node dlost near 3.1 ms | clkgen's RC delays and then its latches, whose state is undefined at DC (doc/notes_chain.md, section 3) | clkgen rebuilt; the filter bench takes its phases from clkgen and starts from rest with the supplies ramping from zero, with the step window and no shunts; it runs through 112 ms at the four corners, 0.353 to 0.394 dB (`signoff sim signoff/honpile.toml filter` at each corner, 2026-12-24, 04:13 to 04:30 UTC) |
| Shared stability deck (preamplifier and filter loops) found no operating point | In its working phase an OTA's inputs float on the offset capacitors, and held integrating capacitors float on both plates, so the filter cases reached an operating point only through a transient start. The 1 F and 1 GH loop breaks of the preamplifier cases stall that transient. | A 1 GH inductor from each output to the crossed input of a working OTA stands for the charge left by the sampling phase, and rshunt of 100 GOhm defines the floating plates, so every case converges by gmin stepping |
| CMFB margins of 27 and 39 degrees from H / (1 - H) at vocm | The low figures came from the transient operating point, in which the floating OTA inputs sat away from vocm | The CM loop gain is read at the CMFB output node as the impedance with the OTA outputs held over the impedance with all loops closed, minus one. It gives 80 to 88 degrees, and the OTA needed no change |

## 4. Pre-warped capacitor ratios

The first network (integrators of 29 units, damping of 2 units) lay 0.35 dB below H(s) at 125 Hz and 0.41 dB at 250 Hz even as an ideal z-domain network, because its LDI integrators and the half-sample delays of the input zero shift f0 and Q. The first integrator was therefore cut to 27.6 units and the damping capacitor raised to 2.09 units, the pair that minimizes the largest error of the ideal network at the four tones and over 5 to 400 Hz. The other capacitors are unchanged. tools/biquad_network.py reads the capacitor sizes from the biquad's netlist and prints the ideal network's error, given in the table below.

| Network                         | 25 Hz    | 50 Hz    | 125 Hz   | 250 Hz   | Largest |
|---------------------------------|----------|----------|----------|----------|---------|
| 29 / 2 units (first design)     | +0.046 dB | -0.058 dB | -0.348 dB | -0.405 dB | 0.405 dB |
| 27.6 / 2.09 units (pre-warped)  | -0.006 dB | -0.005 dB | +0.012 dB | -0.001 dB | 0.012 dB |

On transistors the filter bench gives 0.082 dB at typical with the pre-warped ratios, against 0.353 dB before (`signoff sim signoff/honpile.toml filter --corner typ_1p20V_27C`, 2026-12-24, before the OTA sinks were lengthened). The gap between 0.012 dB and 0.08 dB is the OTAs' finite gain and the switches.

## 5. Open points

The CMFB phase margin taken as H / (1 - H) from vocm is not valid where the OTA inputs float on their offset capacitors, because the input pair then adds a second common-mode path.
