# Planted faults

## 1. Faults

Each planted fault is a patch in tests/faults that signoff applies to a copy of the project before it reruns the named check. Every patch begins with lines that say it is a deliberate test bug and what it breaks. The following table lists the four faults.

| Fault                  | Configuration | Slip                                                                  | Caught by |
|------------------------|---------------|-----------------------------------------------------------------------|-----------|
| pair_quadrant_drain    | core.toml     | one quadrant of the input pair drains onto the other side's bus       | lvs |
| bias_resistor_half     | honpile.toml  | the beta multiplier's RB drawn at 108 um in place of 216 um           | spec:active_power |
| multiplier_ratio       | honpile.toml  | MB2 entered at the unit size of MB1, so K is 1 in place of 8          | spec:startup_current |
| sync_clear             | honpile.toml  | the synchroniser written with a synchronous clear only                | spec:logic_bench |

bias_resistor_half is the fault that moves a figure of the model. The preamplifier's gain is gm times RL, and gm follows the reference current, so halving RB raises the gain, and the model bench takes that gain from its block run of the core with the bias. The gain rose by 3.6 dB in that run (section 2), less than the 6 dB of a doubled gm; the cause of the difference was not examined.

## 2. Runs before CI

The runs below were made on copies of the project with the patch applied (`patch -p1`, then `make netlists rtl layout`), on 2026-12-24. The CI run is the record of the catches.

| Fault              | Run                                                             | Result |
|--------------------|-----------------------------------------------------------------|--------|
| bias_resistor_half | `signoff sim signoff/honpile.toml power --corner typ_1p20V_27C` | active_uw 7.665 against 6 (4.01 without the fault) |
| bias_resistor_half | `signoff sim signoff/honpile.toml model --corner typ_1p20V_27C` | the model moves with the transistors: preamplifier gain 44.71 dB against 41.12, model.gain_db 62.57 against 60.74 dB, model.noise_uvrms 1.00 against 1.48 uVrms; gain_error_db stays at 0.073 dB, since the transistor chain carries the same fault |
| multiplier_ratio   | `signoff sim signoff/honpile.toml startup --corner CORNER`, four corners | iref_na 7.6 to 16.2 nA against at least 20 at every corner and both supply ends |
| sync_clear         | rtl/macro_tb.sv in Icarus with the patched sequencer and the model | 34 failures and 8 unknown outputs, against 0 and 0 |

## 3. Faults tried and not kept

The following slips were tried as the second circuit fault and dropped. A fault must make its row fail with a measured figure at every corner, since a run that stops counts as no catch.

| Slip | Run | Why it was dropped |
|------|-----|--------------------|
| The start-up capacitor CK1 tied to vss in place of vdda | startup at typical | the bias still starts from leakage and the kick path, 110 nA at 1.08 V, so no row fails |
| The gates of the outn clamp to vocm swapped (hold and hold_n) | powerdown at the four corners | out_diff_mv 34.8 and 24.7 mV at typical and slow 70 C, but the runs at slow 0 C and fast 70 C stopped with 'timestep too small', since the clamp shorts the running output to vocm |
| The source label of the outn clamp reading y3n in place of vocm | powerdown at the four corners; `signoff run signoff/honpile.toml --only faults` | out_diff_mv 28.9, 1.6 and 8.3 mV at typical and the slow corners, but the run at fast 70 C stopped 1.1 ms after power-down, and signoff's faults run reported the row as an error |

## 4. The stop of bias_resistor_half in CI

In the project's CI run on commit 93252cd (2026-12-24, make check 6468 s), the faults check failed: the power run of the copy with bias_resistor_half stopped at 0.32 ms with 'timestep too small' at node vocm, so spec:active_power gave no value and the fault counted as not caught. The same fault had been caught in the CI run of 18:25 UTC (7.665 uW), whose biquad still had the third offset attempt's switches (Filter design notes, section 5); with the reverted biquad the faulted run stops, and the run without the fault does not.

Cause: the power deck's settings together (largest step 2 us, reltol 1e-3, charge tolerance 0.1 pC, truncation tolerance 7) stop on the design with its bias currents raised; changing any one of four of them runs through to the same figure, so the stop comes from the bench's settings, not from the faulted circuit. The cause inside ngspice was not examined. Runs of the faulted copy at typical, each changing one setting (2026-12-24): without xtrtol 7.6651 uW (603 CPU s); reltol 1e-4 7.6652 uW (651 s); largest step 0.5 us 7.6653 uW (482 s); without chgtol 7.6646 uW (590 s). An absolute current tolerance of 10 pA alone did not help (stop at the same instant).

Fix: the power deck takes a largest step of 0.5 us. The run without the fault gives the same figure with it, 4.0138 uW (`signoff sim signoff/honpile.toml power --corner typ_1p20V_27C`, started 2026-12-24, 22:45 UTC), in 336 CPU s while sharing the cores, against 236 s with 2 us in the CI run of 18:25 UTC; in the CI run of 23:17 UTC it took 272 CPU s, and the faults check caught bias_resistor_half there.
