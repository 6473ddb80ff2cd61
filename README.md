# honpile

honpile is a chopper-stabilized thermopile read-out macro for the infrared sensor of an ear thermometer, in IHP SG13G2 with sg13_lv devices only. It amplifies a thermopile voltage of 10 to 600 uV in a 50 Hz band by 60 dB within 6 uW, from an analog supply of 1.08 to 1.32 V, with a power-down and a defined wake-up. The input is chopped at 3.2 kHz, amplified by about 42 dB in a weak-inversion telescopic preamplifier whose gain is a resistor ratio times ln K, demodulated, band-limited by a switched-capacitor Butterworth biquad clocked at 6.4 kHz, and amplified by 18 dB (a capacitor ratio of 8) in a switched-capacitor post-amplifier. A sequencer brings the chain up after enable and raises ready once the output has settled.

    thermopile -- inp/inn --> modulator --> preamp 42 dB --> demodulator --> biquad 0 dB --> post-amp 18 dB --> outp/outn
                    vtp <-- bias --> currents, bias_ok              clkgen: ch, phi1, phi2 <-- sequencer <-- clk, en, bias_ok
                                                                    vocm (from the ADC) --> biquad, post-amp, outputs

## 1. Results

The datasheet (doc/datasheet.md) gives every row at every corner with its run and source, the timing of power-down and wake-up, and the main curves. The last whole CI run was started on 2026-12-26 at 01:23 UTC on commit b71fc01 (`HOME= bash .ci/run` in a clean clone, empty HOME), on the step window that breaks every 1 ns over the first 32 ns after each clk edge, every 0.5 ns from 4 to 20 ns after each rising edge and every 4 ns up to 112 ns (Chain integration notes, section 3). It gave SIGNOFF PASS for signoff/core.toml and signoff/honpile.toml, every bench giving its figure at every corner and sample with no stopped run, and make check took 6863 s (114 minutes) of wall time and 789 CPU minutes.

The two CI runs before it failed on stopped runs alone: the run on commit dceb8db (1 ns window) at the model bench's chain at typical, and the run of 2026-12-25, 20:15 UTC (commit f9058ab, 2 ns window) at six runs within 50 ns of a clk edge. Every figure they gave met its row.

The following table gives the main figures of the run of 01:23 UTC. The core is its extracted layout in every bench that holds it (chain, chain_small, noise, offset, power, powerdown, supply_order), the other blocks are schematics with estimated wire loads, and noise figures are estimates from .noise.

| Row | Limit | Result |
|-----|-------|--------|
| dc_gain | 57 to 63 dB | 60.35 dB typical, 59.78 dB slow 0 C, 59.76 dB slow 70 C, 60.11 dB fast 70 C |
| wakeup, ready_order | at most 30 ms, at least 0 ms | settled 24.01 to 24.17 ms after enable, ready 3.44 to 3.59 ms later |
| filter_response | at most 0.5 dB | 0.045 to 0.086 dB |
| preamp_noise, preamp_noise_margin (own row) | at most 70 and 66.5 nV/rtHz | 50.4 to 66.3 nV/rtHz |
| offset at the pins (8 samples a corner, extracted core) | at most 10 uV | 0.02 to 6.81 uV over the 32 runs (0.02 to 3.05 typical, 0.61 to 2.58 slow 0 C, 0.15 to 1.51 slow 70 C, 3.76 to 6.81 fast 70 C); the 3 uV stretch row missed at fast 70 C and by typical sample 3 |
| noise_integrated (model bench) | at most 2 uVrms | 1.32 to 1.50 uVrms, the 1.4 uVrms stretch row missed at slow 70 C and fast 70 C |
| noise_with_source (own row, model bench) | at most 2 uVrms | 1.51 to 1.76 uVrms |
| model_agreement (model bench) | at most 0.5 dB | 0.031 dB typical, 0.026 dB slow 0 C, 0.010 dB slow 70 C, 0.003 dB fast 70 C |
| linearity, inl, output_common_mode (own rows, model bench) | at most 0.1 dB, 3 uV, 30 mV | 0.0012 to 0.022 dB; 0.11 to 1.60 uV; 2.1 to 4.1 mV |
| active_power | at most 6 uW | 4.96 uW, the sequencer's cells on transistors included |
| powerdown_current | at most 250 nA | 1.6 to 15.1 nA at typical and slow, 165.1 nA at fast 70 C |
| phase margins | at least 45 deg | 69.5 deg at the least (preamplifier CMFB, fast 70 C) |
| startup_current, startup_time | at least 20 nA, at most 1000 us | 87.0 to 221.2 nA, 0 to 101 us |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | 999.0 ns, 0.127 ns, 0 |
| ready_order_small (own row) | at least 0 ms | 2.34 to 4.06 ms at 10 uV, two mismatch samples |
| en_pulse (own row) | at least 0 ms | 2.34 to 4.06 ms typical, 3.59 to 4.38 ms slow 0 C, two mismatch samples each, ready rising once after en returns |
| supply_order_powerdown, supply_order_ready (own rows) | at most 250 nA, at least 176 clk edges | 11.2 nA typical, 220.4 nA fast 70 C; 176 edges at both, in both supply orders |

