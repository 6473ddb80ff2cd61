# honpile

honpile is a chopper-stabilized thermopile read-out macro for the infrared sensor of an ear thermometer, in IHP SG13G2 with sg13_lv devices only. It amplifies a thermopile voltage of 10 to 600 uV in a 50 Hz band by 60 dB within 6 uW, from an analog supply of 1.08 to 1.32 V, with a power-down and a defined wake-up. The input is chopped at 3.2 kHz, amplified by 40 dB in a weak-inversion telescopic preamplifier whose gain is a resistor ratio times ln K, demodulated, band-limited by a switched-capacitor Butterworth biquad clocked at 6.4 kHz, and amplified by 20 dB in a switched-capacitor post-amplifier. A sequencer brings the chain up after enable and raises ready once the output has settled.

    thermopile -- inp/inn --> modulator --> preamp 40 dB --> demodulator --> biquad 0 dB --> post-amp 20 dB --> outp/outn
                    vtp <-- bias --> currents, bias_ok              clkgen: ch, phi1, phi2 <-- sequencer <-- clk, en, bias_ok
                                                                    vocm (from the ADC) --> biquad, post-amp, outputs

## 1. Results

The following table gives the figures of the current design against the specification's limits. Every figure comes from the schematic netlists (xschem leaf cells with estimated wire loads, SPICE above them), simulated in ngspice 45 by the run named beside it; none comes from an extracted layout or from the model yet.

The figures of the benches at the four corners (typ_1p20V_27C, slow_1p08V_0C, slow_1p08V_70C, fast_1p32V_70C) are given below; a range runs from the lowest to the highest figure over the corners. They come from the CI run of 2026-12-24 at 05:48 UTC on commit 379049a (`bash .ci/run` in a clean clone with an empty HOME, which calls `signoff run signoff/honpile.toml` and ended SIGNOFF OPEN), each bench at every corner of its rows, on the schematic.

| Row | Figure | Limit | Result | Run |
|-----|--------|-------|--------|-----|
| function_typ, dc_gain | chain.gain_db | 57 to 63 dB | 60.70 dB at typical; 59.34 to 60.70 dB over the corners, met | chain bench, 56 ms |
| wakeup | chain.settle_ms | at most 30 ms | 21.2 to 23.2 ms, met | chain bench |
| ready_order | chain.ready_margin_ms | at least 0 ms | 4.2 to 6.3 ms, met (ready 27.45 to 27.61 ms after enable) | chain bench |
| filter_response | filter.err_db | at most 0.5 dB | 0.353 to 0.394 dB, met at every corner | filter bench, phases from clkgen |
| preamp_noise | noise.preamp_nv | at most 70 nV/rtHz | 52.7 to 66.8 nV/rtHz (estimate from .noise), met at every corner | noise bench |
| offset | offset.residual_uv | at most 10 uV | 0.18 to 0.50 uV at typical, 0.40 to 0.46 uV at slow 0 C, 2.5 to 2.7 uV at slow 70 C, 14.5 to 16.3 uV at fast 70 C (not met); all 32 runs end | offset bench, 8 fixed-seed mismatch samples a corner |
| active_power | power.active_uw | at most 6 uW | 4.05 uW at typical, met | power bench, sequencer on XSPICE models |
| powerdown_current | powerdown.iq_na | at most 250 nA | 1.1 nA at slow 0 C, 8.6 nA at typical, 9.8 nA at slow 70 C, 201.9 nA at fast 70 C, met | powerdown bench, clk running then stopped |
| powerdown_output_diff, powerdown_output_cm | powerdown.out_diff_mv, out_cm_err_mv | at most 1 mV, 10 mV | at most 0.0004 mV and 0.019 mV, met | powerdown bench |
| pm_preamp, pm_preamp_cmfb | stability.preamp_pm_deg, preamp_cmfb_pm_deg | at least 45 deg | 77.9 to 79.5 deg, 70.0 to 79.1 deg | stability bench |
| pm_filter, pm_filter_cmfb | stability.filter_pm_deg, filter_cmfb_pm_deg | at least 45 deg | 86.0 to 89.4 deg, 76.9 to 89.8 deg | stability bench, worse of both phases |
| pm_postamp, pm_postamp_cmfb | stability.postamp_pm_deg, postamp_cmfb_pm_deg | at least 45 deg | 89.4 to 89.8 deg, 87.2 to 89.7 deg | stability bench, worse of both phases, 2 pF ADC load |
| startup_current, startup_time | startup.iref_na, time_us | at least 20 nA, at most 1000 us | 74.8 to 189.5 nA, 0 to 102 us | startup bench at 1.08 V and 1.32 V |
| noise_integrated, model_agreement | model.* | 2 uVrms, 0.5 dB | not built | model |
| logic_bench, logic_reset | sequencer.* | 0, 0 | not built as a bench (the Icarus testbench in rtl/ gives 0 failures, 0 unknown outputs) | sequencer |
| flow_setup, flow_hold, flow_violations | flow.* | 0 ns, 0 ns, 0 | not built | flow |

