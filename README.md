# honpile

honpile is a chopper-stabilized thermopile read-out macro for the infrared sensor of an ear thermometer, in IHP SG13G2 with sg13_lv devices only. It amplifies a thermopile voltage of 10 to 600 uV in a 50 Hz band by 60 dB within 6 uW, from an analog supply of 1.08 to 1.32 V, with a power-down and a defined wake-up. The input is chopped at 3.2 kHz, amplified by about 42 dB in a weak-inversion telescopic preamplifier whose gain is a resistor ratio times ln K, demodulated, band-limited by a switched-capacitor Butterworth biquad clocked at 6.4 kHz, and amplified by 18 dB (a capacitor ratio of 8) in a switched-capacitor post-amplifier. A sequencer brings the chain up after enable and raises ready once the output has settled.

    thermopile -- inp/inn --> modulator --> preamp 42 dB --> demodulator --> biquad 0 dB --> post-amp 18 dB --> outp/outn
                    vtp <-- bias --> currents, bias_ok              clkgen: ch, phi1, phi2 <-- sequencer <-- clk, en, bias_ok
                                                                    vocm (from the ADC) --> biquad, post-amp, outputs

## 1. Results

The datasheet (doc/datasheet.md) gives every row at every corner with its run and source, the timing of power-down and wake-up, and the main curves. The last whole CI run was started on 2026-12-27 at 17:35 UTC on commit db6112d (`HOME= bash .ci/run` in a clean clone, empty HOME). It gave SIGNOFF PASS for signoff/core.toml and signoff/honpile.toml, every bench giving its figure at every corner and sample with no stopped run, and make check took 6386 s (106 minutes) of wall time and 792 CPU minutes, on a machine of the kind of the runs of 05:36 and 11:24 UTC (Intel Xeon at 2.0 GHz, 8 cores), against 8586 s and 964 CPU minutes at 11:24 UTC. The chain bench now runs chain_small's samples beside its own deck, so the long runs start first, and the offset bench's decks are shorter, the post deck's settled value fitted at the biquad's poles (section 5). Against the run of 11:24 UTC only the offset rows moved, by -0.19 to +0.40 uV (Offset bench notes, section 14). The CI runs of the landings on commits f7c47eb, ff0cf13, e48dc5a, fd52310 and aa8783d were stopped at CI's 7200 s, the last on a machine of this kind at the pace of the run of 11:24 UTC.

The two CI runs before the run of 01:23 UTC failed on stopped runs alone: the run on commit dceb8db (1 ns window) at the model bench's chain at typical, and the run of 2026-12-25, 20:15 UTC (commit f9058ab, 2 ns window) at six runs within 50 ns of a clk edge. Every figure they gave met its row.

The following table gives the main figures of the run of 17:35 UTC. The core is its extracted layout in every bench that holds it (chain, chain_small, model, noise, offset, power, powerdown, supply_order), with its parallel fingers merged and its extracted junction areas taken as they are in all but the noise bench; the other blocks are schematics with estimated wire loads, and noise figures are estimates from .noise.

