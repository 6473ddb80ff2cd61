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
| Operating point of the filter with clkgen fails, and a run started from zero stops at the clkgen node dlost near 3.1 ms | clkgen's RC delays and then its latches, whose state is undefined at DC (Chain integration notes, section 3) | clkgen rebuilt; the filter bench takes its phases from clkgen and starts from rest with the supplies ramping from zero, with the step window and no shunts; it runs through 112 ms at the four corners, 0.353 to 0.394 dB (`signoff sim signoff/honpile.toml filter` at each corner, 2026-12-24, 04:13 to 04:30 UTC) |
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

## 6. Output common-mode feedback

Every OTA of the filter and post-amplifier sets its output common mode with a switched-capacitor CMFB. A capacitor Cc of 1 Cu from each output to the control node cmp carries the output common mode onto the gates of the output sources MPSP and MPSN. A pair of capacitors Cs of 1 Cu, with one plate each on the outputs and a shared plate csb, is charged between vocm and the replica level cmb in one phase and laid in parallel with Cc in the other. In steady state each Cc holds vocm minus cmb, so the output common mode sits at vocm as long as cmb is the gate level that balances an output branch. A differential swing does not move cmp, so the sensing range is the whole output range. The scheme replaces two NMOS sense pairs in weak inversion, which left their linear range at about 70 mV, so that at the top of the input range the whole swing landed on one output: at fast_1p32V_70C and 500 uV the post-amplifier's common mode stood 265 mV above vocm, and its read gain fell from 9.87 at 100 uV to 7.01 at 600 uV (section 6.3).

cmb comes from a full-size copy of one output half at balance. MNTP (a copy of MNFP) sinks the fold current, MPTR (half of MPTAIL) feeds in the input device's share, MNCR and MPCR copy the cascodes, and MPCM, a copy of MPSP, is a diode through MPCR, so it runs at the drain voltage of MPSP. Scaled copies missed by 20 to 50 mV (section 6.4).

### 6.1 Phases

Cs sits on the outputs and cmp while its OTA samples its offset, at unity gain with its outputs near vocm, and is refreshed while the OTA works, so the charge sharing never disturbs a valid output. The ota cell's phase pins name its own sharing phase (phi1) and refresh phase (phi2), and spice/filter.spice connects the second integrator with the two phases swapped. The following table gives the phases.

| OTA | Works | Cs on the outputs and cmp | Cs refreshed |
|-----|-------|---------------------------|--------------|
| first integrator | phi2 | phi1 | phi2 |
| second integrator | phi1 | phi2 | phi1 |
| post-amplifier | phi2 | phi1 | phi2 |

While the sequencer holds run low (in power-down, and in a wake-up until run rises at the second clk edge), clkgen holds phi1 and phi2 low, so every CMFB switch is open and cmp is held by Cc alone. It drifts with leakage but cannot be lost: each period after run rises moves the voltage on Cc about half-way back to vocm minus cmb, whatever cmp held. The post-amplifier's outputs are tied to vocm by its hold switches while run is low, and rst holds the integrators for 14 clk periods after run rises (clkgen and sequencer design notes, section 1), so the common mode has settled before the biquad integrates.

### 6.2 Ports and devices

The ota cell has the following ports, in the order of its .subckt line.

| Port | Direction | Description |
|------|-----------|-------------|
| vdda, vss | supply | Analog supply and ground |
| inp, inn | input | Differential input |
| outp, outn | output | Differential output |
| vocm | input | Output common-mode reference |
| ib | input | 100 nA reference current, sunk by MNREF |
| phi1, phi1_n | input | Sharing phase: Cs on the outputs and cmp |
| phi2, phi2_n | input | Refresh phase: Cs on vocm and cmb |

The CMFB consists of the following devices; the sense pairs MNSP, MNRP, MNSN, MNRN and their tail MNTN were removed.

| Device | Size | Function |
|--------|------|----------|
| CCP, CCN | cap_cmim 12.857 x 12.857 um (1 Cu) | Cc, outputs to cmp |
| CSP, CSN | cap_cmim 12.857 x 12.857 um (1 Cu) | Cs, equal to Cc, so close to half of an error goes each period |
| MKPN, MKNN with MKPP, MKNP | NMOS 0.5/0.13 um, PMOS 1/0.13 um | Cs onto the outputs in phi1, as the post-amplifier's switches |
| MVPN, MVNN with MVPP, MVNP | NMOS 0.5/0.13 um, PMOS 1/0.13 um | Cs onto vocm in phi2 |
| MSC | PMOS 0.5/0.13 um | csb onto cmp in phi1, a PMOS alone since cmp lies near vdda |
| MSR | PMOS 0.5/0.13 um | csb onto cmb in phi2 |
| MPCM, MPCR | PMOS 2/2 um each | Copies of MPSP and MPCP, a cascoded diode at cmb |
| MNCR, MNTP | NMOS 2/2 um, NMOS 2/4 um | Copies of MNCP and MNFP |
| MPTR | PMOS 2/2 um | Half of MPTAIL, the input device's share |

