# Offset bench notes

## 1. Bench

The offset row reads the residual offset at the macro's pins. Its bench, benches/offset.py, runs two decks of the same mismatch sample one after the other and combines them. Both decks take the corner's header and the cells from signoff, and the script fails if either deck stops, prints an error or leaves no data.

The core deck, benches/offset.sp, simulates the core, the bias, clkgen and the biquad with its OTAs as the load, fed by the thermopile bench model and the vocm source. Both supplies ramp from zero over 20 us and the run starts with `uic`, because the operating point of this set does not converge. The sequencer is left out. clk, en, chop, run and rst_int come from bench sources at vddd levels, with chop toggling 20 ns after each rising clk edge and run and rst_int changing at clk edges 3 and 4. The demodulated preamplifier output (dem_p - dem_n) is read 1 us before each falling clk edge, where the biquad samples at the end of phi1. The clk source is delayed by 1 us, so these reads fall at (k + 0.5) x 156.25 us and the linearized grid of 0.3125 us hits them exactly. The four reads (two chopper periods) before the emf step from 0 to 200 uV at 8.5 periods and the four reads after it, up to the end at 1.96 ms, give the core's gain and its offset at the biquad input (section 14).

The post deck, benches/offset_post.sp, runs clkgen, the bias, the biquad and the post-amplifier with the ADC load, their input held on vocm through the preamplifier's load resistance. It releases the integrators at clk edge 4, runs 42 periods and reads the output 1 us before clk edges 16 to 41, 12 to 37 periods after the release. The output still rings at the biquad's poles there, so measure/offset.py takes the constant of a least-squares fit of a constant plus a decay at the poles of H(s) as the settled output (section 14). The gain of the biquad and the post-amplifier comes from a table of the corners in benches/offset.py (section 12). The biquad input is read half a period before each output read, where the biquad samples it. The mean of its last eight reads (the biquad's kickback into the load resistance) is taken out of the post part, since the core deck carries that kickback through the core's own output.

measure/offset.py combines the two parts with their signs, as below, and prints the figures of the table that follows.

    core_uv     = mean0 / G_core,   G_core = (mean200 - mean0) / 200 uV
    post_uv     = (out0 / G_post - in0) / G_core,   out0 fitted, G_post from the corner's table
    residual_uv = | core_uv + post_uv |

| Figure      | Meaning                                                         | Row    |
|-------------|-----------------------------------------------------------------|--------|
| residual_uv | Magnitude of the input-referred offset of both parts             | offset |
| core_uv     | Signed offset of the core deck at the input                       | none   |
| post_uv     | Signed offset after the demodulator, referred to the input        | none   |
| gain        | G_core x G_post, the gain from the input to the output            | none   |

The post deck draws its mismatch from the sample's seed plus 5000. With the sample's own seed, ngspice would hand the post deck's devices the same sequence of draws as the core deck's, so the two parts would not be independent. signoff numbers the samples of a run from 1 within a block of 10000 seeds, so the shifted seed meets no other sample's seed. Both decks hold their own biquad, with draws of their own, and each part is read where it arises.

## 2. Results

The results of the combined bench, with its settings and CPU time, are given in section 6. The first runs of the core deck alone, on the schematic netlists with `signoff sim signoff/honpile.toml offset --corner CORNER`, are kept below.

| Run                    | Core gain | residual_uv | CPU time |
|------------------------|-----------|-------------|----------|
| tt, 1.2 V, 27 C, no mismatch | 113.96 | 0.19     | 135 s    |
| tt, 1.2 V, 27 C, mismatch sample 1 | 108.22 | 0.29 | 135 s |
| tt, 1.2 V, 27 C, mismatch sample 2 | stopped at 2.81 ms | none | |
| Sample 2 again, with trtol=1 (ngspice by hand) | 121.62 | 0.05 | 166 s |

## 3. Scope

The figure includes the preamplifier's residual after chopping (charge injection and clock feedthrough of the modulator and demodulator, settling of the demodulated square wave), the kickback of the biquad's input branch, and the offsets after the demodulator, of the biquad and post-amplifier OTAs and their switches, which reach the input divided by the core's gain. These offsets had a row of their own, offset_after_demodulator (0.5 uV, 8 samples at typical, not met at 0.19 to 1.66 uV, Filter design notes, section 5). That row and its entry in signoff/pending were removed once the offset row included them. The thermopile's own offset and any thermal EMF are not modelled.

## 4. Failures met

The following failures were met while the bench was written, each with its cause and fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| signoff sim started eight ngspice runs at once | The offset row has samples = 8, so a plain run needs `--samples 0` | Plain runs use `--samples 0 -j 1` |
| The data file held one row for every time point, with garbage after the reads | wrdata writes vectors made with vector() against the current plot's time scale | The reads are copied into a new plot before wrdata |
| Mismatch sample 2 stops with 'Timestep too small' at node vocm at 2.81 ms, a rising clk edge | Not found. A maximum step of 1 us moves the stop to 0.78 ms, also at a clk edge | trtol=1 let the run finish, tried on this sample alone and not yet in the deck. The deck writes no data when the run stops early, so the post script fails on the missing file |
| A first run of 4.25 ms took 186 s of CPU time | clkgen costs about 3 s of CPU time per clk period | Means over 3 chopper periods and a run of 3.21 ms (135 s) |
| With ngspice's own truncation tolerance the core deck stopped with 'timestep too small' on node vocm at 0.3135 ms in sample 1 at typical, 20 ns after clk edge 2, where chop toggles, with reltol 1e-4 and with the chain's tolerances alike, and at 1.876 ms, also at a chop edge, in sample 6 with the chain's. With trtol=1 and the chain's tolerances it stopped sample 8 at typical at 2.657 ms and samples 1 and 2 at fast 70 C at 0.116 and 0.179 ms | Not found; the step window covers the clk edges, and the fast stops fall just after its first 100 us | The deck keeps trtol=1 with signoff's reltol of 1e-4, which ran every sample at every corner (section 6) |
| The post deck stopped with 'timestep too small' on node vocm at 0.109 and 0.114 ms in samples 1 and 2 at ss, 1.08 V, 0 C, and with trtol=1 at 0.107 ms in sample 1 | The stops fall just after the window's 100 us of short steps from the start; the cause is not found | The post deck keeps its steps within 100 ns up to 400 us with a fifth window source; sample 1 then ran through at that corner |
| In the CI run of 2026-12-25 started at 08:25 UTC (commit b96b8d5) the post deck of sample 1 at ff, 1.32 V, 70 C stopped with 'timestep too small' on node vocm at 78.16 us, just after the first falling clk edge, so the offset row had no figure for that sample; the other 31 runs went through | Not found; the deck alone stops at the same instant (ngspice on the deck of that run, 2026-12-25, 10:08 UTC), and passes it with reltol 1e-4, with abstol 1e-10, with trtol=1 or with 1 TOhm shunts | benches/offset.py runs a post deck that stopped on a time step once more with abstol 1e-10, as the model bench does with its chain |
| In sample 2 at ss, 1.08 V, 0 C the post deck's output sat at -4.68 mV before the step and settled to a gain of only 3.93 in the 10 ms after it, which gave residual_uv 10.53 uV (ota cell with its continuous-time CMFB) | The sense pairs of the old CMFB, which leave their linear range near 70 mV, with the OTAs' mismatch at this corner | Fixed by the switched-capacitor CMFB (Filter design notes, section 6): the same sample gives post_uv -0.09 uV and residual_uv 1.76 uV (section 6) |

## 5. Input current at the fast corner

The residual offset at ff, 1.32 V, 70 C was 14.5 to 16.3 uV in all eight samples, and it fell below 0.1 uV with vdda at 1.08 V. It came from a DC current into the input pins. The thermopile model carries its 75 kOhm on inp alone (cold end on vtp), so a current into inp is an input voltage that chopping cannot tell from the signal. The current was read as (v(vtp) - v(inp)) / 75 kOhm from the operating point of the core and the bias with the modulator held in one state and the emf at zero, first for the whole core and then for the modulator and the preamplifier apart. A positive figure is a current drawn out of inp by the macro. The table below gives the results.

| Circuit at ff, 1.32 V, 70 C            | Current from inp | Input error |
|----------------------------------------|------------------|-------------|
| Core, modulator PMOS 6u, dummies 3u    | +204 pA          | 15.3 uV     |
| Modulator alone                        | +283 pA          |             |
| Modulator with its NMOS removed        | +267 pA          |             |
| Modulator with its PMOS removed        | +17 pA           |             |
| Preamplifier alone                     | -80 pA           |             |

The PMOS of the modulator draw the current, and it changes little with temperature (190 pA at ff, 1.32 V, 0 C), so it is gate tunnelling of the switches that are on, not junction leakage. Their gates sit at vss while their channels sit at the input common mode, which is vtp = 0.91 V at 1.32 V and 0.68 V at 1.08 V, so the current rises steeply with vdda. The preamplifier's input pair adds a smaller current of the other sign. The modulator PMOS were therefore made narrower, which trades tunnelling against switch resistance and so against noise. The next table gives the current at each width and the preamplifier noise at the slow, hot corner, where it is largest.

| PMOS switch / dummy | ff 1.32 V 70 C | ff 1.08 V 70 C | ss 1.08 V 70 C | tt 1.2 V 27 C | ss 1.08 V 0 C | preamp_nv, ss 1.08 V 70 C |
|---------------------|----------------|----------------|----------------|---------------|---------------|---------------------------|
| 6u / 3u             | +204 pA        | -1 pA          | -41 pA         | -2 pA         |               | 66.8 nV/rtHz              |
| 3u / 1.5u           | +67 pA         | -41 pA         | -28 pA         | -20 pA        | -12 pA        | 68.3 nV/rtHz              |
| 2.5u / 1.25u        | +44 pA         | -48 pA         | -25 pA         | -24 pA        | -12 pA        | 68.8 nV/rtHz              |
| 2u / 1u             | +21 pA         | -54 pA         | -23 pA         | -27 pA        | -12 pA        | 69.7 nV/rtHz              |

The 2.5u switch with 1.25u dummies was taken: it keeps the current within 50 pA (3.7 uV) at every corner and at the fast, hot corner at 1.08 V, and leaves 1.2 nV/rtHz of noise margin. At 2u the noise would come within 0.4 nV/rtHz of its limit. The currents come from operating points of scratch decks (ngspice 45, 2026-12-24), and the noise from `signoff sim signoff/honpile.toml noise --corner CORNER` on the schematic. The residual that remains is the preamplifier's gate current of about -25 pA (-1.9 uV) at most corners, which scales with the input pair's area. That area sets the pair's flicker noise at 3.2 kHz, so it was left as it is.

The offset bench at ff, 1.32 V, 70 C with no mismatch gave 3.51 uV after the change against 15 uV before it (`signoff sim signoff/honpile.toml offset --corner fast_1p32V_70C --samples 0`, 2026-12-24, schematic core).

## 6. Combined bench: settings, CPU time and results

Before the combined bench the offset row read the core deck alone, with trtol=1 and signoff's reltol of 1e-4, in 32 runs of 2.9 ms (218 CPU minutes in the CI run of 2026-12-24, 23:17 UTC), and the post deck ran 8 runs of 11.5 ms at typical for its own row (19 CPU minutes). trtol=1 had been set when the default stopped a sample at a clk edge (section 4), before the step window existed. Three settings of the core deck were compared at typical on the same seeds, with the extracted core:

- A, the deck as it was: trtol=1 and reltol 1e-4.
- B, the chain bench's tolerances (reltol 1e-3, chgtol 1e-13, abstol 1e-11, 1 TOhm shunts) with ngspice's own trtol.
- C, the chain bench's tolerances with trtol=1.

The runs were made with `signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C -j 1`, A on commit 767b218 (started 2026-12-25, 06:01 UTC), B and C on the combined bench (started 06:14 and 06:58 UTC). C of samples 1, 6 and 8 was run by hand with ngspice and benches/offset.py on the decks that the bench writes, and the C run was stopped after sample 3. The table gives the core part's signed offset and the CPU time of the core deck alone.

| Sample | A: core_uv | A: CPU s | B: core_uv | B: CPU s | C: core_uv | C: CPU s |
|--------|------------|----------|------------|----------|------------|----------|
| 1 | -1.6246 | 375.0 | stopped at 0.3135 ms | | -1.6243 | 118.3 |
| 2 | -1.6730 | 338.3 | -1.6731 | 84.3 | -1.6727 | 149.3 |
| 3 | -1.7771 | 326.6 | -1.7772 | 84.0 | -1.7777 | 141.8 |
| 4 | -1.8130 | 287.6 | -1.8131 | 75.5 | not run | |
| 5 | -1.7836 | 276.9 | -1.7841 | 83.0 | not run | |
| 6 | -1.6968 | 282.9 | stopped at 1.876 ms | | -1.6977 | 119.2 |
| 7 | -1.7256 | 295.1 | -1.7263 | 76.0 | not run | |
| 8 | -1.7504 | 276.8 | -1.7500 | 77.2 | stopped at 2.657 ms | |

Where B and C ran through, they moved core_uv by at most 0.0009 uV, against a tenth of the margin at typical of 0.82 uV (limit 10 uV, largest value 1.81 uV). But both stop samples with 'timestep too small' on node vocm (section 4): B two of eight at typical, C one of four at typical and both samples run at fast 70 C, at 0.116 and 0.179 ms (`--corner slow_1p08V_0C,fast_1p32V_70C --samples 2`, started 07:00 UTC). Only A has run every sample at every corner (the CI run above), so the core deck keeps A, and the CPU time of the core deck is not reduced.

The post deck changed in two ways. The input step and the gain reads come after the offset reads, so they leave the offset reads as they were. The short steps up to 400 us were added after samples 1 and 2 stopped at slow 0 C (section 4). On the same seed at typical (sample 2, seed 5002) post_uv was 0.1878 uV without them and 0.1877 uV with them.

The post parts at typical, from runs B (samples 2 to 8, without the short steps to 400 us) and C (sample 1), are given below, with the residual that they give with the core part of A of the same sample.

| Sample | post_uv | G_post | CPU s, post deck | core_uv (A) | residual_uv |
|--------|---------|--------|------------------|-------------|-------------|
| 1 | 0.0201 | 9.686 | 311.5 | -1.6246 | 1.6045 |
| 2 | 0.1878 | 9.653 | 228.6 | -1.6730 | 1.4852 |
| 3 | 0.5221 | 9.654 | 242.1 | -1.7771 | 1.2550 |
| 4 | 0.0349 | 9.659 | 268.3 | -1.8130 | 1.7781 |
| 5 | -0.0206 | 9.660 | 252.9 | -1.7836 | 1.8042 |
| 7 | -0.5532 | 9.693 | 203.1 | -1.7256 | 2.2788 |
| 8 | -0.1159 | 9.629 | 230.7 | -1.7504 | 1.8663 |

Sample 6 has no post part at typical, because its core deck stopped in run B and run C was stopped before it. At slow 0 C (core deck C, post deck with the short steps) sample 1 gave core_uv -1.6374, post_uv -1.2755 and residual_uv 2.913 uV. Sample 2 gave core_uv -1.6703 and post_uv -8.859, so residual_uv 10.53 uV, above the 10 uV limit. In that sample the post deck's output was -4.68 mV before the step and still rose by about 0.25 mV per clk period 10 ms after it, so its measured gain was 3.93 against 9.65 in the typical samples. The biquad or the post-amplifier of that sample settled far more slowly at this corner, which the old post deck never ran. These runs were made on the ota cell with its continuous-time CMFB. With the switched-capacitor CMFB (Filter design notes, section 6) the bench gave the figures below at slow_1p08V_0C for samples 1 and 2 (`signoff sim signoff/honpile.toml offset --corner slow_1p08V_0C --samples 2 -j 2`, started 2026-12-25, 07:51 UTC, on the merged design with RB at 184 um). Samples 3 to 8 were not run at this corner before CI.

| Sample | core_uv | post_uv | residual_uv | CPU s, core deck | CPU s, post deck |
|--------|---------|---------|-------------|------------------|------------------|
| 1 | -1.6304 | 0.5596 | 1.0708 | 336.1 | 335.4 |
| 2 | -1.6755 | -0.0871 | 1.7625 | 353.0 | 317.2 |

The combined bench as committed (core deck A, post deck with the short steps to 400 us) ran at fast 70 C with two samples (`signoff sim signoff/honpile.toml offset --corner fast_1p32V_70C --samples 2 -j 2`, started 2026-12-25, 07:21 UTC) and at slow 70 C with two samples (`--corner slow_1p08V_70C --samples 2 -j 1`, started 07:34 UTC), and gave the figures below.

| Corner | Sample | core_uv | post_uv | gain | residual_uv | CPU s, core deck | CPU s, post deck |
|--------|--------|---------|---------|------|-------------|------------------|------------------|
| fast_1p32V_70C | 1 | -5.2878 | -0.1947 | 1281.2 | 5.4825 | 330.5 | 315.6 |
| fast_1p32V_70C | 2 | -5.4267 | -0.6734 | 1269.6 | 6.1001 | 350.1 | 312.1 |
| slow_1p08V_70C | 1 | -0.6393 | 0.1521 | 1230.1 | 0.4872 | 302.1 | 292.5 |
| slow_1p08V_70C | 2 | -0.6831 | -0.6653 | 1212.2 | 1.3484 | 294.7 | 293.8 |

The core part at fast 70 C is lower than the 6.33 to 6.86 uV of the CI run of 2026-12-24, 23:17 UTC, which was made before the bias resistor RB was changed. The post deck ran through in all four runs.

The combined bench costs more than the two benches before it, not less. A run now holds the core deck of A (277 to 375 CPU s at typical, up to 482 s at fast 70 C in the CI run) and the post deck of 22.2 ms (203 to 338 s), which now runs at every corner in place of typical alone. That is about 480 to 800 s a run, 260 to 420 CPU minutes for the 32 runs, against 237 before. The CPU times above come from runs that shared the eight cores with up to seven other ngspice processes, so they vary by about a fifth. The core deck would cost about a third with B or C, if the stops on vocm at chop edges and in the start-up were removed, and that lever remains open. A post deck of 11.4 ms that reads the gain from a twin of the biquad, the post-amplifier and a second bias cell with a constant 20 mV input, settling together with the offset in place of a step after it, took 290 CPU s against 311.5 s for the step deck on the same seed at typical (ngspice by hand on a scratch deck, started 2026-12-25, 07:34 UTC), since the twin doubles the filter's devices. It is no lever, and was not taken.

## 7. CI time of the combined bench

In the CI run of 2026-12-25 started at 08:25 UTC (commit b96b8d5) the 32 runs of the combined bench took from 08:42 to 09:54 UTC on the eight cores, about 14.5 minutes each, half in the core deck and half in the post deck, and make check came within minutes of CI's 120. The core deck therefore runs first on the chain bench's tolerances (setting B of section 6, 75 to 84 CPU s against 277 to 375 s at typical, core_uv within 0.001 uV of setting A where both ran), and a sample whose run stops on a time step runs again on setting A, which ran all 32 samples in that CI run. The post deck runs once more with abstol 1e-10 when it stops (section 4). The bench with both retries was run at typical for samples 1 and 2 (`signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C --samples 2 -j 2`, started 2026-12-25, 10:19 UTC); Sample 1 stopped on setting B and ran again on setting A, and sample 2 ran on setting B in 111 CPU s and gave residual_uv 1.8468 uV against 1.8467 uV on setting A in the CI run. Setting B was not run at the other corners before the next CI run.

Two cheaper post decks were tried on the post decks of the CI run of 2026-12-25 started at 08:25 UTC (commit b96b8d5), run alone with ngspice on 2026-12-25 between 12:25 and 12:40 UTC.

- Ideal phase sources in place of clkgen, with clkgen's non-overlap and inner-phase timing at typical: 138 to 143 CPU s a deck against 359 to 467 s in the CI run (other runs shared the machine in both cases), but out_mv moved from -0.223 to -0.009 mV at typical sample 2, from 3.500 to 3.008 mV at fast 70 C sample 3 and from -1.261 to +0.914 mV at slow 0 C sample 5, up to 1.9 uV at the input. The offset after the demodulator depends on the phases' edges as clkgen makes them, so the post deck keeps clkgen.
- The startup window of the post deck thinned from breakpoints every 100 ns to breakpoints 100 ns apart in the first 300 ns of every 1.6 us between 100 and 400 us. The first 0.5 ms of the typical deck took 49.8 CPU s against 104.0 s with the old window, the two runs made at different times with other runs on the machine. At slow 0 C samples 2 to 8 ran through with out_mv within 0.0007 mV of the CI run's (0.0006 uV at the input), in 340 to 374 CPU s against 430 to 516 s in the CI run, with other runs on the machine in both cases. Sample 1 stopped with 'timestep too small' on vocm at 7.1875 ms, a clk edge, where the CI run's deck had run through; its rerun with abstol 1e-10, as the bench makes it, ran through in 319 CPU s with out_mv 0.669 mV against 0.679 mV (0.01 uV at the input). The window is kept, with the rerun to catch such stops; the cause of the stops on vocm is not found (signoff/pending, slow_corner_stops).

The stops on vocm of both decks were found to come from Newton iterates of the kit's MOS model running to NaN on steps that span clkgen's switching (Chain design notes, section 3). Both decks now take the solver settings of every transient bench (benches/solver.inc) with the step window, and each runs once: the core deck no longer starts on the chain bench's tolerances and falls back to trtol=1, and the post deck no longer runs again with abstol 1e-10. At typical with two samples (`signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C --samples 2 -j 1`, started 2026-12-25, 19:03 UTC) residual_uv is 2.3063 and 2.0947 uV against 1.6462 and 1.8539 uV in the CI run of 14:50 UTC, almost all of it from the post deck (Chain design notes, section 3), in 498 and 542 CPU s against 619 and 361 s.

## 8. The bench on the clkgen of 165 transistors

clkgen lost 30 of its 195 transistors and two of its nine capacitors (clkgen and sequencer design notes, section 1), and both decks hold it. The following table compares the bench with no mismatch at typical before and after, the two runs made at the same time on a shared machine (`signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C --samples 0`, started 2026-12-25, 18:17 UTC, on commit 63616f3 for the former clkgen and on the clkgen of 165 transistors).

| clkgen | core_uv (uV) | post_uv (uV) | gain | residual_uv (uV) | Core deck (CPU s) | Post deck (CPU s) |
|--------|--------------|--------------|------|------------------|-------------------|-------------------|
| 195 transistors | -1.7409 | -0.0002 | 1020.3 | 1.7411 | 96.6 | 286.8 |
| 165 transistors | -1.7513 | -0.0003 | 1020.4 | 1.7517 | 87.4 | 262.2 |

The residual offset moved by 0.011 uV, under a tenth of its margin of 8.26 uV to the 10 uV limit, and the bench took 9% less CPU time.

Both decks place xclk before the blocks under test, and ngspice draws the mismatch of each device in the order of the instances, so a change in clkgen's device count hands every later device other draws. Samples 1 and 2 at typical on the new clkgen gave residual_uv 2.1246 and 1.5976 uV against 1.6462 and 1.8539 uV in the CI run of 2026-12-25, 14:50 UTC, with core gains of 133.7 and 127.8 against 137.6 and 136.9 (`signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C --samples 2`, started 2026-12-25, 18:02 UTC, on interlock capacitors of 1.35 pF). These are other mismatch samples of the same design, not a change of it; the row is judged over the eight samples of each corner. Both core decks of that run ran through on setting B, in 93.9 and 92.0 CPU s, and the post decks took 293.7 and 274.5 CPU s against 303.0 and 262.7 s in the CI run.

## 9. The post deck's offset against the step window

The offset after the demodulator comes from the charge that the switches of the biquad and the post-amplifier inject at each phase edge, and the post deck resolves it only as finely as its steps at the clk edges, because the charge tolerance of the common settings (0.1 pC) is larger than the charges that make the offset. The figures below are the post deck of typ_1p20V_27C sample 1; the first is from the CI run of 2026-12-25, 20:15 UTC, the others from its deck as `signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C --samples 6` wrote it (started 2026-12-26, 00:56 UTC), run with ngspice on copies with the window or the tolerance changed, with other runs sharing the cores.

| Step window, settings | Output (mV) | CPU s |
|-----------------------|-------------|-------|
| 2 ns over the first 32 ns after each clk edge (CI run of 20:15 UTC) | 0.7959 | 338.6 |
| 1 ns over the first 32 ns | 0.0593 | 425.0 |
| 1 ns, and 0.5 ns from 4 to 20 ns after each rising edge (the window now) | -0.0133 | 481.1 |
| The window now with a charge tolerance of 0.01 pC | 0.0504 | 537.5 |

Referred through the post deck's gain, the output of 0.80 mV was 0.77 uV at the input, and it is within 0.07 uV of zero on the finer windows and the tighter tolerance. The 2 ns window of that CI run therefore added up to about 1 uV to post_uv: on the window now, samples 1 to 6 at typical give post_uv -0.012, 1.803, -1.260, -0.081, 0.987 and 0.471 uV against 0.765, 1.398, -0.816, 0.488 and 1.976 uV (sample 6 stopped) in that run, and residual_uv 1.710, 0.017, 3.053, 1.887, 0.752 and 1.342 uV. The core decks, whose chop edges the bench puts 20 ns after the clk edge, move by at most 0.002 uV. From the 1 ns window to the window now, the output of sample 1 moves by 0.07 mV, 0.07 uV at the input, within a tenth of the offset row's margin. The stretch row (at most 3 uV) is missed at typical by sample 3 (3.053 uV) on the window now, as it was at fast 70 C before; the offset row (at most 10 uV) is met.

## 10. Settling of the post deck's reads

The post deck of typ_1p20V_27C samples 1 and 2, as signoff wrote it, was run with ngspice on copies that read the output and the biquad input at every clk period (2026-12-26, from 16:51 UTC, other runs on the machine). Over the eight offset reads at zero input the output of sample 2 stays within 0.01 mV, and that of sample 1 still rises from -0.047 to 0.018 mV, 0.06 uV at the input. The output after the 10 mV step has not settled: in sample 1 it rises from 76.3 to 79.6 mV over the eight gain reads, 62 to 69 periods after the step, still by about 0.4 mV a period, while the biquad input holds 10.001 mV from the first period on. The gain of the post part therefore reads low, by an amount that these runs do not give, and post_uv reads high in magnitude by the same factor, which errs on the side of the limit. The following table gives post_uv of the same runs with both windows of eight reads moved to an earlier delay after the release and after the step, which would shorten the deck.

| Reads, periods after release and step | post_uv, sample 1 | post_uv, sample 2 |
|---------------------------------------|-------------------|-------------------|
| 62 to 69 (the bench)                  | -0.012            | 1.803             |
| 54 to 61                              | -0.100            | 1.927             |
| 46 to 53                              | -0.238            | 2.121             |
| 38 to 45                              | -0.456            | 2.436             |

Earlier reads move post_uv by 0.1 uV and more, so the deck keeps its length of 22.2 ms. These copies still carried the 0.5 ns breakpoints after rising clk edges, which the post deck has left out since commit f67b8fd; on the present deck the same two samples give post_uv 0.0572 and 1.7412 uV (Chain integration notes, section 3).


## 11. Ideal phases in the post deck, and the spread of the post part

The post deck holds clkgen on transistors only as the clock of the biquad and the post-amplifier, and clkgen needs the step window, so ideal phase sources were tried once more (benches/phases.inc, clkgen's edges at typical, Filter design notes, section 10). On copies of the post deck of typ_1p20V_27C sample 3 of the CI run of 2026-12-26, 18:12 UTC (ngspice, 2026-12-26, from 22:41 UTC, other runs on the machine) the output at zero input came out as follows. Where clkgen is left out, the devices after it take other mismatch draws (section 8), so the first comparison keeps clkgen in the deck with its phase outputs on dummy nodes, and the DUT on the ideal phases.

| Post deck, typ_1p20V_27C sample 3 | Output (mV) | CPU s |
|-----------------------------------|-------------|-------|
| clkgen drives the phases (CI run of 18:12 UTC) | -1.2929 | 502.1 |
| ideal phases, clkgen kept on dummy outputs, step window | -1.3801 | 857.9 |
| ideal phases, clkgen left out, no step window (other draws) | -0.5411 | 77.1 |

The last deck was then run as the offset bench at typical (`signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C`, started 2026-12-26, 22:56 UTC, eight samples sharing the cores), with post deck outputs of -1.170, -4.158, -0.541, 1.053, 1.204, 1.036, -5.354 and -1.338 mV in 139 to 155 CPU s a deck, post_uv from -5.14 to 1.14 uV and residual_uv up to 6.887 uV (sample 7). Copies of samples 2, 3 and 7 of that run with clkgen instanced after the blocks under test, so that these take the same draws as in the deck without clkgen, and with the step window, give the table below (ngspice, 2026-12-26, from 23:06 UTC, up to ten runs on the eight cores).

| Phases and steps, same draws | Sample 2 (mV) | Sample 3 (mV) | Sample 7 (mV) |
|------------------------------|---------------|---------------|---------------|
| clkgen on transistors, step window | -6.0077 | not run | -6.9259 |
| ideal, step window | not run | -0.4846 | -5.1953 |
| ideal, 0.5 ns breakpoints around the phase edges only | not run | -0.5040 | -5.2352 |
| ideal, no window, charge tolerance 1e-15 C | not run | -0.5147 | -5.2828 |
| ideal, no window, charge tolerance 1e-14 C | not run | -0.5186 | -5.2913 |
| ideal, no window | -4.1575 | -0.5411 | -5.3542 |

On the ideal phases the steps move the output by at most 0.16 mV. The phases themselves move it by 0.09 mV in sample 3 of the CI run's draws, but by 1.73 mV in sample 7 and 1.85 mV in sample 2 of these draws, about 1.7 uV at the input, and the ideal phases give the smaller magnitude. The phases' edges as clkgen's small drivers make them (phi1 comes from an inverter of 0.6/0.13 um and 0.3/0.13 um) matter to the switches' charge, and the ideal sources do not reproduce them, so the post deck keeps clkgen on transistors, as it did after the first try (section 7).

The same runs show that the post part spreads more than the bench's eight samples tell. With clkgen on transistors, samples 2 and 7 of these draws give post_uv -6.07 and -6.64 uV at typical, and with the core parts of the same samples (unchanged by the order of the post deck's instances) residual_uv 7.89 and 8.38 uV (measure/offset.py on the copies' data), against 0.08 and 0.34 uV for the same samples in the CI run. In that CI run the core part at fast 70 C lay between -5.5 and -5.9 uV in every sample, where a post part of -6 uV would have taken the residual over the 10 uV limit. With the extracted junction areas taken as they are (Chain integration notes, section 11) the core part there is -2.5 to -2.6 uV in the two samples run, and the same post part would give about 9 uV, within the limit by a tenth. The offset row is met on the draws that the bench takes; it is not shown to hold for the macro's spread (signoff/pending, offset_post_spread).

With the core's fingers merged and its extracted junctions taken as they are, the bench at typical gives core_uv 0.747 to 0.838 uV, post_uv -1.298 to 2.096 uV (the post decks are unchanged, as they hold no core) and residual_uv 0.493 to 2.919 uV, largest in sample 7 (`signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C -j 7`, started 2026-12-27, 00:07 UTC), against core_uv -1.82 to -1.70 uV and residual_uv 0.08 to 3.09 uV in the CI run of 2026-12-26, 18:12 UTC. The core decks took 82 to 101 CPU s against about 141 s in that CI run, with up to twelve runs on the eight cores in both.


## 12. clkgen's output gates on ideal inputs, and the post deck without its step

The post deck with clkgen on transistors took about 1000 CPU s a run on the machine of 2026-12-27 (Intel Xeon at 2.0 GHz, eight runs on eight cores), about 2.2 times the 471 s of the CI run of 00:26 UTC, whose machine was faster. Two ways to shorten it were tried.

**clkgen's output gates on ideal inputs (tried, not taken).** The phases' edges as clkgen's gates drive them had moved the output away from ideal sources (section 11), so a copy of the post deck kept clkgen's output stages on transistors, as the cell draws them (the NOR and inverter of phi1 and phi1_n, the NAND and inverter of phi1e and phi1e_n, the same for phase 2, the interlock inverters with their capacitors and the chop latch's pass gates as loads, with their wire loads), and drove their inputs g1, t1, g2 and t2 from ideal ramps at vdda, timed as clkgen's at each corner in the same deck (50% crossings and 10 to 90% times read in the ninth clk period); en_a, rst and hold came from ideal sources as well, and the step window was left out. The reference was the same deck with clkgen on transistors instanced after the blocks under test, so that both take the same draws (checked on the delvto of three of their devices, equal to ten digits). At typical (ngspice on scratch copies, 2026-12-27, from 04:36 UTC):

| Post deck, typ_1p20V_27C, seed | clkgen on transistors (mV) | output gates on ideal inputs (mV) | CPU s, clkgen / gates |
|--------------------------------|----------------------------|-----------------------------------|-----------------------|
| 5001 | -1.0647 | -0.7730 | 1049 / 289 |
| 5002 | -6.0077 | -4.7779 | 1005 / 209 |
| 5003 | -1.4105 | -0.1652 | 1019 / 208 |
| 5004 |  2.4681 |  1.5724 | 1028 / 222 |
| 5005 |  1.1952 |  0.5350 |  999 / 212 |
| 5006 |  1.1731 |  0.9775 | 1018 / 214 |
| 5007 | -6.9259 | -4.8061 |  989 / 210 |

The gates on ideal inputs cut the deck's CPU time to a fifth, but the output moved by 0.20 to 2.12 mV, about 0.2 to 2 uV at the input, smaller in magnitude in all seven samples. It is not a start-up effect: with reads in every clk period, the difference in seed 5007 stays at 2.1 mV from the offset reads to the end of the run after the step. The phases of the two decks differ by up to 2.2 ns in their 50% crossings (phi1 rises 47.3 ns after the clk edge with clkgen in seed 5007, 49.5 ns with the gates on the timing of seed 5001) and by up to a factor of two in their 10 to 90% times (phi1 rises in 1.76 ns and 0.87 ns). The offset after the demodulator therefore depends on the phases' edges at the nanosecond level, and so on clkgen's own mismatch, which fixed timing leaves out. The post deck keeps clkgen on transistors.

Copies of the same decks with the gates on ideal inputs, run to 262 clk periods at zero input for seeds 5002, 5005 and 5007, show how far the bench's reads 62 to 69 periods after the release lie from the settled output: -4.778 against -5.005 mV, 0.535 against 0.600 mV and -4.806 against -4.629 mV, under 0.23 uV at the input. A second-order recursion fitted by least squares to windows of 22 to 42 early reads did not predict the settled value: it missed it by up to 1.4 mV, and far more where its poles came out at 1, so the reads stay where they are.

**The step taken out of the post deck (taken).** The post deck read the gain of the biquad and the post-amplifier from a 10 mV step after its offset reads and eight reads as long after it, which took the second half of its 22.2 ms. That gain only refers the output offset to the biquad input, and mismatch moves it by about 1%: 7.742 to 7.812 over seven samples at typical with clkgen on transistors (7.749 to 7.801 for the same draws with the gates on ideal inputs), and 7.508 and 7.597 at slow 0 C, 7.644 and 7.699 at slow 70 C and 7.700 and 7.742 at fast 70 C for seeds 5001 and 5002 on the post deck with the step, as the bench ran it (ngspice on copies, 2026-12-27, from 05:15 UTC, 921 to 1000 CPU s a deck). post_uv moves by the same fraction, about 0.1 uV on the largest post part seen (-6.64 uV). The deck now ends after its offset reads, at 11.4 ms, and benches/offset.py gives measure/offset.py the gain of the corner from the table in it, the mean of the step reads at that corner; the runs of the table are named beside it. Up to its last read the deck is the one before, with the same draws and sources: at slow 0 C and fast 70 C for seed 5001 the deck without the step gives out_mv -0.843175 and 0.474555 mV and biquad inputs of 0.0115 and -0.4183 uV, the same to the last digit as the deck with the step, in 501 and 546 CPU s against 942 and 1000 s (ngspice on copies, 2026-12-27, from 05:23 UTC, with other runs on the machine).

In the CI run of 2026-12-27, 05:36 UTC (commit c30f0b0) the bench gave residual_uv 0.49 to 2.93 uV at typical, 0.16 to 1.49 uV at slow 0 C, 0.62 to 2.47 uV at slow 70 C and 0.54 to 3.86 uV at fast 70 C, ranges within 0.02 uV of those of the CI run of 00:26 UTC at each corner; the post decks took 619 to 685 CPU s and the core decks 185 to 237 s on that run's slower machine (README, section 5).

## 13. The post deck started from its operating point

The post deck ramps both supplies from zero and starts with `uic`, so its first 0.7 ms carry the window's start-up breakpoints (every 100 ns over the first 100 us, and groups 100 ns apart every 1.6 us from 100 to 400 us). Copies of the post decks of sample 1 at the four corners from the CI run of 2026-12-27, 11:24 UTC were run with ngspice (2026-12-27, from 13:56 UTC, four runs at a time on the eight cores) with the supplies, en and run at their full values from the start and an operating point in place of `uic`. The operating point converged at every corner.

| Corner, sample 1 | out_mv, CI run | CPU s, CI run | From the operating point, without the start-up breakpoints: out_mv, CPU s | The same, with the breakpoints from 100 to 400 us: out_mv, CPU s |
|------------------|----------------|---------------|---------------------------------------------------------------------------|-------------------------------------------------------------------|
| typ_1p20V_27C    | 0.0593061      | 623.5         | 0.0561435, 451.9                                                          | 0.0566934, 518.1                                                  |
| slow_1p08V_0C    | -0.843175      | 560.2         | -0.84694, 430.3                                                           | -0.847295, 529.3                                                  |
| slow_1p08V_70C   | -0.511182      | 499.1         | -0.457149, 456.5                                                          | -0.457098, 544.1                                                  |
| fast_1p32V_70C   | 0.474555       | 519.0         | stopped at 0.3198 ms, 'timestep too small', 'trouble with node vocm'      | 0.521364, 580.5                                                   |

Without the breakpoints the deck stopped at fast 70 C 7.3 us after the rising clk edge at 0.3125 ms, the instant where a chain deck with a largest step of 5 us had stopped (Chain integration notes, section 10). With them it ran through, but the CPU times, which compare only roughly with those of CI's fuller machine, fell by 6 to 17% at typical and slow 0 C and rose by 9 to 12% at the 70 C corners, and the output moved by up to 0.054 mV (0.05 uV at the input) at the 70 C corners. The post deck keeps its ramps and `uic`.

## 14. Shorter decks: the core deck's means, and the post deck's settled value fitted

Both decks were cut for CI time (Chain integration notes, section 13).

The core deck's output has settled by its sixth read: on the reads of all 32 runs of the CI run of 2026-12-27, 11:24 UTC (2.9 ms, step at 12.5 periods), means over reads 6 to 9 at 0 uV and the four reads after the step give offsets within 0.0023 uV of the bench's six-read means. The deck now takes its step at 8.5 periods and ends at 1.96 ms, with four reads in each mean (benches/offset.sp, benches/offset.py).

The post deck's output was not settled at its eight reads 62 to 69 periods after the integrators' release. Copies of the post decks of that CI run were run with ngspice with a read every period: eight to 73 periods (2026-12-27, from 16:32 UTC) and six to 180 periods (from 16:57 UTC), up to eight runs on the eight cores. The output rings at the biquad's poles and still moves by up to 0.014 mV a period at the old reads, and in fast 70 C sample 2 it still rises by 0.005 mV every ten periods at 170 periods, so even the mean over 166 to 173 periods, the reference below, is not final there. The post deck now runs 42 periods, reads the output 12 to 37 periods after the release, and measure/offset.py takes the constant of a least-squares fit of a constant plus a decay at the poles of H(s), exp(-222 t) (a cos(222.06 t) + b sin(222.06 t)); the biquad input is the mean of its last eight reads, as before.

| Post deck (run to 180 periods) | Output, periods 166 to 173 (mV) | Mean of reads 62 to 69, minus it (mV) | Fit over reads 12 to 37, minus it (mV) |
|--------------------------------|---------------------------------|---------------------------------------|----------------------------------------|
| typ_1p20V_27C sample 1         | 0.1677                          | -0.1084                               | -0.016                                 |
| typ_1p20V_27C sample 2         | 1.6130                          | +0.1095                               | -0.062                                 |
| typ_1p20V_27C sample 3         | -1.3378                         | +0.0449                               | -0.011                                 |
| slow_1p08V_0C sample 1         | -0.6991                         | -0.1440                               | -0.019                                 |
| slow_1p08V_70C sample 1        | -0.3353                         | -0.1759                               | -0.011                                 |
| fast_1p32V_70C sample 2        | 1.6859                          | +0.1962                               | -0.165                                 |

On these six runs the fit on the shorter deck comes closer to the late output than the old reads did (at most 0.165 mV against 0.196 mV, and 0.073 against 0.138 mV rms); 0.2 mV at the output is about 0.19 uV at the input at typical. The fit's reference is a mean of reads, not a settled value, and the slow drift that remains in fast 70 C sample 2 lies in neither estimate. The fit was chosen on these runs, which are copies of CI's decks, so it is not shown on other draws. With the poles left free the fit was less stable (up to 0.48 mV off over reads 4 to 36 periods after the release), and fits at the poles of H(s) that started 4 or 8 periods after the release came up to 0.27 and 0.21 mV off. In the CI run of 2026-12-27, 17:35 UTC (commit db6112d) the offsets moved by -0.19 to +0.40 uV against the run of 11:24 UTC, most at fast 70 C, where the post parts of samples 2 and 4 fell by 0.37 and 0.40 uV; sample 2 there is the run of the table, whose old reads were 0.196 mV high and whose fit is 0.165 mV low. The offset row reads 0.16 to 4.08 uV over the 32 runs (at most 10 uV), and the 3 uV stretch row is still missed at fast 70 C by three samples. In that run the core decks took 108 to 152 CPU s and the post decks 283 to 395 s, against 149 to 226 s and 491 to 591 s at 11:24 UTC. The fit's rms residual, which the bench prints, was 0.31 to 4.71 uV at the output over the 32 runs; the largest, in slow 70 C sample 2, is a run not among the six above, so there the fit is not checked against a late output.