The benches clock, supply and edges have no row, so `signoff run` skips them; they were run with `signoff sim signoff/honpile.toml BENCH --corner CORNER` on 2026-12-24. The clock bench gives a phase non-overlap of 24 to 55 ns, inner phases 8 to 17 ns early and 5 to 12 ns late, 6 to 16 ns of break-before-make on ch and chb, and a clkgen supply current of 36 to 116 nA with the phases running (doc/notes_clock.md, section 2). The supply bench shows clkgen's outputs inactive with either supply missing at every corner. The edges bench, at typical, shows the preamplifier's output common mode moving by 4.2 mV at a chopper edge and back within 0.002 mV 10 us later.

Rows not met, and every part of the specification not built yet, are listed in signoff/pending, which CI prints.

## 2. Pins

The macro has the following pins.

| Pin        | Type           | Description                                                                 |
|------------|----------------|-----------------------------------------------------------------------------|
| vdda       | supply         | Analog supply, 1.08 to 1.32 V                                               |
| vddd       | supply         | Sequencer supply, 1.08 to 1.32 V, independent of vdda                       |
| vss        | ground         | Common ground and substrate                                                 |
| inp, inn   | analog input   | Thermopile terminals                                                        |
| vtp        | analog output  | Thermopile reference and input common mode (cold end ties here)             |
| vocm       | analog input   | Output common-mode reference from the ADC, vdda/2, no DC load               |
| clk        | digital input  | 6.4 kHz, 50% duty, vddd levels                                              |
| en         | digital input  | Enable, asynchronous, high for active                                       |
| outp, outn | analog output  | Differential output on vocm, read 1 us before each rising clk edge; ADC load at most 2 pF per side, sampling capacitor included |
| ready      | digital output | High once the output is within 1% of its final value                        |

## 3. Building and checking

The project needs ngspice 45, xschem, Magic, Netgen, the klayout Python module ($PYTHON_EXE), Yosys (with read_slang), Icarus Verilog, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and signoff, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from signoff means signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make            # netlists, sequencer, core layout, chain at typical
    make layout     # build/layout/core.gds from layout/core.tcl
    make check      # pytest, then signoff run signoff/core.toml and signoff/honpile.toml
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI

`make` netlists every leaf cell with xschem into build/cells, adds the estimated wire loads, draws the core in Magic, synthesises the sequencer with Yosys to sg13g2_stdcell, and runs the chain bench at typical. .ci/run installs what CI needs, calls `make check` and prints the CPU time of every bench (tools/cputime.py) and signoff/pending.

Two configurations are signed off. signoff/core.toml holds the drawn core alone (DRC, LVS, extraction, core_noise on the extracted core, and the planted layout fault). In signoff/honpile.toml the core carries its layout, so every bench that holds it (chain, chain_small, noise, offset, power, powerdown) simulates the extracted core, while the other blocks are schematics with estimated wire loads. The stability bench breaks the preamplifier's loops on its own schematic, since the extracted core is one flat cell.

