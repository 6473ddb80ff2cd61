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

## 5. Offset after the demodulator

An offset after the demodulator is not chopped, so it reaches the input divided only by the core's gain of about 114. The bench benches/offset_post.sp runs clkgen, the bias, the biquad and the post-amplifier with their input held on vocm through the preamplifier's load resistance, releases the integrators at clk edge 4 and reads the output 9.7 to 10.8 ms later, where the filter's step response lies within 4% of its final value. At the time of the attempts below it printed the biquad's output offset (biquad_mv) and the macro's output offset referred to the input by 60 dB (input_uv), and its own row, offset_after_demodulator, held the 0.5 uV that the plan gives these offsets. The deck is now the second part of the offset bench. It steps its input after the offset reads to measure its own gain, and the offset row reads the sum of both parts at the macro's pins, so the own row was removed (Offset bench notes, section 1).

Without mismatch the first design gave below 0.001 uV at typical, slow 70 C and fast 70 C. With mismatch the first integrator dominates: the charge of its summing-node switch (MZ1) and of its offset-sampling switch (MA1) differs between the two sides, and the difference is integrated every period, so the biquad's output carries about 0.1 mV and the post-amplifier multiplies it by 10. The runs of the table below were made at typical with 8 samples (`signoff sim signoff/honpile.toml offset_post --corner typ_1p20V_27C`, 2026-12-24).

| Attempt | Change to the first integrator | biquad_mv, sigma | input_uv, range | Result |
|---------|--------------------------------|------------------|-----------------|--------|
| 0 | first design: MZ1 and MA1 0.5u NMOS with 1u PMOS, COS1 2 Cu | 0.118 mV | 0.30 to 2.29 uV | 5 of 8 above 0.5 uV |
| 1 | MZ1 and MA1 0.2u NMOS with 0.4u PMOS, COS1 4 Cu | 0.085 mV | 0.19 to 1.66 uV | 5 of 8 above 0.5 uV, kept |
| 2 | as 1, and the integrator switch MCS1 0.2u with 0.4u | | 0.12 to 1.55 uV in 6 samples | 2 of 8 runs stopped with 'timestep too small' at 0.23 ms, reverted |
| 3 | as 1, with MZ1 and MA1 at the smallest width (0.15u NMOS, 0.3u PMOS) and COS1 6 Cu | 0.076 mV | 0.16 to 1.47 uV | 4 of 8 above 0.5 uV; reverted, because the chain then stopped at fast 70 C and slow 0 C and the powerdown run at fast 70 C |

Before attempt 3, two runs without mismatch measured the sensitivity of the figure to each offset switch, with one NMOS half made 10% wider (`signoff sim ... offset_post --samples 0`, typical). MZ1PN at 0.22u gave 0.58 uV and MA1PN at 0.22u gave 0.89 uV, against 0.0005 uV with both at 0.2u. Attempt 3 cut the charge of both switches by a quarter and raised COS1 by half, which predicted about half the spread, but the sigma fell only from 0.085 to 0.076 mV. The switches of attempts 1 and 3 are therefore no longer the main source. The integrating capacitor's own switches (MCS1, MCO1) leave their charge on CINT1 when they open, and it is integrated every period, so they are the next suspects (attempt 2 shrank MCS1 and the runs stopped).

Attempt 3 was first kept. In the CI run of 2026-12-24 started at 18:25 UTC (commit ce2ca3b) the chain then stopped with 'timestep too small' at 11.72 ms at fast 70 C and at 32.5 ms at slow 0 C, and the powerdown run at 3.87 ms at fast 70 C, all three of which had run through with the switches of attempt 1 (CI run of 10:22 UTC). The model bench's own 30 ms chain stopped at 11.72 ms at fast 70 C as well. The smaller switches leave the first integrator's summing node on less conductance at the phase edges, as in attempt 2, so the biquad went back to the switches of attempt 1. The own row was not met after three attempts, with 0.19 to 1.66 uV for the design as it is and 0.16 to 1.47 uV as the best figure measured. A further cut needs larger unit capacitors in the first integrator, which costs area and loads its OTA, or a second chopper around the biquad's first stage, which is an architecture change that needs its own review.

## 6. Open points

The CMFB phase margin taken as H / (1 - H) from vocm is not valid where the OTA inputs float on their offset capacitors, because the input pair then adds a second common-mode path.
