# Offset bench notes

## 1. Bench

benches/offset.sp simulates the core, the bias, clkgen and the biquad with its OTAs as the load, fed by the thermopile bench model and the vocm source. Both supplies ramp from zero over 20 us and the run starts with `uic`, because the operating point of this set does not converge. The sequencer is left out. clk, en, chop, run and rst_int come from bench sources at vddd levels, with chop toggling 20 ns after each rising clk edge and run and rst_int changing at clk edges 3 and 4.

The demodulated preamplifier output (dem_p - dem_n) is read 1 us before each falling clk edge, where the biquad samples at the end of phi1. The clk source is delayed by 1 us, so these reads fall at (k + 0.5) x 156.25 us and the linearized grid of 0.3125 us hits them exactly. measure/offset.py averages the last 6 reads (3 chopper periods) before the emf step from 0 to 200 uV and the last 6 reads of the run, and reports

    residual_uv = | mean0 / ((mean200 - mean0) / 200 uV) |

so the core's gain comes from the same run and sample. A gain of the wrong sign is an error.

## 2. Results

The following figures are from the schematic netlists with `signoff sim signoff/honpile.toml offset --corner CORNER`.

| Run                    | Core gain | residual_uv | CPU time |
|------------------------|-----------|-------------|----------|
| tt, 1.2 V, 27 C, no mismatch | 113.96 | 0.19     | 135 s    |
| tt, 1.2 V, 27 C, mismatch sample 1 | 108.22 | 0.29 | 135 s |
| tt, 1.2 V, 27 C, mismatch sample 2 | stopped at 2.81 ms | none | |
| Sample 2 again, with trtol=1 (ngspice by hand) | 121.62 | 0.05 | 166 s |

## 3. Scope

The figure includes the preamplifier's residual after chopping (charge injection and clock feedthrough of the modulator and demodulator, settling of the demodulated square wave) and the kickback of the biquad's input branch. Offsets after the demodulator, of the biquad and post-amplifier OTAs and their switches, are not in this figure. They are divided by the core's gain of about 114 on their way to the input. The thermopile's own offset and any thermal EMF are not modelled.

## 4. Failures met

The following failures were met while the bench was written, each with its cause and fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| signoff sim started eight ngspice runs at once | The offset row has samples = 8, so a plain run needs `--samples 0` | Plain runs use `--samples 0 -j 1` |
| The data file held one row for every time point, with garbage after the reads | wrdata writes vectors made with vector() against the current plot's time scale | The reads are copied into a new plot before wrdata |
| Mismatch sample 2 stops with 'Timestep too small' at node vocm at 2.81 ms, a rising clk edge | Not found. A maximum step of 1 us moves the stop to 0.78 ms, also at a clk edge | trtol=1 let the run finish, tried on this sample alone and not yet in the deck. The deck writes no data when the run stops early, so the post script fails on the missing file |
| A first run of 4.25 ms took 186 s of CPU time | clkgen costs about 3 s of CPU time per clk period | Means over 3 chopper periods and a run of 3.21 ms (135 s) |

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