The four planted faults were caught in that run (faults: 1 of 1 in core.toml, 3 of 3 in honpile.toml; doc/notes_faults.md). Rows not met, and parts of the specification not built, are listed in signoff/pending, which CI prints.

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

The offset row is read at the macro's pins by the command bench `offset` (benches/offset.py). For each fixed-seed sample it runs the core deck (benches/offset.sp, the core with the biquad as its load, reading the core's gain from a 200 uV step) and the deck of the part after the demodulator (benches/offset_post.sp, the biquad and the post-amplifier with the ADC load, reading their gain from a 10 mV step), and adds the two offsets at the input with their signs. The second deck draws its mismatch from the sample's seed plus 5000, so its devices do not reuse the first deck's draws.

Two configurations are signed off. signoff/core.toml holds the drawn core alone (DRC, LVS, extraction, core_noise on the extracted core, and the planted layout fault). In signoff/honpile.toml the core carries its layout, so every bench that holds it (chain, chain_small, noise, offset, power, powerdown) simulates the extracted core, while the other blocks are schematics with estimated wire loads. The stability bench breaks the preamplifier's loops on its own schematic, since the extracted core is one flat cell.

Every transient bench of clkgen, the filter or the whole macro takes one set of solver settings, benches/solver.inc, and the step window of benches/window.inc, which puts breakpoints every 1 ns over the first 32 ns and every 4 ns up to 112 ns after each clk edge, and every 0.5 ns from 4 to 20 ns after each rising edge, where the sequencer's outputs flip the chop path. The kit's MOS model, compiled for ngspice through OSDI, takes no limiting of the Newton update, so a step that spans clkgen's switching can throw the iterate to NaN, from which ngspice does not recover; that was the cause of every 'timestep too small' stop met (Chain integration notes, section 3). A change of clkgen's timing needs the window to follow it.

The whole-macro benches (chain, power, powerdown, clock, edges) simulate the synthesised sequencer as ngspice's own XSPICE digital models, mapped cell by cell from the Yosys netlist by rtl/netlist2xspice.py (`make -C rtl xspice`), not on the standard cells' transistors, whose flip-flops stopped the whole-macro runs (Chain integration notes, section 4). The XSPICE models draw no supply current, so the power bench (benches/power.py) also runs the sequencer's standard cells on transistors alone (benches/sequencer_power.sp) and adds their vddd power to active_power (clkgen and sequencer design notes, sections 5 and 6). The powerdown row reads vdda, which the sequencer does not draw from. The supply-order bench (benches/supply_order.py) ramps vdda and vddd of the whole macro in both orders, 200 us apart, once with en high and once with en low, and reads the power-down current, the output common mode and the clk edge at which ready can rise (Chain integration notes, section 8). The benches clock, edges, supply and sequencer_power have no row and are run with `signoff sim signoff/honpile.toml BENCH --corner CORNER`.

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

Every bench deck ends its control section with tools/ngspice_cpu.sh, which prints the user and system CPU time of its ngspice process, and .ci/run tables those figures with tools/cputime.py after `make check`. (ngspice's own 'Total analysis time' comes from the wall clock in this build, so it is not used.) The command benches model, sequencer and flow print no such line and are not in the table; the offset bench writes the sum of its two decks. The table below is from the CI run of 2026-12-26 started at 01:23 UTC on commit b71fc01, on 8 cores, in which every run went through.

| Bench        | Runs | CPU s, sum | CPU s, largest run | Note |
|--------------|------|------------|--------------------|------|
| core_noise   | 4    | 4.1        | 1.1                | signoff/core.toml |
| chain        | 4    | 9101.2     | 2336.0             | 56 ms at each corner |
| chain_small  | 4    | 5355.5     | 1369.3             | 33.75 ms wake-up at 10 uV with en low for 20 us, two mismatch samples at typical and slow 0 C |
| filter       | 4    | 2899.8     | 750.6              | 50 ms |
| offset       | 32   | 19742.1    | 677.2              | core deck and post deck, 8 mismatch samples at each corner |
| power        | 1    | 419.3      | 419.3              | macro deck and the sequencer's cells on transistors |
| powerdown    | 4    | 1394.3     | 364.2              | 10 ms, clk running then stopped |
| supply_order | 2    | 2561.3     | 1290.9             | four 3 ms decks at typical and fast 70 C |
| stability    | 4    | 98.7       | 28.6               | |
| startup      | 8    | 6.8        | 1.2                | |
| noise        | 4    | 4.1        | 1.2                | |

`make check` took 6863 s (114 minutes) of wall time and 789 minutes of user CPU time, against 5867 s and 662 CPU minutes in the CI run on commit dceb8db (1 ns window, model bench's chain at typical stopped) and 4756 s and 527 CPU minutes in the run of 2026-12-25, 20:15 UTC (2 ns window, six runs stopped). The finer step window that every deck needs to run through cost 25 to 32% on the chain, filter and offset benches from the 2 ns to the 1 ns window, and 12 to 22% on the chain, chain_small, filter and offset benches from the 1 ns window to the present one (Chain integration notes, section 3); the model bench's four 30 ms chains took 1219.8 to 1279.2 CPU s each. The 30 minutes aimed at, and the 240 CPU minutes of a 2-core machine, are not reached (signoff/pending, chain_cpu_time).
