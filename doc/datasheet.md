# honpile datasheet

Chopper-stabilized thermopile read-out macro, IHP SG13G2, sg13_lv devices.

## 1. Description

honpile amplifies the voltage of an infrared thermopile by 60 dB for the ADC of an ear thermometer's sensor chip. It takes 10 to 600 uV in a 50 Hz band from a source of 75 kOhm and gives a differential output on the ADC's common mode, within 6 uW from a 1.2 V analog supply. A power-down turns every bias off, and a fixed wake-up sequence raises ready only once the output has settled.

The input is chopped at 3.2 kHz by CMOS switches with half-size dummies, amplified by 40 dB in a fully differential telescopic preamplifier in weak inversion, and demodulated. The chopper moves the preamplifier's offset and flicker noise to 3.2 kHz, where a switched-capacitor Butterworth biquad clocked at 6.4 kHz removes them. A switched-capacitor stage adds 20 dB. The preamplifier's gain is its input pair's gm times a differential rhigh load, and gm comes from a beta multiplier with a resistor of the same type, so the gain is a resistor ratio times ln K. The biquad's DC gain and the post-amplifier's gain are capacitor ratios.

The block diagram shows the signal path and the clocking.

    thermopile -- inp/inn --> modulator --> preamp 40 dB --> demodulator --> biquad 0 dB --> post-amp 20 dB --> outp/outn
                    vtp <-- bias --> currents, bias_ok              clkgen: ch, phi1, phi2 <-- sequencer <-- clk, en, bias_ok
                                                                    vocm (from the ADC) --> biquad, post-amp, outputs

| Block       | Function                                                                          | Form                        |
|-------------|-----------------------------------------------------------------------------------|-----------------------------|
| chopper     | Modulator and demodulator, four CMOS switches with half-size dummies              | drawn core, extracted       |
| preamp      | Telescopic OTA, PMOS input pair in a common centroid, rhigh load, 40 dB          | drawn core, extracted       |
| preamp_cmfb | Continuous-time CMFB on the load midpoint                                          | drawn core, extracted       |
| bias        | PMOS beta multiplier (K = 8), start-up, power-down, vtp replica, bias_ok          | schematic                   |
| biquad      | Offset-compensated LDI biquad, 6.4 kHz, H(s) = 98596 / (s^2 + 444 s + 98596)      | schematic                   |
| postamp     | Offset-compensated capacitor-ratio gain stage, C1/C2 = 10                          | schematic                   |
| ota         | Folded-cascode OTA with switched-capacitor CMFB, two in the biquad, one in the post-amplifier | schematic          |
| clkgen      | Level shifters, non-overlapping phases with early phases, chopper drive           | schematic                   |
| sequencer   | Wake-up sequencer and chopper divider, SystemVerilog on sg13g2_stdcell            | synthesised and routed      |

## 2. Pins

The macro has the following pins.

| Pin        | Type           | Description                                                                  |
|------------|----------------|------------------------------------------------------------------------------|
| vdda       | supply         | Analog supply, 1.08 to 1.32 V                                                |
| vddd       | supply         | Sequencer supply, 1.08 to 1.32 V, independent of vdda                        |
| vss        | ground         | Common ground and substrate                                                  |
| inp, inn   | analog input   | Thermopile terminals                                                         |
| vtp        | analog output  | Thermopile cold end and input common mode, a replica of the input pair's bias |
| vocm       | analog input   | Output common-mode reference from the ADC, vdda/2, no DC load                |
| clk        | digital input  | 6.4 kHz, 50% duty, vddd levels, needed for operation                         |
| en         | digital input  | Enable, asynchronous, high for active                                        |
| outp, outn | analog output  | Differential output on vocm, valid 1 us before each rising clk edge          |
| ready      | digital output | High once the output is within 1% of its final value                         |

## 3. Operating conditions

The characteristics of section 4 hold under the following conditions.

| Parameter                    | Value                                                          |
|------------------------------|----------------------------------------------------------------|
| Analog supply vdda           | 1.08 to 1.32 V                                                 |
| Sequencer supply vddd        | 1.08 to 1.32 V, either order of power-up                       |
| Temperature                  | 0 to 70 C                                                      |
| Input signal                 | 10 to 600 uV differential, 50 Hz band                          |
| Source                       | 75 kOhm in series, 10 pF across the terminals, 2 pF to ground  |
| Clock                        | 6.4 kHz, 50% duty, 10 ns edges                                 |
| Output load                  | at most 2 pF per side, the ADC's sampling capacitor included   |
| vocm                         | vdda/2 from a source of 10 kOhm with 10 pF                     |

The corners are typical (tt, 1.2 V, 27 C), slow at 0 C and at 70 C (ss, 1.08 V, resistors and capacitors at their worst case), and fast at 70 C (ff, 1.32 V, resistors and capacitors at their best case).

## 4. Characteristics

The table gives every row of the specification and the project's own rows at every corner, with the range over the mismatch samples where a row has them. It is written by tools/datasheet_table.py from the values that signoff left in the run named below it. The source column says whether a figure comes from transistors (the core as its extracted layout, the other blocks as schematics with estimated wire loads), from the model, or from the logic. Noise figures are estimates from .noise, because ngspice has no periodic noise analysis.

