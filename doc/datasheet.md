# honpile datasheet

Chopper-stabilized thermopile read-out macro, IHP SG13G2, sg13_lv devices.

## 1. Description

honpile amplifies the voltage of an infrared thermopile by 60 dB for the ADC of an ear thermometer's sensor chip. It takes 10 to 600 uV in a 50 Hz band from a source of 75 kOhm and gives a differential output on the ADC's common mode, within 6 uW from a 1.2 V analog supply. A power-down turns every bias off, and a fixed wake-up sequence raises ready only once the output has settled.

The input is chopped at 3.2 kHz by CMOS switches with half-size dummies, amplified by about 42 dB in a fully differential telescopic preamplifier in weak inversion, and demodulated. The chopper moves the preamplifier's offset and flicker noise to 3.2 kHz, where a switched-capacitor Butterworth biquad clocked at 6.4 kHz removes them. A switched-capacitor stage adds 18 dB, a capacitor ratio of 8, which puts the chain at 60 dB and each output at most about 0.3 V from vocm at 600 uV. The preamplifier's gain is its input pair's gm times a differential rhigh load, and gm comes from a beta multiplier with a resistor of the same type, so the gain is a resistor ratio times ln K. The biquad's DC gain and the post-amplifier's gain are capacitor ratios.

The block diagram shows the signal path and the clocking.

    thermopile -- inp/inn --> modulator --> preamp 42 dB --> demodulator --> biquad 0 dB --> post-amp 18 dB --> outp/outn
                    vtp <-- bias --> currents, bias_ok              clkgen: ch, phi1, phi2 <-- sequencer <-- clk, en, bias_ok
                                                                    vocm (from the ADC) --> biquad, post-amp, outputs

