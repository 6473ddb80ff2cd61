# honpile

honpile is a chopper-stabilized thermopile read-out macro for the infrared sensor of an ear thermometer, in IHP SG13G2 with sg13_lv devices only. It amplifies a thermopile voltage of 10 to 600 uV in a 50 Hz band by 60 dB within 6 uW, from an analog supply of 1.08 to 1.32 V, with a power-down and a defined wake-up. The input is chopped at 3.2 kHz, amplified by 40 dB in a weak-inversion telescopic preamplifier whose gain is a resistor ratio times ln K, demodulated, band-limited by a switched-capacitor Butterworth biquad clocked at 6.4 kHz, and amplified by 20 dB in a switched-capacitor post-amplifier. A sequencer brings the chain up after enable and raises ready once the output has settled.

    thermopile -- inp/inn --> modulator --> preamp 40 dB --> demodulator --> biquad 0 dB --> post-amp 20 dB --> outp/outn
                    vtp <-- bias --> currents, bias_ok              clkgen: ch, phi1, phi2 <-- sequencer <-- clk, en, bias_ok
                                                                    vocm (from the ADC) --> biquad, post-amp, outputs

## 1. Results

The following table gives the figures of the current design against the specification's limits and the project's own rows. They come from the CI run of 2026-12-24 started at 10:22 UTC on commit 170ac16 (`bash .ci/run` in a clean clone with an empty HOME, which runs `signoff run signoff/core.toml`, SIGNOFF PASS, and `signoff run signoff/honpile.toml`, SIGNOFF OPEN), simulated in ngspice 45 at the four corners (typ_1p20V_27C, slow_1p08V_0C, slow_1p08V_70C, fast_1p32V_70C). A range runs from the lowest to the highest figure over the corners and samples. The core (modulator, preamplifier, CMFB, demodulator) is the extracted layout in every bench that holds it, marked "extracted core" below. The other blocks are schematics with estimated wire loads. The model's figures come from `signoff sim` runs of the model bench after that CI run (doc/notes_model.md, section 5).

