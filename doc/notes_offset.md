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