### 6.3 Results

The post-amplifier was run as a block in a scratch deck made like the post-amplifier deck of the model bench: the poststage with its own bias cell, ideal phases with 50 ns of non-overlap, 2 pF per output, and its input held at the level that each macro input gives through a core gain of 130 (fast), 122 (typical) or 114 (slow). The runs cover 16 clk periods, and the figures are read 1 us before the last rising clk edge; the reads of the two periods before agree within 0.5 mV. They were made with ngspice on 2026-12-25 between 06:08 and 07:25 UTC, on the kit's models at each corner, the rows marked sense pairs on the commit before the new CMFB. The following table gives the output common mode against vocm and the read gain (output over input, differential).

| Corner | Level (uV) | 10 | 100 | 300 | 500 | 600 |
|--------|------------|----|-----|-----|-----|-----|
| typ_1p20V_27C | common mode (mV) | -3.6 | -3.6 | -3.6 | -3.5 | -3.5 |
| typ_1p20V_27C | read gain | 9.8366 | 9.8363 | 9.8338 | 9.8293 | 9.8247 |
| fast_1p32V_70C | common mode (mV) | -3.2 | -3.2 | -3.2 | -3.2 | -3.0 |
| fast_1p32V_70C | read gain | 9.8554 | 9.8550 | 9.8534 | 9.8480 | 9.8196 |
| slow_1p08V_0C | common mode (mV) | +0.7 | +0.7 | +0.8 | +0.9 | +0.9 |
| slow_1p08V_0C | read gain | 9.3151 | 9.3117 | 9.2883 | 9.2412 | 9.2078 |
| slow_1p08V_70C | common mode (mV) | -1.7 | -1.7 | -1.6 | -1.6 | -1.4 |
| slow_1p08V_70C | read gain | 9.6133 | 9.6125 | 9.6066 | 9.5936 | 9.5638 |
| fast_1p32V_70C, sense pairs | common mode (mV) | +36.5 | +65.7 | +190.5 | +265.2 | +271.0 |
| fast_1p32V_70C, sense pairs | read gain | 9.8617 | 9.8652 | 9.8604 | 8.2254 | 7.0099 |
| slow_1p08V_0C, sense pairs | common mode (mV) | -56.6 | -83.8 | -183.3 | -241.4 | -240.8 |
| slow_1p08V_0C, sense pairs | read gain | 9.4451 | 9.4352 | 9.3883 | 8.2661 | 7.4147 |

With the new CMFB the gain at 600 uV lies 0.010, 0.031, 0.098 and 0.044 dB below the gain at 100 uV at the four corners in the order of the table, and at 500 uV 0.006, 0.006, 0.066 and 0.017 dB below it. With the sense pairs the gain fell by 3.0 dB (fast) and 2.1 dB (slow, 0 C) at 600 uV. The rest of the fall at slow, 0 C comes from the output stage's headroom (outp 0.856 V at 1.08 V), not from the common mode.

A wake-up from the worst states was run in the same deck at fast_1p32V_70C and 500 uV, with cmp started at 0 V (outputs near vdda) and at vdda (outputs near vss). The common mode came within 30 mV of its final value after 6 periods and within 5 mV after 8 to 9, well inside the 14 periods before rst falls.

The following table gives the figures of the project's benches with the new CMFB, each from `signoff sim signoff/honpile.toml BENCH --corner CORNER` on 2026-12-25.