| Row | Limit | Result |
|-----|-------|--------|
| dc_gain | 57 to 63 dB | 60.35 dB typical, 59.77 dB slow 0 C, 59.75 dB slow 70 C, 60.11 dB fast 70 C |
| wakeup, ready_order | at most 30 ms, at least 0 ms | settled 24.01 to 24.17 ms after enable, ready 3.44 to 3.59 ms later |
| filter_response | at most 0.5 dB | 0.047 to 0.083 dB, on ideal phases with clkgen's edges |
| preamp_noise, preamp_noise_margin (own row) | at most 70 and 66.5 nV/rtHz | 50.4 to 66.3 nV/rtHz |
| offset at the pins (8 samples a corner, extracted core) | at most 10 uV | 0.16 to 4.08 uV over the 32 runs (0.55 to 2.92 typical, 0.16 to 1.57 slow 0 C, 0.66 to 2.47 slow 70 C, 0.37 to 4.08 fast 70 C); the 3 uV stretch row missed at fast 70 C by three samples; other draws of the post deck gave larger post parts (signoff/pending, offset_post_spread) |
| noise_integrated (model bench) | at most 2 uVrms | 1.32 to 1.50 uVrms, the 1.4 uVrms stretch row missed at slow 70 C and fast 70 C |
| noise_with_source (own row, model bench) | at most 2 uVrms | 1.51 to 1.76 uVrms |
| model_agreement (model bench) | at most 0.5 dB | 0.031 dB typical, 0.026 dB slow 0 C, 0.010 dB slow 70 C, 0.011 dB fast 70 C, against the chain bench's run of each corner |
| linearity, inl, output_common_mode (own rows, model bench) | at most 0.1 dB, 3 uV, 30 mV | 0.0013 to 0.022 dB; 0.11 to 1.60 uV; 2.1 to 4.1 mV |
| active_power | at most 6 uW | 4.96 uW, the sequencer's cells on transistors included |
| powerdown_current | at most 250 nA | 1.4 to 15.0 nA at typical and slow, 164.7 nA at fast 70 C |
| phase margins | at least 45 deg | 69.5 deg at the least (preamplifier CMFB, fast 70 C) |
| startup_current, startup_time | at least 20 nA, at most 1000 us | 87.0 to 221.2 nA, 0 to 101 us, read on the bias with diode loads and without the core, so the bias in the macro starts more slowly |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | 999.0 ns, 0.127 ns, 0 |
| ready_order_small (own row) | at least 0 ms | 3.28 to 3.44 ms at 10 uV, two mismatch samples |
| en_pulse (own row) | at least 0 ms | 3.28 to 3.44 ms typical, 3.28 to 3.75 ms slow 0 C, two mismatch samples each, ready rising once after en returns |
| supply_order_powerdown, supply_order_ready (own rows) | at most 250 nA, at least 176 clk edges | 11.1 nA typical, 220.0 nA fast 70 C; 176 edges at both, in both supply orders |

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

