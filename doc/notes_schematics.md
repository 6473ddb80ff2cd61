# Leaf schematic notes

## 1. Drawn schematics

Every leaf cell is drawn in xschem with wires, from the kit's sg13g2_pr symbols, and its .sch file is the source of its netlist. The core's three cells (chopper, preamp, preamp_cmfb) are described in the core and bias design notes, section 6. This note covers the other five: bias, ota, postamp, clkgen and biquad, which replaced the schematics typed out from device lists by a script with net labels and no wire. The devices, sizes, nets and size reasons are those of the former device lists. Each device carries its reason as a text beside it.

The ports are ipin, opin and iopin symbols placed in the order of the .subckt line, because the netlists in spice/ instantiate the cells by position. Nets are joined by wires. Labels are used only at ports, on nets that cross the sheet (clock phases, shifter outputs, the feedback from y2p and y2n, vocm), and on the vdda and vss bulks of the switches. Every internal net keeps its former name through a wire label, since the stability bench probes internal nodes by name (xf_a1_ota1.cmp, for example).

The sheets are laid out as follows.

| Cell    | Layout |
|---------|--------|
| bias    | vdda at the top and vss at the bottom. From left to right: the beta multiplier (MB1 to MB4, RB) with its power-down pull-ups, the start-up kick, the vtp and vbpc branch, the vbnc and vbn branch, the bias_ok comparator with its two inverters, and the three reference outputs. The vbp and nref gate lines cross the sheet. |
| ota     | vdda at the top and vss at the bottom. The bias diodes are at the left, the folded cascode is mirrored about a vertical centre line (outn half left, outp half right, tail at the top of the centre line), and the switched-capacitor CMFB is at the right: Cc from each output to the cmp line, the Cs pair on its shared plate csb between the two PMOS plate switches, the output and vocm switches of each side below it, and the replica of one output half (MPCM, MPCR, MNCR, MNTP, MPTR) at the far right. The cmp, vcp, vbp, vcn and ib lines cross the stage. |
| postamp | Side p above and side n mirrored below a horizontal vocm line. The signal runs from inp through the input switch, the input capacitor, the summing node and the offset capacitor to x3n; the feedback capacitor and its switches sit above the summing node, and the shunt switches hang from their nodes to vocm. Each switch is an NMOS and a PMOS side by side. |
| clkgen  | Five strips, each with vdda at its top and vss at its bottom, joined at the left edge: the supply-loss detectors, the five vddd-to-vdda shifters and the bias_ok shifter (with the vddd rail above vdda); the phi1 request, inner delay, phi1, phi1e and interlock delay; the same for phi2 with the run delay; the chop latch and ch with its break delay; chb with its break delay, rst, hold and en_a. Gates are drawn as CMOS stacks, signals within a strip are wired and signals between strips are labelled. |
| biquad  | Side p above and side n mirrored below a horizontal vocm line, the first integrator on the left and the second on the right. Each integrator has its input branches at the left, the summing node on the middle line, the integrating capacitor with its reset switch above, and the offset capacitor and the offset-sampling switch at the right. The crossed feedback (y2n into side p, y2p into side n) is labelled. |

The five vddd-to-vdda level shifters of clkgen are one regular array, typed out by cells/clkgen_shifters.py and pasted into the sheet; tools/tests/test_clkgen_shifters.py fails if the sheet no longer holds the script's output unchanged. Every other line of the five sheets was written by hand as xschem text, including both sides of the biquad and postamp and both phase generators of clkgen.

## 2. Comparison with the former netlists

Each drawn schematic was netlisted with the xschem command of the Makefile (`HOME` set to a writable folder holding .xschem, `--tcl 'set top_is_subckt 1; set undo_type memory'`) into a folder outside the tree. It was compared on 2026-12-24 with netgen 1.5.321 against the netlist of the generated schematic it replaces, build/cells/raw/CELL.spice kept from `make netlists` on commit 2835937:

```
HOME=$PWD/build/draw/home xschem -n -s -q -x \
    --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o $PWD/build/draw/out -N CELL.spice cells/CELL.sch
netgen -batch lvs "out/CELL.spice CELL" "../ref_raw/CELL.spice CELL" \
    $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.out
```

The results per cell are given below.

| Cell    | Devices | Nets | netgen result            | Drawn netlist against the former one |
|---------|---------|------|--------------------------|--------------------------------------|
| bias    | 31      | 21   | Circuits match uniquely  | identical apart from the sch_path line |
| ota     | 25      | 19   | Circuits match uniquely  | identical apart from the sch_path line |
| postamp | 34      | 23   | Circuits match uniquely  | identical apart from the sch_path line |
| clkgen  | 204     | 106  | Circuits match uniquely  | identical apart from the sch_path line |
| biquad  | 94      | 45   | Circuits match uniquely  | identical apart from the sch_path line |

The kit devices are subcircuit calls in these netlists, so netgen compares their connections but not their sizes. The sizes are checked by the text comparison instead: each drawn netlist equals the former one line for line (`diff`, the sch_path comment left out), because the sheets keep every instance name, property and net name, the instance order and the order of the port pins. After cells/src and its script were removed, `make -B netlists` gave the same raw netlists for all five cells. No design failure was met while drawing.

## 3. Benches at typical

The netlists were then simulated at typ_1p20V_27C, one bench each, with `signoff sim signoff/honpile.toml BENCH --corner typ_1p20V_27C --out build/signoff/BENCH` on 2026-12-24 after `make -B netlists`. The figures below are from those runs.

| Bench     | Cells checked                | Figures at typical |
|-----------|------------------------------|--------------------|
| startup   | bias                         | iref_na 110.44 at 1.08 V and 115.84 at 1.32 V, time_us 0 |
| stability | bias, biquad, ota, postamp   | filter_pm_deg 89.60, filter_cmfb_pm_deg 84.65, postamp_pm_deg 89.60, postamp_cmfb_pm_deg 87.20 (preamp 78.76 and 74.89) |
| clock     | clkgen                       | nonoverlap_ns 31, early_ns 10, late_ns 7, break_ns 9, chop_after_phi2e_ns 11, chop_before_phi1_ns 20, phi2_at_run_mv 0.002, supply_ua 0.041 |
| filter    | biquad, ota, clkgen          | err_db 0.0865 (1179 CPU s) |

Every figure that has a row is within the specification's limit. The clock bench has no row, and its figures equal the typical row of the clkgen and sequencer design notes, section 2. Since the netlists did not change, these runs show that the build from the drawn sheets netlists and simulates; they say nothing new about the design.