| Bench | Corner | Figure | Run (UTC) |
|-------|--------|--------|-----------|
| filter | typ_1p20V_27C | err_db 0.0905 dB (25, 50, 125, 250 Hz: -0.037, -0.042, +0.012, +0.090 dB), 985.9 CPU s | 06:11 |
| filter | typ_1p20V_27C, commit before | err_db 0.0859 dB, 916.5 CPU s | 06:46 |
| filter | slow_1p08V_0C | err_db 0.0726 dB, 956.0 CPU s | 06:38 |
| filter | fast_1p32V_70C | err_db 0.0667 dB, 1135.2 CPU s | 07:02 |
| chain | typ_1p20V_27C | dc_gain 62.22 dB (641.91 mV at 500 uV, 125.64 mV at 100 uV), wakeup 24.01 ms, ready_order 3.44 ms, 1519.6 CPU s | 07:02 |
| power | typ_1p20V_27C | active_uw 4.947 uW, against 4.651 uW on the commit before | 06:11 and 06:16 |
| powerdown | typ_1p20V_27C | iq_na 11.07 nA against 7.88 nA on the commit before, out_cm_err_mv 0.015 mV, 156.8 CPU s against 148.2 | 06:34 and 06:38 |
| powerdown | fast_1p32V_70C | iq_na 169.0 nA, out_cm_err_mv 0.0004 mV | 06:42 |
| stability | typ_1p20V_27C | filter 89.4, filter CMFB 72.6, post-amplifier 89.6, its CMFB 82.2 deg | 06:33 |
| stability | slow_1p08V_0C | 88.9, 81.9, 88.7, 83.2 deg | 06:32 |
| stability | slow_1p08V_70C | 89.6, 77.9, 89.5, 82.1 deg | 06:33 |
| stability | fast_1p32V_70C | 88.9, 71.7, 89.6, 82.7 deg | 06:32 |

The chain's gain between 100 and 500 uV rose from 60.77 dB (CI run of 2026-12-24, 23:17 UTC) to 62.22 dB at typical, because the 500 uV level is no longer compressed. The other corners' chains were not run; the fast corner, whose gain was the most compressed, should be checked against the 63 dB limit. The output settles 24.01 ms after enable, against 21.20 to 22.92 ms over the corners in that CI run, and ready still follows it by 3.4 ms; the cause of the later settling was not looked into.

In DC runs of the ota cell alone at typical the replica draws 96 nA where the two sense pairs drew 34 nA, 0.22 uW more for the three OTAs; the power bench gives 0.30 uW more. In power-down the replica leaks about 1 nA for each OTA at typical. The ten CMFB switches of each OTA raise the CPU time of the filter bench by 8% and of the powerdown bench by 6% at typical.

### 6.4 Attempts and failures

The replica level was first tried in scratch DC runs of the ota cell alone at unity gain, with cmp held by the bench at the level the switched capacitors settle to (2026-12-25, 06:00 to 06:20 UTC). The error is the balanced level of cmp minus cmb, which reaches the output common mode one to one. The following table gives each attempt.

| Attempt | Replica | Error, fast 70 C | Error, slow 0 C | Cause | Result |
|---------|---------|------------------|-----------------|-------|--------|
| 1 | MPCM 0.5/2 um on MNTP 0.25/4 um, 12.5 nA meant | +52.5 mV | not run | The narrow MNTP carried 34 nA, and MPSP carries 30 nA, not 50 nA, since the tail gives 75 nA to each input device at fast. The post-amplifier block read +49.7 mV at every level (limit 30 mV), with a flat gain | replaced |
| 2 | half-size copy (1 um devices) without cascodes | +25.2 mV | +2.8 mV | Narrow-width effect, and drain voltages unlike those of the output branch | rejected |
| 3 | full-size copy without cascodes | +37.7 mV | +17.7 mV | MNTP at about 1 V of drain voltage against 0.1 V on MNFP | rejected |
| 4 | full-size copy with cascodes | -9.6 mV | -2.1 mV | MPTR, at half the width of MPTAIL, gives about 9% more than half its current | kept |
| 5 | as 4 at half current through double lengths | +12.5 mV | +27.8 mV | Length scaling is not exact in weak inversion | rejected |
| 6 | as 4 at half size (1 um devices), with a copy of the input device | -29.7 mV | -20.2 mV | The 1 um PMOS at vbp gives 46 nA against 37.5 nA | rejected |
| 7 | as 4, with a copy of the input device between MPTR and the fold node | -6.6 mV | -1.2 mV | MPTR's width, as in 4 | not taken, a gain of 3 mV for an 8 um device |

Two failures of the stability bench were met. The control node is held by capacitors alone, so it has no DC level of its own; a 1 GH inductor from a bench source at the level the switched capacitors settle to (output common mode minus vocm plus cmb) now gives it one (section 3 records an earlier switched-capacitor CMFB that failed on this). The first runs with that fix printed postamp_pm_deg = -266.8 at slow_1p08V_0C, from a dip of the post-amplifier's differential loop gain near 130 Hz in phi2. The common-mode test current of 1 A into the capacitive cmp had driven the output common mode to gigavolts, and the slightest asymmetry carried that into the differential loop gain measured in the same run. The test currents are now 1 nA, and the figure is 91.9 deg in that case.