| Row | Figure | Limit | Result | Netlist and bench |
|-----|--------|-------|--------|-------------------|
| function_typ, dc_gain | chain.gain_db | 57 to 63 dB | 60.77 dB at typical, 59.24 dB at slow 0 C, 59.26 dB at slow 70 C, 60.14 dB at fast 70 C, met | extracted core, chain bench |
| wakeup | chain.settle_ms | at most 30 ms | 21.2 to 22.9 ms, met | extracted core, chain bench |
| ready_order | chain.ready_margin_ms | at least 0 ms | 4.5 to 6.3 ms, met | extracted core, chain bench |
| ready_order_small (own row) | chain_small.ready_margin_ms | at least 0 ms | 3.44 to 3.91 ms at 10 uV, two mismatch samples at typical, met | extracted core, chain_small bench |
| filter_response | filter.err_db | at most 0.5 dB | 0.061 to 0.088 dB, met (ideal network 0.012 dB) | filter bench, phases from clkgen |
| preamp_noise, core_noise | noise.preamp_nv, core_noise.preamp_nv | at most 70 nV/rtHz | 53.1 to 68.8 nV/rtHz (estimate from .noise), met | extracted core |
| offset | offset.residual_uv | at most 10 uV | 1.90 to 2.08 uV at typical, 1.78 to 1.92 uV at slow 0 C, 0.90 to 1.07 uV at slow 70 C, 6.33 to 6.86 uV at fast 70 C, met; the 3 uV stretch row is missed at fast 70 C | extracted core, offset bench, 8 mismatch samples a corner |
| offset_after_demodulator (own row) | offset_post.input_uv | at most 0.5 uV | 0.16 to 1.47 uV at typical, 4 of 8 samples outside after three attempts, not met (signoff/pending; signoff sim, 2026-12-24) | offset_post bench, 8 mismatch samples |
| active_power | power.active_uw | at most 6 uW | 4.01 uW at typical, met | extracted core, sequencer on XSPICE models |
| powerdown_current | powerdown.iq_na | at most 250 nA | 1.2 to 172.6 nA (172.6 at fast 70 C), met | extracted core, clk running then stopped |
| powerdown_output_diff, powerdown_output_cm | powerdown.out_diff_mv, out_cm_err_mv | at most 1 mV, 10 mV | at most 0.0003 mV and 0.013 mV, met | powerdown bench |
| pm_preamp, pm_preamp_cmfb | stability.preamp_pm_deg, preamp_cmfb_pm_deg | at least 45 deg | 77.9 to 79.5 deg, 70.0 to 79.1 deg | preamplifier schematic, stability bench |
| pm_filter, pm_filter_cmfb | stability.filter_pm_deg, filter_cmfb_pm_deg | at least 45 deg | 87.2 to 89.2 deg, 83.6 to 90.0 deg | stability bench, worse of both phases |
| pm_postamp, pm_postamp_cmfb | stability.postamp_pm_deg, postamp_cmfb_pm_deg | at least 45 deg | 89.5 to 89.9 deg, 87.1 to 89.8 deg | stability bench, worse of both phases |
| startup_current, startup_time | startup.iref_na, time_us | at least 20 nA, at most 1000 us | 74.8 to 189.5 nA, 0 to 102 us | startup bench at 1.08 V and 1.32 V |
| noise_integrated, model_agreement | model.noise_uvrms, model.gain_error_db | 2 uVrms, 0.5 dB | 1.48 to 1.67 uVrms (estimate from .noise), met; the 1.4 uVrms stretch row is missed. Gain error 0.010 to 0.083 dB, met (signoff sim model at each corner, 2026-12-24, doc/notes_model.md) | model, from block runs of the extracted core and the schematics, against its own 30 ms chain |
| logic_bench, logic_reset | sequencer.* | 0, 0 | not built as a bench (the Icarus testbench in rtl/ gives 0 failures, 0 unknown outputs) | sequencer |
| flow_setup, flow_hold, flow_violations | flow.setup_slack_ns, hold_slack_ns, violations | at least 0 ns, 0 ns, at most 0 | 999.048 ns, 0.127 ns, 0, met (worst of the slow and fast Liberty corners with a 5% derate; signoff sim flow, 2026-12-24, 16:36 UTC, commit 6724e3b) | sequencer routed by ORFS, flow bench |

signoff marks the honpile rows "met on the schematic" because the blocks other than the core are not drawn. The benches clock, supply and edges have no row and were run with `signoff sim signoff/honpile.toml BENCH --corner CORNER` before this work (doc/notes_clock.md, section 2). The crossings are in doc/crossings.md.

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

The project needs ngspice 45, xschem, Magic, Netgen, the klayout Python module ($PYTHON_EXE), Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and signoff, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from signoff means signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make            # netlists, sequencer, model, core layout, chain at typical
    make model      # the real-number model and one wake-up on its defaults
    make layout     # build/layout/core.gds from layout/core.tcl
    make flow       # the sequencer routed by ORFS in build/flow, with its slack and violations
    make check      # pytest, then signoff run signoff/core.toml and signoff/honpile.toml
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI

The datasheet's row table and curves are written from a finished `signoff run` by tools/datasheet_table.py and tools/datasheet_plots.py; the latter needs matplotlib, which CI does not install, since CI does not draw them.

`make` netlists every leaf cell with xschem into build/cells, adds the estimated wire loads, draws the core in Magic, synthesises the sequencer with Yosys to sg13g2_stdcell, compiles the real-number model and runs one wake-up on it, and runs the chain bench at typical. .ci/run installs what CI needs, calls `make check` and prints the CPU time of every bench (tools/cputime.py) and signoff/pending.

Two configurations are signed off. signoff/core.toml holds the drawn core alone (DRC, LVS, extraction, core_noise on the extracted core, and the planted layout fault). In signoff/honpile.toml the core carries its layout, so every bench that holds it (chain, chain_small, noise, offset, power, powerdown) simulates the extracted core, while the other blocks are schematics with estimated wire loads. The stability bench breaks the preamplifier's loops on its own schematic, since the extracted core is one flat cell.