| Block       | Function                                                                          | Form                        |
|-------------|-----------------------------------------------------------------------------------|-----------------------------|
| chopper     | Modulator and demodulator, four CMOS switches with half-size dummies              | drawn core, extracted       |
| preamp      | Telescopic OTA, PMOS input pair in a common centroid, rhigh load, 40 dB          | drawn core, extracted       |
| preamp_cmfb | Continuous-time CMFB on the load midpoint                                          | drawn core, extracted       |
| bias        | PMOS beta multiplier (K = 8), start-up, power-down, vtp replica, bias_ok          | schematic                   |
| biquad      | Offset-compensated LDI biquad, 6.4 kHz, H(s) = 98596 / (s^2 + 444 s + 98596)      | schematic                   |
| postamp     | Offset-compensated capacitor-ratio gain stage, C1/C2 = 8                           | schematic                   |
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
| function_typ | at least 57, at most 63 dB | 60.3 |  |  |  | met | transistors, extracted core, fingers merged |
| dc_gain | at least 57, at most 63 dB | 60.3 | 59.8 | 59.8 | 60.1 | met | transistors, extracted core, fingers merged |
| filter_response | at most 0.5 dB | 0.0831 | 0.0773 | 0.0825 | 0.0473 | met | transistors, schematic, ideal phases |
| preamp_noise | at most 70 nV/rtHz | 54.8 | 66.1 | 66.3 | 50.4 | met | transistors, extracted core (.noise estimate) |
| offset | at most 10 uV | 0.551 to 2.92 | 0.162 to 1.57 | 0.659 to 2.47 | 0.37 to 4.08 | met | transistors, extracted core, fingers merged |
| offset_stretch | at most 3 uV | 0.551 to 2.92 | 0.162 to 1.57 | 0.659 to 2.47 | 0.37 to 4.08 | missed (stretch) | transistors, extracted core, fingers merged |
| noise_integrated | at most 2 uVrms | 1.32 | 1.38 | 1.5 | 1.46 | met | model, from block runs |
| noise_integrated_stretch | at most 1.4 uVrms | 1.32 | 1.38 | 1.5 | 1.46 | missed (stretch) | model, from block runs |
| model_agreement | at most 0.5 dB | 0.0311 | 0.0258 | 0.0096 | 0.0105 | met | model, from block runs |
| active_power | at most 6 uW | 4.96 |  |  |  | met | transistors, extracted core, fingers merged |
| powerdown_current | at most 250 nA | 10.9 | 1.44 | 15 | 165 | met | transistors, extracted core, fingers merged |
| powerdown_output_diff | at most 1 mV | 0.000222 | 1.93e-06 | 0.0011 | 0.000174 | met | transistors, extracted core, fingers merged |
| powerdown_output_cm | at most 10 mV | 0.0435 | 0.0215 | 0.148 | 0.00228 | met | transistors, extracted core, fingers merged |
| wakeup | at most 30 ms | 24 | 24.2 | 24 | 24 | met | transistors, extracted core, fingers merged |
| ready_order | at least 0 ms | 3.44 | 3.59 | 3.44 | 3.44 | met | transistors, extracted core, fingers merged |
| pm_preamp | at least 45 deg | 78.5 | 79.2 | 79.5 | 77.7 | met | transistors, schematic |
| pm_preamp_cmfb | at least 45 deg | 74.1 | 78.4 | 76 | 69.5 | met | transistors, schematic |
| pm_filter | at least 45 deg | 89.4 | 88.9 | 89.6 | 88.9 | met | transistors, schematic |
| pm_filter_cmfb | at least 45 deg | 72.6 | 81.9 | 77.9 | 71.7 | met | transistors, schematic |
| pm_postamp | at least 45 deg | 89.6 | 88.7 | 89.5 | 89.6 | met | transistors, schematic |
| pm_postamp_cmfb | at least 45 deg | 82.2 | 83.2 | 82.1 | 82.7 | met | transistors, schematic |
| startup_current | at least 20 nA | 129 to 135 | 87 to 92 | 129 to 134 | 213 to 221 | met | transistors, schematic |
| startup_time | at most 1000 us | 0 | 36.2 to 101 | 0 | 0 | met | transistors, schematic |
| logic_bench | at most 0 | 0 |  |  |  | met | logic, Icarus |
| logic_reset | at most 0 | 0 |  |  |  | met | logic, Icarus |
| flow_setup | at least 0 ns | 999 |  |  |  | met | logic, routed standard cells |
| flow_hold | at least 0 ns | 0.127 |  |  |  | met | logic, routed standard cells |
| flow_violations | at most 0 | 0 |  |  |  | met | logic, routed standard cells |
| ready_order_small | at least 0 ms | 3.28 to 3.44 |  |  |  | met | transistors, extracted core, fingers merged |
| en_pulse | at least 0 ms | 3.28 to 3.44 | 3.28 to 3.75 |  |  | met | transistors, extracted core, fingers merged |
| preamp_noise_margin | at most 66.5 nV/rtHz | 54.8 | 66.1 | 66.3 | 50.4 | met | transistors, extracted core (.noise estimate) |
| linearity | at most 0.1 dB | 0.0013 | 0.0218 | 0.0091 | 0.0023 | met | model, from block runs |
| inl | at most 3 uV | 0.106 | 1.6 | 0.451 | 0.127 | met | model, from block runs |
| output_common_mode | at most 30 mV | 3.65 | 2.06 | 4.12 | 2.96 | met | model, from block runs |
| noise_with_source | at most 2 uVrms | 1.52 | 1.51 | 1.67 | 1.76 | met | model, from block runs |
| supply_order_powerdown | at most 250 nA | 11.1 |  |  | 220 | met | transistors, extracted core, fingers merged |
| supply_order_ready | at least 176 clk edges | 176 |  |  | 176 | met | transistors, extracted core, fingers merged |
<!-- rows: end -->

The table holds the values of the CI run started on 2026-12-27 at 17:35 UTC on commit db6112d (`HOME= bash .ci/run` in a clean clone), which gave SIGNOFF PASS for both configurations, every bench giving its figure at every corner and sample. Against the run of 11:24 UTC on commit 8d39229 only the offset rows moved, by -0.19 to +0.40 uV: the offset bench's post deck now ends at 42 periods and fits its output's settled value at the biquad's poles, where it took the mean of eight reads 62 to 69 periods after the release before, which were not settled (Offset bench notes, section 14). chain_small's figures are those of the chain bench's side runs of its samples, on the same decks as before (Chain integration notes, section 13). The startup_current and startup_time rows are read on the bias with diode loads on its outputs and without the core, so the bias in the macro starts more slowly. In that run every bench that holds the core but the noise bench merges the extracted core's parallel fingers into one device each and takes every extracted junction area as it is; the kit's MOS subcircuit had put its schematic estimate in place of the areas that Magic writes as zero, and the core's offset moved by +2 to +3 uV at every corner with that fix (Chain integration notes, section 11). The filter bench takes clkgen's phases from ideal sources with clkgen's edges at typical (Filter design notes, section 10). Offset is 0.16 to 4.08 uV over the 32 runs (3 uV stretch row missed at fast 70 C, by three samples up to 4.08 uV), and noise_integrated 1.32 to 1.50 uVrms (1.4 uVrms stretch row missed at slow 70 C and fast 70 C). The offset after the demodulator depends on the steps at the clk edges by up to 1 uV on coarser step windows (Offset bench notes, section 9), and other mismatch draws of the post deck gave post parts of -6.1 and -6.6 uV at typical in two of eight samples, so the offset row is not shown to hold for the macro's spread (Offset bench notes, section 11; signoff/pending, offset_post_spread). The whole chain's output at 10 uV scatters by about 1.8 uV between step windows, which the ready margins of chain_small follow (Chain integration notes, section 3).