## 7. Open points

The CMFB phase margin taken as H / (1 - H) from vocm is not valid where the OTA inputs float on their offset capacitors, because the input pair then adds a second common-mode path.

## 8. Length of the filter bench

The filter bench ran 112 ms: 30 ms of settling from rest and 82 ms of the four tones fitted by least squares. The biquad's decay has a time constant of 4.5 ms (damping 444 /s), so 30 ms leaves 0.1% of the start, and 40 ms holds whole cycles of 25, 50, 125 and 250 Hz. The bench then stopped at 70 ms; section 9 gives its present length of 50 ms. On the data of `signoff sim signoff/honpile.toml filter --corner typ_1p20V_27C` (started 2026-12-25, 12:29 UTC, 1129 CPU s, on the post-amplifier of 8 Cu with its 2 pF load) the fit over 30 to 112 ms gives err_db 0.0911 and the fit over 30 to 70 ms gives 0.1032, the largest error being at 250 Hz in both; the difference of 0.012 dB is under a tenth of the margin of 0.41 dB to the row's 0.5 dB. The run costs about 37% less.

The bench's load on the biquad outputs is the post-amplifier's input capacitor, 2 pF since the input capacitor became 8 Cu (Model design notes, section 6).

In the CI run started on 2026-12-25 at 13:19 UTC (commit 00b6af0) the 70 ms filter run at fast_1p32V_70C stopped with 'timestep too small', 'trouble with node vocm', at 21.95 ms, where the 112 ms run on the post-amplifier of 10 Cu had run through, so filter_response had no figure there. The deck of that run, run alone with ngspice on 2026-12-25 between 14:31 and 14:50 UTC, stopped at the same instant with ngspice's default absolute current tolerance of 1 pA and at 54.30 ms with 100 pA, and ran through with 10 pA, with 1 nA and with 1 TOhm shunts. With 1 nA the decks of all four corners ran through, with err_db 0.1032 at typical, 0.0844 at slow 0 C, 0.0827 at slow 70 C and 0.0799 at fast 70 C against 0.1032, 0.0843 and 0.0828 at the first three in the CI run, so the bench now runs with an absolute current tolerance of 1 nA. 10 pA and the shunts had stopped the run at slow 0 C on an earlier design (Chain design notes, section 3). The cause of the stops on vocm is not found (signoff/pending, slow_corner_stops).

The cause was found later (Chain design notes, section 3): Newton iterates of the kit's MOS model, which takes no limiting, ran to NaN on a step that spanned the switching of clkgen's phase gates. The bench now takes the settings of every transient bench (benches/solver.inc), with an absolute current tolerance of 10 pA, and a step window with breakpoints every 2 ns over the first 32 ns and every 4 ns up to 112 ns after each clk edge. With them the deck at fast_1p32V_70C stopped at 9.68754 ms on the window of 10 ns spacing after 32 ns and runs through on the present one, with err_db 0.0731 against 0.0799 with 1 nA, in 916.6 CPU s against 719.0 s (`signoff sim signoff/honpile.toml filter --corner fast_1p32V_70C`, started 2026-12-25, 18:32 UTC, other runs on the machine).

## 9. Fit of the decay from rest

The run starts from rest, so the biquad's output holds, besides the four tones, the decay of its own poles (damping 444 /s, 222 rad/s), which 30 ms of settling had reduced to 0.1% of its start but not removed. measure/tonefit.py now fits that decay at the poles of H(s), a damped sine and cosine, together with the tones, so the fit can start 10 ms after the start. The bench runs 50 ms: 10 ms from rest and 40 ms fitted, whole cycles of all four tones.

The following table gives err_db of one 70 ms run from rest on the clkgen of 165 transistors, saved from 10 ms, fitted over several windows with and without the decay (ngspice on the filter deck of the CI run of 2026-12-25, 14:50 UTC at typical with that clkgen, 2026-12-25, 18:32 UTC, 534.9 CPU s).

| Window (ms) | Tones alone (dB) | Tones and decay (dB) |
|-------------|------------------|----------------------|
| 30 to 70    | 0.1032           | 0.0858               |
| 20 to 60    | 0.2519           | 0.0863               |
| 15 to 55    | 0.2353           | 0.0865               |
| 10 to 50    | 0.4557           | 0.0875               |