<!-- rows: begin, written by tools/datasheet_table.py -->
| Row | Limit | typical 1.2 V 27 C | slow 1.08 V 0 C | slow 1.08 V 70 C | fast 1.32 V 70 C | Result | Source |
|---|---|---|---|---|---|---|---|
| function_typ | at least 57, at most 63 dB | 60.8 |  |  |  | met | transistors, extracted core |
| dc_gain | at least 57, at most 63 dB | 60.8 | 59.2 | 59.3 | 60.1 | met | transistors, extracted core |
| filter_response | at most 0.5 dB | 0.0859 | 0.0783 | 0.0881 | 0.0614 | met | transistors, schematic |
| preamp_noise | at most 70 nV/rtHz | 57.8 | 67 | 68.8 | 53.1 | met | transistors, extracted core (.noise estimate) |
| offset | at most 10 uV | 1.9 to 2.08 | 1.78 to 1.92 | 0.904 to 1.07 | 6.33 to 6.86 | met | transistors, extracted core |
| offset_stretch | at most 3 uV | 1.9 to 2.08 | 1.78 to 1.92 | 0.904 to 1.07 | 6.33 to 6.86 | missed (stretch) | transistors, extracted core |
| noise_integrated | at most 2 uVrms | 1.52 | 1.55 | 1.71 | 1.68 | met | model, from block runs |
| noise_integrated_stretch | at most 1.4 uVrms | 1.52 | 1.55 | 1.71 | 1.68 | missed (stretch) | model, from block runs |
| model_agreement | at most 0.5 dB | 0.0506 | 0.0119 | 0.0099 | 0.0823 | met | model, from block runs |
| active_power | at most 6 uW | 4.01 |  |  |  | met | transistors, extracted core |
| powerdown_current | at most 250 nA | 7.88 | 1.2 | 9.07 | 173 | met | transistors, extracted core |
| powerdown_output_diff | at most 1 mV | 0.000116 | 2.63e-06 | 0.000217 | 0.000221 | met | transistors, extracted core |
| powerdown_output_cm | at most 10 mV | 0.000816 | 0.00128 | 0.00126 | 0.013 | met | transistors, extracted core |
| wakeup | at most 30 ms | 22.9 | 21.7 | 22 | 21.2 | met | transistors, extracted core |
| ready_order | at least 0 ms | 4.53 | 6.09 | 5.47 | 6.25 | met | transistors, extracted core |
| pm_preamp | at least 45 deg | 78.8 | 79.5 | 79.5 | 77.9 | met | transistors, schematic |
| pm_preamp_cmfb | at least 45 deg | 74.9 | 79.1 | 76 | 70 | met | transistors, schematic |
| pm_filter | at least 45 deg | 89.1 | 89.2 | 87.2 | 87.8 | met | transistors, schematic |
| pm_filter_cmfb | at least 45 deg | 84.7 | 90 | 88 | 83.6 | met | transistors, schematic |
| pm_postamp | at least 45 deg | 89.6 | 89.9 | 89.6 | 89.5 | met | transistors, schematic |
| pm_postamp_cmfb | at least 45 deg | 87.2 | 89.8 | 88.6 | 87.1 | met | transistors, schematic |
| startup_current | at least 20 nA | 110 to 116 | 74.8 to 79.2 | 110 to 115 | 182 to 190 | met | transistors, schematic |
| startup_time | at most 1000 us | 0 | 36.8 to 102 | 0 | 0 | met | transistors, schematic |
| logic_bench | at most 0 | 0 |  |  |  | met | logic, Icarus |
| logic_reset | at most 0 | 0 |  |  |  | met | logic, Icarus |
| flow_setup | at least 0 ns | 999 |  |  |  | met | logic, routed standard cells |
| flow_hold | at least 0 ns | 0.127 |  |  |  | met | logic, routed standard cells |
| flow_violations | at most 0 | 0 |  |  |  | met | logic, routed standard cells |
| ready_order_small | at least 0 ms | 3.44 to 3.91 |  |  |  | met | transistors, extracted core |
| offset_after_demodulator | at most 0.5 uV | 0.192 to 1.66 |  |  |  | missed | transistors, schematic |
<!-- rows: end -->

The table holds the values of the CI run of 2026-12-24 started at 23:17 UTC on commit 2f7eb4b (`HOME= bash .ci/run` in a clean clone), in which every bench ran through at every corner. The core is its extracted layout in every bench that holds it. offset_after_demodulator is unmet at 0.19 to 1.66 uV against the project's budget of 0.5 uV; the best figure measured, 0.16 to 1.47 uV, came from a third attempt that stopped the chain at two corners and was taken back (signoff/pending; doc/notes_filter.md, section 5).

Rows that are not met, and parts not yet built, are listed with their best figures and reasons in signoff/pending. The stretch rows are printed and gate nothing.

## 5. Power-down and wake-up