The offset row is read at the macro's pins by the command bench `offset` (benches/offset.py). For each fixed-seed sample it runs the core deck (benches/offset.sp, the core with the biquad as its load, reading the core's gain from a 200 uV step) and the deck of the part after the demodulator (benches/offset_post.sp, the biquad and the post-amplifier with the ADC load and clkgen on transistors, whose output offset is referred to the biquad input through the corner's gain from a table in benches/offset.py, since mismatch moves that gain by about 1%), and adds the two offsets at the input with their signs. The second deck draws its mismatch from the sample's seed plus 5000, so its devices do not reuse the first deck's draws. The post deck's output still rings at the biquad's poles at its reads, 12 to 37 periods after the integrators' release, so its settled value is the constant of a fit at the poles of H(s) (Offset bench notes, section 14).

signoff starts the specification's rows before the project's own, so the chain bench (benches/chain.py) runs, at each corner of chain_small's rows, chain_small's deck of each of their samples beside its own deck, on the header that signoff gives that sample; the chain_small bench takes such a run when its deck, header and netlist are its own, and otherwise runs its deck itself (Chain integration notes, section 13).

Two configurations are signed off. signoff/core.toml holds the drawn core alone (DRC, LVS, extraction, core_noise on the extracted core, and the planted layout fault). In signoff/honpile.toml the core carries its layout, so every bench that holds it (chain, chain_small, model, noise, offset, power, powerdown, supply_order) simulates the extracted core, while the other blocks are schematics with estimated wire loads. The stability bench breaks the preamplifier's loops on its own schematic, since the extracted core is one flat cell.

Magic extracts each finger of the core's transistors as a device of its own, 256 in all against the 40 of the schematic. Every bench that holds the core but the noise bench runs as a signoff command (benches/chain.py for the chain and chain_small decks, benches/deck.py for the powerdown and edges decks, and the offset, power, supply-order and model scripts) and merges the fingers that share their four nets, model and size into one device with m = their count and their mean junction areas (tools/fingers.py), 66 devices in all; the extracted wiring capacitances stay as they are. The macro decks then take about 38% less CPU time (Chain integration notes, section 11). The filter bench takes clkgen's phases from ideal sources with clkgen's edges at typical (benches/phases.inc), since it needs them only as the biquad's clock (Filter design notes, section 10).

Every transient bench of clkgen, the filter or the whole macro takes one set of solver settings, benches/solver.inc, and every bench that holds clkgen on transistors takes the step window of benches/window.inc, which puts breakpoints every 1 ns over the first 32 ns and every 4 ns up to 112 ns after each clk edge, and every 0.5 ns from 4 to 20 ns after each rising edge, where the sequencer's outputs flip the chop path. The kit's MOS model, compiled for ngspice through OSDI, takes no limiting of the Newton update, so a step that spans clkgen's switching can throw the iterate to NaN, from which ngspice does not recover; that was the cause of every 'timestep too small' stop met (Chain integration notes, section 3). A change of clkgen's timing needs the window to follow it.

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
| benches/  | ngspice decks, the thermopile, vocm and ADC bench models, the ideal phases of the filter bench, and the scripts of the command benches (deck.py runs a macro deck on the merged core, chain.py the chain and chain_small decks), and their tests in benches/tests |
| measure/  | Python measurement scripts and their tests                                |
| layout/   | core.tcl (the core in Magic Tcl), rhigh_layers.py (the layers Magic leaves out of rhigh), core_png.py (the layout picture) |
| tools/    | wireload.py (estimated wire loads), fingers.py (the extracted core's parallel fingers as one device each), cputime.py (CPU time of each bench), biquad_network.py (the ideal biquad against H(s)), crossings.py (the crossings sweep), datasheet_table.py and datasheet_plots.py (the datasheet's row table and curves from a sign-off run), with tests |
| tests/    | faults/: the four planted faults, patches applied to a copy (doc/notes_faults.md); cases/: inputs of the tools' tests |
| signoff/  | honpile.limits.toml and core.limits.toml (copied from the lock), honpile.toml, core.toml, pending |
| doc/      | datasheet.md with its plots, design_review.rst, crossings.md, the design notes of each block and the layout picture |

Every leaf cell (bias, biquad, chopper, clkgen, ota, postamp, preamp, preamp_cmfb) is drawn in xschem with wires, and its .sch file is the source of its netlist (leaf schematic notes, section 1).

## 5. CPU time

Every bench deck ends its control section with tools/ngspice_cpu.sh, which prints the user and system CPU time of its ngspice process, and .ci/run tables those figures with tools/cputime.py after `make check`. (ngspice's own 'Total analysis time' comes from the wall clock in this build, so it is not used.) The command benches model, sequencer and flow print no such line and are not in the table; the offset, power and supply-order benches write the sum of their decks, benches/deck.py writes the powerdown deck's own, benches/chain.py the chain deck's own, and for chain_small that of the chain bench's side run that it takes. The table below is from the CI run of 2026-12-27 started at 00:26 UTC on commit 8ae4e66, on 8 cores, beside the run of 2026-12-26, 18:12 UTC on commit a6fe310; every run went through in both. The offset bench's post decks are the same in both runs and took 434 to 552 CPU s (mean 471 s) in the new run against 454 to 604 s (mean 537 s), so the new run's machine was about 12% faster.

| Bench        | Runs | CPU s, sum (00:26) | CPU s, largest run (00:26) | CPU s, sum (18:12) | Note |
|--------------|------|--------------------|----------------------------|--------------------|------|
| core_noise   | 4    | 4.7                | 1.4                        | 5.5                | signoff/core.toml |
| chain        | 4    | 7011.9             | 1773.2                     | 11835.4            | 56 ms at each corner, fingers merged since 97efb4e |
| chain_small  | 4    | 5692.3             | 1445.3                     | 7428.3             | 33.75 ms wake-up at 10 uV with en low for 20 us, two mismatch samples at typical and slow 0 C, fingers merged |
| filter       | 4    | 478.7              | 123.6                      | 3103.5             | 50 ms, on ideal phases since 97efb4e, with no step window |
| offset       | 32   | 18033.9            | 659.2                      | 22281.5            | core deck (fingers merged) and post deck (no core, unchanged), 8 mismatch samples at each corner |
| power        | 1    | 428.7              | 428.7                      | 489.1              | macro deck and the sequencer's cells on transistors, side by side |
| powerdown    | 4    | 1485.0             | 385.8                      | 1873.8             | 10 ms, clk running then stopped, fingers merged |
| supply_order | 2    | 2930.4             | 1466.7                     | 3797.1             | four 3 ms decks at typical and fast 70 C, side by side, fingers merged |
| stability    | 4    | 133.6              | 37.3                       | 115.5              | |
| startup      | 8    | 7.0                | 0.9                        | 6.2                | |
| noise        | 4    | 4.9                | 1.5                        | 4.5                | the core as extracted |

The model bench, not in the table, took 1209 to 1250 CPU s a corner in the run of 00:26 UTC, its 30 ms chain 1128 to 1168 s of it, against 1590 to 1656 s for that chain in the run of 18:12 UTC. `make check` took 6037 s (101 minutes) of wall time and 694 minutes of user CPU time in the run of 00:26 UTC, against 8199 s and 970 CPU minutes in the run of 18:12 UTC; the benches of signoff/honpile.toml took 5707 s against 7862 s, and the faults check, which runs the power bench alone after every other run, 309 s. The offset bench's post decks, which hold no core and keep clkgen on transistors (Offset bench notes, section 11), are now about three eighths of the benches' CPU time (about 15100 of 41100 s with the model bench). The CI runs of the landings on commits f7c47eb and ff0cf13, with the benches of b71fc01 (6863 s in the run of 2026-12-26, 01:23 UTC) and of a6fe310, were stopped at CI's 7200 s, so the machine of those landings was slower than the one of 01:23 UTC. On a machine as slow as the one of 18:12 UTC this run would take about 6800 s (6037 s times 1.12, an estimate and not a run), within CI's 7200 s by about 7 minutes only. The 30 minutes aimed at, and the 240 CPU minutes of a 2-core machine, are not reached (signoff/pending, chain_cpu_time; Chain integration notes, sections 6 and 11).

The CI run of 2026-12-27, 05:36 UTC (commit c30f0b0) ran on a slower machine (Intel Xeon at 2.0 GHz, 8 cores), which ran the same decks 1.6 to 2.5 times slower than the one of 00:26 UTC: make check took 10752 s (179 minutes) and 1226 CPU minutes. The CI run of 11:24 UTC (commit 8d39229) ran on a machine of the same kind, with two changes (Chain integration notes, section 12): the model bench compares the model with the chain bench's run of its corner, when that run holds the same deck, header and netlist, in place of a 30 ms chain of its own (Model design notes, sections 3 and 8), so the sign-off runs four long chains where it ran eight; and the power-down and en-low supply-order decks end their step windows where clk stops. make check took 8586 s (143 minutes) of wall time and 964 CPU minutes; the benches of signoff/honpile.toml took 8070 s and its faults check 474 s.

| Bench        | Runs | CPU s, sum (11:24) | CPU s, largest run (11:24) | CPU s, sum (05:36) | Note |
|--------------|------|--------------------|----------------------------|--------------------|------|
| core_noise   | 4    | 10.5               | 3.3                        | 10.1               | signoff/core.toml |
| chain        | 4    | 15306.5            | 3858.2                     | 17413.1            | unchanged deck |
| chain_small  | 4    | 9316.3             | 2368.4                     | 9159.1             | unchanged deck |
| filter       | 4    | 1109.1             | 288.3                      | 1049.7             | |
| offset       | 32   | 23718.6            | 826.3                      | 27902.4            | core decks 149 to 226 s, post decks 491 to 591 s, unchanged decks |
| power        | 1    | 668.6              | 668.6                      | 672.2              | |
| powerdown    | 4    | 1807.5             | 455.1                      | 2441.9             | windows end at clk's last edge |
| supply_order | 2    | 4060.5             | 2032.2                     | 4957.3             | windows of the en-low decks end at clk_stop |
| stability    | 4    | 234.4              | 64.6                       | 224.8              | |
| startup      | 8    | 14.7               | 2.4                        | 12.8               | |
| noise        | 4    | 10.5               | 3.1                        | 10.0               | |

The model bench, not in the table, took 138 to 172 CPU s a corner for its block runs, against 2174 to 2262 s with its 30 ms chain in the run of 05:36 UTC. The unchanged decks (chain, offset) took 12 to 15% less CPU time than at 05:36 UTC, so this machine was somewhat faster or less loaded. signoff starts the project's own rows after the specification's, so the four chain_small runs started 90 minutes in and held four cores alone for the last 29 minutes of the benches. The landing on aa8783d, with these benches, was stopped at CI's 7200 s at the same pace (78 run folders 6000 s into make check in both).

The CI run of 17:35 UTC (commit db6112d) ran on a machine of the same kind with three changes (Chain integration notes, section 13): the chain bench runs chain_small's deck of each of its samples beside its own deck at typical and slow 0 C, and the chain_small bench takes those runs; the offset core deck ends at 1.96 ms with four reads in each mean; and the post deck ends at 42 periods, its output's settled value fitted at the biquad's poles (Offset bench notes, section 14). make check took 6386 s (106 minutes) of wall time and 792 CPU minutes; the benches of signoff/honpile.toml took 5974 s and its faults check 380 s. Twelve runs shared the eight cores until the side runs ended about 3600 s in, so the chains ended 4789 to 4901 s in, and the benches ended with the two supply-order runs, side by side with nothing else, from 5356 to 5974 s.

| Bench        | Runs | CPU s, sum (17:35) | CPU s, largest run (17:35) | CPU s, sum (11:24) | Note |
|--------------|------|--------------------|----------------------------|--------------------|------|
| core_noise   | 4    | 9.4                | 2.7                        | 10.5               | signoff/core.toml |
| chain        | 4    | 14738.1            | 3708.8                     | 15306.5            | unchanged deck, beside chain_small's side runs |
| chain_small  | 4    | 8963.1             | 2307.1                     | 9316.3             | the chain bench's side runs, unchanged deck |
| filter       | 4    | 985.2              | 247.3                      | 1109.1             | |
| offset       | 32   | 15407.1            | 540.4                      | 23718.6            | core decks 108 to 152 s (1.96 ms), post decks 283 to 395 s (42 periods) |
| power        | 1    | 531.1              | 531.1                      | 668.6              | |
| powerdown    | 4    | 1524.4             | 408.0                      | 1807.5             | |
| supply_order | 2    | 3884.0             | 1946.6                     | 4060.5             | |
| stability    | 4    | 180.3              | 56.1                       | 234.4              | |
| startup      | 8    | 10.5               | 1.5                        | 14.7               | |
| noise        | 4    | 9.7                | 2.8                        | 10.5               | |

The model bench, not in the table, took 109 to 130 CPU s a corner. The unchanged decks took 4% (the chains) to 29% (the startup bench's short runs) less CPU time than at 11:24 UTC, so the CPU times compare only roughly between the two runs. The 30 minutes aimed at, and the 240 CPU minutes of a 2-core machine, are not reached; on 2 cores the benches' 778 CPU minutes (the model bench's included) alone would take about 6.5 hours (signoff/pending, chain_cpu_time).