With the decay fitted the figure holds within 0.002 dB from 10 ms on, while the tones alone drift by 0.35 dB. The fit over 30 to 70 ms without the decay gives 0.1032 dB, as the CI run did on the former clkgen (CI run of 2026-12-25, 14:50 UTC), so the clkgen of 165 transistors leaves the filter's figure where it was. The 0.017 dB between the two fits of that window is the decay the 30 ms left behind, 4% of the margin of 0.40 dB to the 0.5 dB limit. Refitted with the decay, the CI run's own data (30 to 70 ms) gives 0.0857, 0.0733, 0.0862 and 0.0644 dB at typical, slow 0 C, slow 70 C and fast 70 C, against 0.1032, 0.0844, 0.0827 and 0.0799 dB.

The following table gives the bench of 50 ms at the four corners on the clkgen of 165 transistors, from `signoff sim signoff/honpile.toml filter --corner CORNER` (started 2026-12-25, 18:45 UTC at typical, 19:10 UTC at slow 0 C and fast 70 C, 19:17 UTC at slow 70 C, with other runs on the machine), against the 70 ms bench on the former clkgen in the CI run of 2026-12-25 started at 14:50 UTC. The deck runs the same steps as the 70 ms deck up to 50 ms, since only the start of the saved record and the stop moved, and it ran through at every corner.

| Corner | err_db, 50 ms (dB) | err_db, CI run (dB) | CPU, 50 ms (s) | CPU, CI run (s) |
|--------|--------------------|---------------------|----------------|-----------------|
| typ_1p20V_27C  | 0.0875 | 0.1032 | 398.3 | 680.8 |
| slow_1p08V_0C  | 0.0735 | 0.0844 | 390.6 | 686.2 |
| slow_1p08V_70C | 0.0807 | 0.0827 | 330.1 | 587.2 |
| fast_1p32V_70C | 0.0653 | 0.0799 | 366.6 | 719.0 |

The largest move, 0.016 dB at typical, is under a tenth of the margin of 0.40 dB to the 0.5 dB limit, and the four runs took 1486 CPU s against 2673 s.

## 10. Ideal phases in the filter bench

The filter bench needs clkgen only as the biquad's clock, yet clkgen on transistors needs the step window after every clk edge (Chain integration notes, section 3), which set most of the bench's time points. The bench now takes the eight phases from ideal pulse sources (benches/phases.inc) whose 50% crossings and 10 to 90% times are clkgen's at typical, read in the offset bench's post deck at tt, 1.2 V, 27 C (ngspice, 2026-12-26, 22:41 UTC); the integrators' reset stays off, as clkgen held it with rst_int low, and the deck carries no step window. At typical the first form, with pulses at the full vdd from t = 0, gave err_db 0.0831 dB against 0.0802 dB in the CI run of 2026-12-26, 18:12 UTC, in 141.6 CPU s against 791.5 s (`signoff sim signoff/honpile.toml filter --corner typ_1p20V_27C`, started 2026-12-26, 22:56 UTC, with other runs on the machine). At slow 0 C the same deck stopped with 'timestep too small' on vocm 4.02 us into the supplies' ramp, where the phases stood above vdda. Each phase is now a unit pulse times v(vdda), as clkgen's phases follow the supply, with breakpoints 100 ns apart over the first 100 us, as the step window's start puts them. The table gives that deck at the four corners, run with ngspice on copies of the CI run's filter decks with the new phases (2026-12-26, 23:48 UTC, four runs together with seven others on the eight cores) and fitted with measure/tonefit.py, against the CI run of 18:12 UTC.

| Corner | err_db, ideal phases (dB) | err_db, CI run (dB) | CPU s, ideal phases | CPU s, CI run |
|--------|---------------------------|---------------------|---------------------|---------------|
| typ_1p20V_27C  | 0.0831 | 0.0802 | 125.3 | 780.3 |
| slow_1p08V_0C  | 0.0773 | 0.0718 | 122.9 | 757.1 |
| slow_1p08V_70C | 0.0825 | 0.0733 | 120.6 | 774.5 |
| fast_1p32V_70C | 0.0473 | 0.0684 | 124.1 | 791.5 |

The figure moves by at most 0.021 dB (fast 70 C), under a twentieth of the margin to the 0.5 dB limit, and the four runs take about a sixth of the CPU time. The phases' later edges at the slow corners and their slower ramps are not followed. The same sources were tried in the offset bench's post deck and not taken there (Offset bench notes, section 11).