Rows that are not met, and parts not yet built, are listed with their best figures and reasons in signoff/pending. The stretch rows are printed and gate nothing.

## 5. Power-down and wake-up

en switches the bias directly. While en or bias_ok is low the sequencer is cleared: the phases stop, the biquad's integrators are held in reset, the outputs are switched to vocm and ready is low. Any loss of en or of the bias therefore restarts the whole count, even with clk stopped. bias_ok rises when the reference current passes half its nominal value, and it serves as the sequencer's power-on reset. The release of the clear passes a two-stage synchroniser on clk.

The following table gives the wake-up sequence, counted in rising clk edges from the release, with the time from en at 6.4 kHz.

| Step                               | clk edge | Time from en                                     |
|------------------------------------|----------|--------------------------------------------------|
| Bias started, bias_ok high         |          | set by the start-up of the bias with the core as its load, longest at slow 1.08 V, 0 C; no run of the macro records it |
| Synchronised, phases start (run)   | 2        | bias_ok + 0.16 to 0.31 ms                        |
| Chopper toggles                    | 3 on     | every later edge                                 |
| Integrators released (rst_int low) | 16       | bias_ok + 2.3 to 2.5 ms                          |
| Output within 1% at 500 uV         |          | wakeup row, section 4                            |
| ready rises                        | 176      | bias_ok + 27.3 to 27.5 ms; ready_order row, section 4 |

In power-down the analog supply carries leakage only, with clk running or stopped (powerdown_current row), and the outputs rest on vocm (powerdown_output_diff and powerdown_output_cm rows). The sequencer's own supply current is not in these figures, because the benches simulate it as XSPICE digital models (section 7).

## 6. Curves

The plots are made by tools/datasheet_plots.py from the run folders of the CI run of 2026-12-26, 01:23 UTC: the filter bench, the chain bench and the model bench at the four corners. The plots were not drawn again from the run of section 4: its chain and model benches merge the core's fingers and take its extracted junction areas, which moved the chain's gain by at most 0.01 dB (59.75 to 60.35 dB against 59.76 to 60.35 dB) and model_agreement, now read against the chain bench's run of each corner, by at most 0.008 dB, and its filter bench on ideal phases gave err_db 0.047 to 0.083 dB against 0.045 to 0.086 dB in the run of the plots.

The filter's gain at its four tones lies on H(s) at every corner.

![Filter response against H(s)](filter_response.png)

The chain wakes up at 500 uV and steps to 100 uV at 31 ms. ready (dashed) rises after the output has settled at every corner.

![Wake-up with ready](wakeup.png)

The preamplifier's output noise at the odd multiples of 3.2 kHz folds onto the biquad's samples; the model bench sums these densities into noise_preamp_uvrms.

![Noise spectrum with fold-over](noise_spectrum.png)

The output at the read instant is linear in the input at typical and at slow 0 C, from the model bench's post-amplifier block runs at five levels, with the preamplifier and the biquad linear in the model.

![Output against input](linearity.png)

## 7. Layout and limitations

The core (modulator, preamplifier, CMFB and demodulator) is drawn in Magic by layout/core.tcl, with the input pair in a common centroid with dummies, interleaved load resistors and symmetric chopper wiring. It measures 247.7 um by 162.9 um. signoff/core.toml checks it for DRC, LVS and extraction, and every bench of the macro that holds the core simulates its extraction.

![Core layout](core_layout.png)

The parts not built and the rows not met are listed, with their best figures and reasons, in signoff/pending, which CI prints.