en switches the bias directly. While en or bias_ok is low the sequencer is cleared: the phases stop, the biquad's integrators are held in reset, the outputs are switched to vocm and ready is low. Any loss of en or of the bias therefore restarts the whole count, even with clk stopped. bias_ok rises when the reference current passes half its nominal value, and it serves as the sequencer's power-on reset. The release of the clear passes a two-stage synchroniser on clk.

The following table gives the wake-up sequence, counted in rising clk edges from the release, with the time from en at 6.4 kHz.

| Step                               | clk edge | Time from en                                     |
|------------------------------------|----------|--------------------------------------------------|
| Bias started, bias_ok high         |          | 1 to 23 us (block run of the bias in the model bench) |
| Synchronised, phases start (run)   | 2        | bias_ok + 0.16 to 0.31 ms                        |
| Chopper toggles                    | 3 on     | every later edge                                 |
| Integrators released (rst_int low) | 16       | bias_ok + 2.3 to 2.5 ms                          |
| Output within 1% at 500 uV         |          | wakeup row, section 4                            |
| ready rises                        | 176      | bias_ok + 27.3 to 27.5 ms; ready_order row, section 4 |

In power-down the analog supply carries leakage only, with clk running or stopped (powerdown_current row), and the outputs rest on vocm (powerdown_output_diff and powerdown_output_cm rows). The sequencer's own supply current is not in these figures, because the benches simulate it as XSPICE digital models (section 7).

## 6. Curves

The plots are made by tools/datasheet_plots.py from the run folders of the CI run of section 4 (2026-12-24, 23:17 UTC): the filter bench, the chain bench and the model bench at the four corners.

The filter's gain at its four tones lies on H(s) at every corner.

![Filter response against H(s)](filter_response.png)

The chain wakes up at 500 uV and steps to 100 uV at 31 ms. ready (dashed) rises after the output has settled at every corner.

![Wake-up with ready](wakeup.png)

The preamplifier's output noise at the odd multiples of 3.2 kHz folds onto the biquad's samples; the model bench sums these densities into noise_preamp_uvrms.

![Noise spectrum with fold-over](noise_spectrum.png)

## 7. Layout and limitations

The core (modulator, preamplifier, CMFB and demodulator) is drawn in Magic by layout/core.tcl, with the input pair in a common centroid with dummies, interleaved load resistors and symmetric chopper wiring. It measures 247.7 um by 162.9 um. signoff/core.toml checks it for DRC, LVS and extraction, and every bench of the macro that holds the core simulates its extraction.

![Core layout](core_layout.png)

The following parts are not built or not met, as signoff/pending lists them at this run.

- crossings: the crossings were run once (doc/crossings.md, make crossings): no figure missed a limit, but three runs stopped with 'timestep too small' at a clk edge and gave no figure (powerdown at ff 70 C with vdda 1.08 V and vddd 1.32 V, filter at ss 0 C with vdda 1.32 V and vddd 1.08 V, chain at ff 70 C with vdda 1.32 V and vddd 1.08 V); offset with mismatch, and powerdown and offset on the final biquad, were not run there
- sequencer_on_transistors: power and powerdown take the sequencer as XSPICE digital models, which draw no current, not on its standard cells' transistors: the kit's flip-flops stop ngspice unless maxord=1 (7 CPU minutes per simulated ms), and with the step window, reltol 1e-3, chgtol 1e-13 and abstol 1e-11 the clock bench with them still stops at 0.9575 ms at typical, 5 ns after a clk edge
- supply_order_bench: no bench ramps vdda and vddd of the whole macro in both orders; powerdown at vdda 1.32 V with vddd 1.08 V gave 173.5 nA (doc/crossings.md), and the reverse split stopped at a clk edge
- slow_corner_stops: at ss, 1.08 V, 0 C the chain and filter runs stopped at clk edges with 'timestep too small' under settings that run the other corners; each deck now runs through with its own settings (chain: abstol 10 pA and 1 TOhm shunts; filter: neither), but the cause is not found, so a change to either deck may bring a stop back (doc/notes_chain.md, section 3)
- chain_cpu_time: a full chain on the extracted core takes 1887 to 2241 CPU s (31 to 37 minutes) over the corners and the offset bench 32 runs of up to 482 CPU s each in the CI run of 2026-12-24, 23:17 UTC, against the 15 minutes aimed at for a chain; make check took 81 minutes of wall time there against the 30 aimed at and the 120 allowed, with the model bench's four 30 ms chains added and the two chain_small runs started 62 minutes in, since signoff starts benches in the order of their rows; KLU was not faster, and a 5 us largest step is not yet run at every corner (doc/notes_chain.md, sections 5 and 6)
- own_rule_script: the own script measuring the kit's LU.b and wide-metal spacing rules is not built: signoff's KLayout deck checks both rules on the drawn core, and the project writes no copy of a check that signoff makes
- honpile:spec:offset_after_demodulator: the project's own budget row of 0.5 uV for the offsets after the demodulator: 0.19 to 1.66 uV at typical over 8 samples, 5 outside, for the switches kept (attempt 1); attempt 3 gave 0.16 to 1.47 uV but stopped the chain at fast 70 C and slow 0 C and was reverted; the three attempts are recorded in doc/notes_filter.md, section 5