The whole-macro benches (chain, power, powerdown, clock, edges) simulate the synthesised sequencer as ngspice's own XSPICE digital models, mapped cell by cell from the Yosys netlist by rtl/netlist2xspice.py (`make -C rtl xspice`), not on the standard cells' transistors, whose flip-flops stop ngspice (doc/notes_chain.md, section 4). The XSPICE models draw no supply current, so the sequencer's own current is not in the power and powerdown figures (signoff/pending, sequencer_on_transistors). The benches clock, edges and supply have no row and are run with `signoff sim signoff/honpile.toml BENCH --corner CORNER`.

## 4. Files

The project is laid out as follows.

| Folder    | Contents                                                                  |
|-----------|---------------------------------------------------------------------------|
| cells/    | xschem leaf cells drawn with wires; clkgen_shifters.py types out the level shifter row of clkgen.sch |
| spice/    | core.spice, filter.spice, honpile.spice                                   |
| model/    | honpile_model.sv (real-number model of the chain), its testbench, bench.py (the model bench) and their tests |
| rtl/      | sequencer.sv, its testbench, synthesis, the XSPICE and d_cosim builds and their tests |
| flow/     | config.mk, sequencer.sdc and run.sh, the sequencer's ORFS flow and timing, with the track, routing and fill hooks and tests |
| benches/  | ngspice decks and the thermopile, vocm and ADC bench models               |
| measure/  | Python measurement scripts and their tests                                |
| layout/   | core.tcl (the core in Magic Tcl), rhigh_layers.py (the layers Magic leaves out of rhigh), core_png.py (the layout picture) |
| tools/    | wireload.py (estimated wire loads), cputime.py (CPU time of each bench), biquad_network.py (the ideal biquad against H(s)), crossings.py (the crossings sweep), datasheet_table.py and datasheet_plots.py (the datasheet's row table and curves from a sign-off run), with tests |
| tests/    | faults/: the four planted faults, patches applied to a copy (doc/notes_faults.md); cases/: inputs of the tools' tests |
| signoff/  | honpile.limits.toml and core.limits.toml (copied from the lock), honpile.toml, core.toml, pending |
| doc/      | datasheet.md with its plots, design_review.rst, crossings.md, the design notes of each block and the layout picture |

Every leaf cell (bias, biquad, chopper, clkgen, ota, postamp, preamp, preamp_cmfb) is drawn in xschem with wires, and its .sch file is the source of its netlist (leaf schematic notes, section 1).

## 5. CPU time

Every bench deck ends its control section with tools/ngspice_cpu.sh, which prints the user and system CPU time of its ngspice process, and .ci/run tables those figures with tools/cputime.py after `make check`. (ngspice's own 'Total analysis time' comes from the wall clock in this build, so it is not used.) The table below is that table from the CI run of 2026-12-24 at 10:22 UTC on commit 170ac16, on 8 cores.

| Bench       | Runs | CPU s, sum | CPU s, largest run | Note |
|-------------|------|------------|--------------------|------|
| core_noise  | 4    | 6.7        | 2.2                | signoff/core.toml |
| chain       | 4    | 7311.6     | 2024.2             | 56 ms at each corner, extracted core |
| chain_small | 2    | 2941.9     | 1516.8             | 56 ms, two mismatch samples |
| filter      | 4    | 4499.2     | 1205.6             | 112 ms, phases from clkgen |
| offset      | 32   | 14264.1    | 491.2              | 8 mismatch samples at each corner |
| offset_post | 8    | 1200.6     | 168.4              | 8 mismatch samples at typical |
| power       | 1    | 236.6      | 236.6              | |
| powerdown   | 4    | 895.3      | 260.4              | 10 ms, clk running then stopped |
| stability   | 4    | 106.7      | 31.1               | |
| startup     | 8    | 8.7        | 1.6                | |
| noise       | 4    | 5.3        | 1.7                | |
| all         | 75   | 31476.7    |                    | 525 minutes |

`make check` took 4946 s (82 minutes) of wall time, and the run used 525 minutes of user and 1.0 minute of system CPU time (bash's `times`). That is within CI's 120 minutes but far above the 30 aimed at. The extracted core roughly doubled the chain's time (2024 s at its largest against 1039 s on the schematic), and the 32 offset runs, the largest share, take about 7.4 minutes each; both stay in signoff/pending (chain_cpu_time).
