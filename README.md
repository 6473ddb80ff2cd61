# honpile

honpile is a chopper-stabilized thermopile read-out macro for the infrared sensor of an ear thermometer, in IHP SG13G2 with sg13_lv devices only. It amplifies a thermopile voltage of 10 to 600 uV in a 50 Hz band by 60 dB within 6 uW, from an analog supply of 1.08 to 1.32 V, with a power-down and a defined wake-up. The input is chopped at 3.2 kHz, amplified by 40 dB in a weak-inversion telescopic preamplifier whose gain is a resistor ratio times ln K, demodulated, band-limited by a switched-capacitor Butterworth biquad clocked at 6.4 kHz, and amplified by 20 dB in a switched-capacitor post-amplifier. A sequencer brings the chain up after enable and raises ready once the output has settled.

    thermopile -- inp/inn --> modulator --> preamp 40 dB --> demodulator --> biquad 0 dB --> post-amp 20 dB --> outp/outn
                    vtp <-- bias --> currents, bias_ok              clkgen: ch, phi1, phi2 <-- sequencer <-- clk, en, bias_ok
                                                                    vocm (from the ADC) --> biquad, post-amp, outputs

## 1. Results

The datasheet (doc/datasheet.md) gives every row at every corner with its run and source, the timing of power-down and wake-up, and the main curves. The last whole CI run, of 2026-12-24 started at 18:25 UTC on commit ce2ca3b (`HOME= bash .ci/run` in a clean clone), gave SIGNOFF PASS for signoff/core.toml and SIGNOFF FAIL for signoff/honpile.toml, and exited with 2. In that commit the biquad carried the offset switches of a third attempt (doc/notes_filter.md, section 5), with which the chain stopped with 'timestep too small' at slow 0 C and fast 70 C and the powerdown run at fast 70 C. Those switches were taken back to the ones of the CI run of 10:22 UTC, under which every corner had run through, and the three runs were made again alone on the reverted netlist (`signoff sim signoff/honpile.toml BENCH --corner CORNER`, started 19:53 UTC). No whole CI run has been made on the reverted commit.

The following table gives the main figures. The core is the extracted layout in every bench that holds it, the other blocks are schematics with estimated wire loads, and noise figures are estimates from .noise.

| Row | Limit | Result | Run |
|-----|-------|--------|-----|
| dc_gain | 57 to 63 dB | 60.77 dB typical, 59.26 dB slow 70 C; 59.24 dB slow 0 C, 60.14 dB fast 70 C | CI 18:25; runs after the revert |
| wakeup, ready_order | at most 30 ms, at least 0 ms | 22.92 and 21.98 ms, ready 4.53 and 5.47 ms later, at typical and slow 70 C; 21.67 and 21.20 ms, ready 6.09 and 6.25 ms later, at slow 0 C and fast 70 C | CI 18:25; runs after the revert |
| filter_response | at most 0.5 dB | 0.062 to 0.087 dB | CI 18:25 |
| preamp_noise | at most 70 nV/rtHz | 53.1 to 68.8 nV/rtHz | CI 18:25 |
| offset (8 samples a corner) | at most 10 uV | 0.90 to 6.86 uV, the 3 uV stretch row missed at fast 70 C | CI 18:25 |
| noise_integrated | at most 2 uVrms | 1.48 to 1.67 uVrms, the 1.4 uVrms stretch row missed | CI 18:25, model bench |
| model_agreement | at most 0.5 dB | 0.010 to 0.083 dB | CI 18:25, model bench |
| active_power | at most 6 uW | 4.01 uW | CI 18:25 |
| powerdown_current | at most 250 nA | 1.2 to 9.1 nA at typical and slow; 172.6 nA at fast 70 C | CI 18:25; fast 70 C after the revert |
| phase margins | at least 45 deg | 70.0 deg at the least (preamplifier CMFB, fast 70 C) | CI 18:25 |
| startup_current, startup_time | at least 20 nA, at most 1000 us | 74.8 to 189.5 nA, 0 to 102 us | CI 18:25 |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | CI 18:25 |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | 999.0 ns, 0.127 ns, 0 | CI 18:25 |
| ready_order_small (own row) | at least 0 ms | 3.44 to 3.91 ms at 10 uV | CI 18:25 |
| offset_after_demodulator (own row) | at most 0.5 uV | 0.19 to 1.66 uV at typical with the switches kept, best figure 0.16 to 1.47 uV with those of attempt 3 (reverted), not met after three attempts (signoff/pending) | signoff sim offset_post, 2026-12-24; CI 18:25 |

The four planted faults were caught in that CI run (faults: 1 of 1 in core.toml, 3 of 3 in honpile.toml; doc/notes_faults.md). Rows not met, and parts of the specification not built, are listed in signoff/pending, which CI prints.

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

Every bench deck ends its control section with tools/ngspice_cpu.sh, which prints the user and system CPU time of its ngspice process, and .ci/run tables those figures with tools/cputime.py after `make check`. (ngspice's own 'Total analysis time' comes from the wall clock in this build, so it is not used.) The command benches model, sequencer and flow print no such line and are not in the table. The table below is from the CI run of 2026-12-24 started at 18:25 UTC on commit ce2ca3b, on 8 cores, in which the chain at slow 0 C and fast 70 C and the powerdown run at fast 70 C stopped early (section 1), so their sums are short of a full run.

| Bench       | Runs | CPU s, sum | CPU s, largest run | Note |
|-------------|------|------------|--------------------|------|
| core_noise  | 4    | 6.9        | 2.3                | signoff/core.toml |
| chain       | 4    | 5627.2     | 1977.2             | 56 ms at each corner, extracted core; two runs stopped |
| chain_small | 2    | 3454.6     | 1793.1             | 56 ms, two mismatch samples |
| filter      | 4    | 4922.6     | 1368.4             | 112 ms, phases from clkgen |
| offset      | 32   | 17964.6    | 678.1              | 8 mismatch samples at each corner |
| offset_post | 8    | 1484.8     | 251.6              | 8 mismatch samples at typical |
| power       | 1    | 236.1      | 236.1              | |
| powerdown   | 4    | 871.3      | 272.1              | 10 ms, clk running then stopped; one run stopped |
| stability   | 4    | 116.4      | 34.8               | |
| startup     | 8    | 10.1       | 1.8                | |
| noise       | 4    | 8.2        | 2.4                | |
| all         | 75   | 34702.8    |                    | 578 minutes |

`make check` took 6217 s (104 minutes) of wall time, and the run used 666 minutes of user and 1.6 minutes of system CPU time (bash's `times`), which includes the model bench (its four 30 ms chains), the flow and the faults. That is within CI's 120 minutes but far above the 30 aimed at (signoff/pending, chain_cpu_time). signoff starts the benches in the order of their rows, so the two chain_small runs of the project's own row started 69 minutes into the run and ran alone at its end.