The whole-macro benches (chain, power, powerdown, clock, edges) simulate the synthesised sequencer as ngspice's own XSPICE digital models, mapped cell by cell from the Yosys netlist by rtl/netlist2xspice.py (`make -C rtl xspice`), not on the standard cells' transistors, whose flip-flops stop ngspice (doc/notes_chain.md, section 4). The XSPICE models draw no supply current, so the sequencer's own current is not in the power and powerdown figures (signoff/pending, sequencer_on_transistors). The benches clock, edges and supply have no row and are run with `signoff sim signoff/honpile.toml BENCH --corner CORNER`.

## 4. Files

The project is laid out as follows.

| Folder    | Contents                                                                  |
|-----------|---------------------------------------------------------------------------|
| cells/    | xschem leaf cells; cells/src holds the device lists of the five not yet drawn |
| spice/    | core.spice, filter.spice, honpile.spice                                   |
| rtl/      | sequencer.sv, its testbench, synthesis, the XSPICE and d_cosim builds and their tests |
| benches/  | ngspice decks and the thermopile, vocm and ADC bench models               |
| measure/  | Python measurement scripts and their tests                                |
| layout/   | core.tcl (the core in Magic Tcl), rhigh_layers.py (the layers Magic leaves out of rhigh), core_png.py (the layout picture) |
| tools/    | cir2sch.py (leaf schematics from their device lists), wireload.py (estimated wire loads), cputime.py (CPU time of each bench), biquad_network.py (the ideal biquad against H(s)), crossings.py (the crossings sweep), with tests |
| tests/    | faults/: the planted layout fault, a patch applied to a copy |
| signoff/  | honpile.limits.toml and core.limits.toml (copied from the lock), honpile.toml, core.toml, pending |
| doc/      | design_review.rst, crossings.md, the design notes of each block and the layout picture |

The schematics of chopper, preamp and preamp_cmfb are drawn in xschem. Those of bias, biquad, clkgen, ota and postamp are still generated by tools/cir2sch.py from cells/src/*.cir (`make schematics`) and committed beside their source (signoff/pending, schematics_drawn).

## 5. CPU time

Every bench deck ends its control section with tools/ngspice_cpu.sh, which prints the user and system CPU time of its ngspice process, and .ci/run tables those figures with tools/cputime.py after `make check`. (ngspice's own 'Total analysis time' comes from the wall clock in this build, so it grows when runs share the cores, and is not used.) The table below is that table from the CI run of 2026-12-24 at 05:48 UTC on commit 379049a, on 8 cores.

| Bench     | Runs | CPU s, sum | CPU s, largest run | Note |
|-----------|------|------------|--------------------|------|
| chain     | 4    | 4006.8     | 1038.7             | 56 ms at each corner; 1033 s at typical |
| filter    | 4    | 4100.7     | 1110.4             | 112 ms, phases from clkgen |
| offset    | 32   | 8316.0     | 316.3              | 8 mismatch samples at each corner |
| power     | 1    | 115.7      | 115.7              | |
| powerdown | 4    | 415.1      | 107.5              | 10 ms, clk running then stopped |
| stability | 4    | 70.9       | 19.4               | |
| startup   | 8    | 6.3        | 0.8                | |
| noise     | 4    | 2.2        | 0.6                | |
| all       | 61   | 17033.7    |                    | 284 minutes |

The whole .ci/run took 36.6 minutes of wall time, of which `make check` took 2195 s, and 284.0 minutes of user and 0.6 minutes of system CPU time (bash's `times` at its end, over every child process). CI aims at 30 minutes on 8 cores and ends within its 120; the filter and chain runs, about 17 minutes each, set the wall time.

A full chain run at typical took 17.2 CPU minutes in that CI run, and 18.8 minutes of analysis time when run alone as a benchmark, where the process's CPU time matched its elapsed time; both are above the 15 minutes aimed at, which stays in signoff/pending (chain_cpu_time), with the attempts in doc/notes_chain.md, section 5.
