# Crossings of the supply and temperature ranges

## 1. Cases

The four corners of the specification tie the supply, the passives and vddd to the MOS corner: slow MOS with 1.08 V and worst-case passives, fast MOS with 1.32 V and best-case passives, and vdda always equal to vddd. The crossings below take the other pairings that the ranges allow (vdda and vddd each 1.08 to 1.32 V, 0 to 70 C), and each block's shortest bench is run at them once, outside CI.

The following table gives the cases. The diode corner follows the MOS corner, and the HBT corner, which no sg13_lv device uses, stays at that of the corner the case starts from.

| Case | MOS | Resistors, capacitors | Temperature | vdda  | vddd  | Run from                     | What it stresses |
|------|-----|-----------------------|-------------|-------|-------|------------------------------|------------------|
| C1   | ss  | wcs                   | 0 C         | 1.32 V | 1.32 V | slow_1p08V_0C, supplies raised | slow and cold devices at the high supply |
| C2   | ff  | bcs                   | 70 C        | 1.08 V | 1.08 V | fast_1p32V_70C, supplies lowered | leakage and headroom of fast, hot devices at the low supply |
| C3   | ss  | bcs                   | 0 C         | 1.08 V | 1.08 V | deck of C1, libraries changed | slow transistors against small capacitors and low resistors |
| C4   | ff  | wcs                   | 70 C        | 1.32 V | 1.32 V | deck of C2, libraries changed | fast transistors against large capacitors and high resistors |
| C5   | ff  | bcs                   | 70 C        | 1.32 V | 1.08 V | fast_1p32V_70C, vddd lowered  | every vddd-to-vdda shifter input at 1.08 V on 1.32 V gates, leakage on vdda |
| C6   | ss  | wcs                   | 0 C         | 1.08 V | 1.32 V | slow_1p08V_0C, vddd raised    | the bias_ok shifter's 1.08 V input against its 1.32 V latch, slowest devices |
| C7   | ff  | bcs                   | 70 C        | 1.08 V | 1.32 V | fast_1p32V_70C, vdda lowered  | the reverse split where leakage is highest |
| C8   | ss  | wcs                   | 0 C         | 1.32 V | 1.08 V | slow_1p08V_0C, vdda raised    | the vddd-to-vdda shifters' slowest input NMOS against their 1.32 V latch PMOS |

C5 and C6 are the split-supply cases the plan names. C6 is run at ss and 0 C because there the shifter from vdda to vddd has the weakest pull-down against its latch, and C7 adds the same split at the fast, hot corner, where a PMOS left conducting draws the most. C8 covers the shifters from vddd to vdda at their weakest drive, which their device comments in clkgen size for.

## 2. Benches

Each block's shortest bench is run at the cases below. startup, noise and stability never use vddd, and signoff refuses a vddd that a deck does not use, so they run at C1 to C4 only. At C5 to C8 they would repeat a corner or another case (C5 is fast_1p32V_70C, C6 is slow_1p08V_0C, C7 is C2 and C8 is C1). The offset bench is run without mismatch (`--samples 0`), and the filter only at the cases that stress the biquad's switches and their clocking.

| Block     | Bench     | Cases        | CPU time a run |
|-----------|-----------|--------------|----------------|
| bias      | startup   | C1 to C4     | 1 to 2 s       |
| core      | noise     | C1 to C4     | 1 to 3 s       |
| OTAs      | stability | C1 to C4     | 20 to 30 s     |
| clkgen    | supply    | C1 to C8     | 30 s           |
| clkgen    | clock     | C1 to C8     | 95 to 135 s    |
| power-down| powerdown | C1 to C8     | 170 to 200 s   |
| core      | offset    | C1 to C8     | 5 to 7 minutes |
| biquad    | filter    | C2, C3, C6, C8 | 12 to 15 minutes |
| chain     | chain     | C5, C6       | 22 minutes     |

The filter is run at C2 for the leakage of its held capacitors at the low supply, at C3 for the slow switches against the smallest capacitors, and at C6 and C8 because its phases come from clkgen through the shifters at split supplies. C1, C4, C5 and C7 were left out for run time.

## 3. Running

`make crossings` builds the netlists and the sequencer and runs every case of sections 1 and 2 with tools/crossings.py, three ngspice runs at a time. It takes about an hour and a half on a shared machine, and it is not part of CI. One case or bench can be run alone:

    python3 tools/crossings.py sweep --cases C5,C6 --benches powerdown --jobs 3

Every case but C3 and C4 is a plain `signoff sim` run at one of the corners of signoff/honpile.toml with its supplies set by --at:

    signoff sim signoff/honpile.toml BENCH --corner CORNER --at vdd=VDDA [--at vddd=VDDD] [--samples 0] -j 1 --out build/signoff/crossings_CASE_BENCH

signoff cannot pair a MOS corner with other passives, so C3 and C4 take the deck (run.sp) and the cells (cells.spice) that signoff wrote for C1 and C2 (for the filter, C3 starts from C6) and change only the header:

    python3 tools/crossings.py derive SOURCE_RUN build/signoff/crossings_CASE_BENCH/spec/BENCH/CASE --mos ss --res bcs --cap bcs --temp 0 --vdd 1.08 --vddd 1.08

The runner replaces the cornerMOSlv, cornerMOShv, cornerRES and cornerCAP library lines, the .temp line and every .param line of vdd and vddd (signoff writes the supplies twice, before and after the control section), names the new setting in the title line, and writes a .spiceinit that loads the kit's OSDI models (psp103, psp103_nqs, r3_cmc, mosvar). It then runs `ngspice -b run.sp` in its own folder and the bench's post script from signoff/honpile.toml, with SIGNOFF_DIR set to that folder. It exits with 2 if the deck or a file it includes is missing, or if any header line to be changed is missing or doubled, and with 1 if ngspice exits non-zero, if its log holds an error, a 'timestep too small' or an aborted run, or if a figure of the bench is missing or not a number. With nothing changed it reproduced signoff's own figures exactly (startup at slow_1p08V_0C: 74.7925 nA and 102.017 us, noise at C1: 61.3643 nV/rtHz). tools/tests/test_crossings.py checks the header substitution against a known deck and the failures on a missing or garbled deck or log, with a stand-in ngspice.

Every run leaves a record in build/crossings/runs/CASE_BENCH.json (command, commit, changed files, a hash of cells.spice, start and end time, figures and problems), and `python3 tools/crossings.py table` gathers them into build/crossings/table.md and build/crossings/figures.csv. The sweep itself passes a run as done only when every figure of the bench is there, and it exits with 1 when any run stopped. It does not judge the rows; the limits in the tables below are those of signoff/honpile.limits.toml.

The figures below are from the sweep started on 2026-12-24 at 07:39 UTC (`python3 tools/crossings.py sweep --jobs 3`, the command of `make crossings`), which ended at 08:39 UTC. The runs started on commit f787844 and from 07:40 UTC on commit 42120bf, which changed only documents and signoff/pending. In both the core is drawn, so signoff simulates it extracted by Magic from build/layout/core.gds, and the other cells from their schematic netlists with estimated wire loads. The biquad changed under the sweep. From about 07:55 UTC build/cells/biquad.spice held the working tree's first integrator with a 4 Cu offset capacitor and 0.2 um offset and input switches, which was committed later as b034686. The filter and chain runs and the offset runs at C6, C7 and C8 have that biquad, and every other run has the biquad of 42120bf. The tables mark the offset columns accordingly. A first pass of the short benches on commit fe76ed4, before the core was drawn, is kept in build/crossings/first_pass and is not reported here, except where section 5 says so.

## 4. Results

Every case of section 1 has its run for every bench of section 2. A figure in bold missed its limit, and "stopped" means the run ended with no figure. No figure missed a limit of the specification. Three runs stopped, and section 5 gives each.

### 4.1 Bias start-up

The following table gives the startup bench (`signoff sim signoff/honpile.toml startup --corner CORNER --at vdd=VDDA -j 1 --out build/signoff/crossings_CASE_startup` at C1 and C2, `tools/crossings.py derive` from them at C3 and C4), on commit f787844, 2026-12-24, 07:39 to 08:01 UTC.

| Figure (unit)  | Limit         | C1    | C2    | C3    | C4    |
|----------------|---------------|-------|-------|-------|-------|
| iref_na (nA)   | at least 20   | 79.2  | 182.1 | 121.5 | 116.6 |
| time_us (us)   | at most 1000  | 36.8  | 0     | 106.9 | 0     |

### 4.2 Preamplifier noise

The following table gives the noise bench (the same commands with noise), on commit f787844, 2026-12-24, 07:39 to 08:01 UTC.

| Figure (unit)        | Limit      | C1    | C2    | C3    | C4    |
|----------------------|------------|-------|-------|-------|-------|
| preamp_nv (nV/rtHz)  | at most 70 | 61.36 | 54.45 | 58.64 | 63.67 |

### 4.3 Stability of every loop

The following table gives the stability bench (the same commands with stability), with the filter and post-amplifier OTAs the worse of their two phases, on commit f787844, 2026-12-24, 07:39 to 08:01 UTC.

| Figure (deg)        | Limit       | C1   | C2   | C3   | C4   |
|---------------------|-------------|------|------|------|------|
| preamp_pm_deg       | at least 45 | 79.4 | 78.5 | 78.1 | 79.4 |
| preamp_cmfb_pm_deg  | at least 45 | 78.5 | 72.0 | 74.2 | 75.8 |
| filter_pm_deg       | at least 45 | 88.9 | 87.9 | 89.4 | 87.8 |
| filter_cmfb_pm_deg  | at least 45 | 85.5 | 77.1 | 89.2 | 79.0 |
| postamp_pm_deg      | at least 45 | 89.7 | 89.5 | 89.7 | 89.5 |
| postamp_cmfb_pm_deg | at least 45 | 88.9 | 87.2 | 89.8 | 87.2 |

### 4.4 clkgen with one supply missing

The following table gives the supply bench (`signoff sim signoff/honpile.toml supply --corner CORNER --at vdd=VDDA --at vddd=VDDD -j 1 --out build/signoff/crossings_CASE_supply`, derived at C3 and C4), on commit f787844, 2026-12-24, 07:39 to 08:02 UTC. It has no row of the specification. With either supply missing every output stays inactive at every case.

| Figure (unit)              | C1     | C2    | C3     | C4    | C5    | C6     | C7    | C8     |
|----------------------------|--------|-------|--------|-------|-------|--------|-------|--------|
| no_vddd_active_mv (mV)     | 0.00002 | 0.004 | 0.00002 | 0.004 | 0.004 | 0.00002 | 0.004 | 0.00002 |
| no_vddd_held_v (V)         | 1.32   | 1.08  | 1.08   | 1.32  | 1.32  | 1.08   | 1.08  | 1.32   |
| no_vddd_vdda_na (nA)       | 0.71   | 51.1  | 0.33   | 62.2  | 62.0  | 0.33   | 51.2  | 0.70   |
| no_vdda_bias_ok_mv (mV)    | 0.00001 | 0.0015 | 0.000004 | 0.0014 | 0.0015 | 0.00001 | 0.0014 | 0.000004 |
| no_vdda_vddd_na (nA)       | 0.30   | 7.94  | 0.13   | 10.6  | 7.94  | 0.30   | 10.6  | 0.13   |

### 4.5 Clock phases

The following table gives the clock bench (the same commands with clock), on commit 42120bf, 2026-12-24, 07:40 to 08:03 UTC. It has no row of the specification. The split supplies move the phases by at most a few ns against the corner with the same vdda, and the smallest non-overlap, 24 ns, is that of the fast corner (C5 is fast_1p32V_70C with vddd lowered).

| Figure (unit)            | C1     | C2     | C3     | C4     | C5     | C6     | C7     | C8     |
|--------------------------|--------|--------|--------|--------|--------|--------|--------|--------|
| nonoverlap_ns            | 37     | 29     | 42     | 29     | 24     | 50     | 29     | 36     |
| early_ns                 | 10     | 9      | 13     | 9      | 7      | 16     | 9      | 10     |
| late_ns                  | 8      | 6      | 9      | 6      | 5      | 11     | 7      | 8      |
| break_ns                 | 10     | 8      | 13     | 8      | 6      | 14     | 8      | 10     |
| chop_after_phi2e_ns      | 12     | 11     | 16     | 10     | 8      | 19     | 11     | 12     |
| chop_before_phi1_ns      | 24     | 19     | 26     | 20     | 16     | 32     | 19     | 24     |
| phi2_at_run_mv (mV)      | 0.002  | 0.006  | 0.001  | 0.006  | 0.006  | 0.001  | 0.006  | 0.002  |
| release_ms (ms)          | 2.984  | 2.984  | 2.984  | 2.984  | 2.984  | 2.984  | 2.984  | 2.984  |
| supply_ua (uA)           | 0.046  | 0.093  | 0.032  | 0.123  | 0.115  | 0.036  | 0.096  | 0.046  |

### 4.6 Power-down

The following table gives the powerdown bench (`signoff sim signoff/honpile.toml powerdown --corner CORNER --at vdd=VDDA --at vddd=VDDD -j 1 --out build/signoff/crossings_CASE_powerdown`, derived at C3 and C4), on commit 42120bf with its biquad, 2026-12-24, 07:43 to 08:06 UTC.

| Figure (unit)        | Limit       | C1      | C2     | C3      | C4     | C5     | C6      | C7      | C8      |
|----------------------|-------------|---------|--------|---------|--------|--------|---------|---------|---------|
| iq_na (nA)           | at most 250 | 2.0     | 150.0  | 1.2     | 172.5  | 173.5  | 1.2     | 148.7 (section 5) | 2.1     |
| out_diff_mv (mV)     | at most 1   | 0.000002 | 0.0004 | 0.000005 | 0.0001 | 0.00005 | 0.000005 | 0.0045 (section 5) | 0.000002 |
| out_cm_err_mv (mV)   | at most 10  | 0.0002  | 0.024  | 0.001   | 0.013  | 0.013  | 0.001   | 0.0020 (section 5) | 0.0002  |

The highest vdda current is 173.5 nA at C5, the case the plan names for it, 29% below the limit. C5 is 1.0 nA above C4, which has the same vdda and vddd at 1.32 V. The C7 run stopped, and section 5 gives its figure from two diagnostic runs, 150 nA, and from its run on the common solver settings, 148.7 nA. That run reads the output errors against a bench source at vdda/2, as the bench does now (Chain design notes, section 7), so its output figures are not those of the other columns.

### 4.7 Offset, no mismatch

The following table gives the offset bench (`signoff sim signoff/honpile.toml offset --corner CORNER --at vdd=VDDA --at vddd=VDDD --samples 0 -j 1 --out build/signoff/crossings_CASE_offset`, derived at C3 and C4), on commit 42120bf, 2026-12-24, 07:47 to 08:11 UTC. The columns C1 to C5 have the biquad of 42120bf, and C6 to C8 that of b034686.

| Figure (unit)      | Limit      | C1    | C2    | C3    | C4    | C5    | C6    | C7    | C8    |
|--------------------|------------|-------|-------|-------|-------|-------|-------|-------|-------|
| residual_uv (uV)   | at most 10 | 3.01  | 0.17  | 1.69  | 8.64  | 6.66  | 1.84  | 0.17  | 3.00  |

Each figure is one run without mismatch. C4 (fast transistors with slow passives) leaves 1.4 uV of margin and C5 3.3 uV, both before mismatch, which at the fast corner added about 11 uV in the samples of signoff/pending (offset row).

### 4.8 Filter response

The following table gives the filter bench (`signoff sim signoff/honpile.toml filter --corner CORNER --at vdd=VDDA --at vddd=VDDD -j 1 --out build/signoff/crossings_CASE_filter`, and at C3 `tools/crossings.py derive` from the C6 run), with the biquad of b034686 from the working tree, 2026-12-24, 08:06 to 08:37 UTC.

| Figure (unit)  | Limit       | C2     | C3     | C6     | C8      |
|----------------|-------------|--------|--------|--------|---------|
| err_db (dB)    | at most 0.5 | 0.074  | 0.087  | 0.077  | 0.0961 (section 5) |

### 4.9 Whole chain

The following table gives the chain bench (`signoff sim signoff/honpile.toml chain --corner CORNER --at vdd=VDDA --at vddd=VDDD -j 1 --out build/signoff/crossings_CASE_chain`), with the biquad of b034686 from the working tree, 2026-12-24, 08:15 to 08:39 UTC.

| Figure (unit)          | Limit       | C5      | C6    |
|------------------------|-------------|---------|-------|
| gain_db (dB)           | 57 to 63    | 60.07 (section 5) | 59.24 |
| settle_ms (ms)         | at most 30  | 24.01 (section 5) | 21.67 |
| ready_ms (ms)          |             | 27.45 (section 5) | 27.76 |
| ready_margin_ms (ms)   | at least 0  | 3.44 (section 5)  | 6.09  |
| offset_uv (uV)         |             | not printed since | 7.76  |

## 5. Failures

Three runs stopped with 'timestep too small', each at a clk edge. The cells are not changed here. Each stop was located by a copy of the deck that signoff wrote, run with ngspice in build/signoff/crossings_CASE_probe with every node saved before the stop, and read back from the raw file.

| Run | Stop | What moved in the last steps | Found |
|-----|------|------------------------------|-------|
| powerdown at C7 (ff, 70 C, vdda 1.08 V, vddd 1.32 V) | 0.468755 ms, 4.96 ns into the rising clk edge at which chop first toggles, 'trouble with node vocm' | clk at 0.65 V of its 10 ns ramp, right at the XSPICE bridge's threshold (vddd/2). In the same 2 ns step clkgen's clk shifter flips (clk_xn 1.08 to 0.04 V, clk_a 0 to 1.04 V) | The same deck with the global reltol of 1e-4 in place of the deck's own 1e-3 runs through 10 ms with iq_na 150.1 nA, out_diff_mv 0.0004 and out_cm_err_mv 0.024 (221 CPU s), and so does the deck with vddd at 1.30 V (150.0 nA). On the netlists of fe76ed4 the stop was the same, and vddd 1.30 or 1.20 V, vdda 1.10 V, reltol 1e-4 or xtrtol 1 each ran past it. The vdda current at C7 is therefore met at 150 nA, as at C2, but the bench as written gives no figure there |
| filter at C8 (ss, 0 C, vdda 1.32 V, vddd 1.08 V) | 27.1875 ms, 3 ns into a rising clk edge, 'trouble with node xclk.dlost' | only clk (0.32 V) and the step window's sources. dlost stays at 53 nV, held low by MD2, and no shifter node has moved yet | Not found. It is the same kind of stop as the slow-corner stops of signoff/pending (slow_corner_stops), on the node with the least drive in clkgen (the long MD1 leaks against MD2) |
| chain at C5 (ff, 70 C, vdda 1.32 V, vddd 1.08 V) | 3.90626 ms, 11.7 ns after a rising clk edge, 'cause unrecorded' | the sequencer's chop output at 0.48 V of its 1.08 V edge while the chop shifter's latch node chop_xn falls from 1.29 to 1.07 V against its 1.32 V PMOS, and clkgen's node t2 falls from 1.24 to 0.88 V | Not found. The stop lies in the vddd-to-vdda shifter switching with the widest split, the case C5 is meant to stress. The clock bench at C5 switches the same shifter with the sequencer through 3.75 ms and ends, and the C5 offset run ends |

All three decks carry reltol 1e-3 of their own (the filter with a charge tolerance of 0.1 pC, the chain and powerdown also with xtrtol 7), where signoff's global option is 1e-4. Whether the filter and chain stops go away with 1e-4 was not run, because a filter or chain run takes 15 to 25 minutes.

The cause of the three stops was found later (Chain design notes, section 3). The kit's MOS model takes no limiting of the Newton update, so a step that spans the switching of clkgen's level shifters or phase gates can throw the iterate to kilovolts and then to NaN, and ngspice retries every shorter step from that NaN. It is the same cause as that of the slow-corner stops. Each stop above lies within 12 ns of a clk edge, where a level shifter flips. Every transient bench now takes one set of solver settings (benches/solver.inc) and a step window with a breakpoint every 2 ns over the first 32 ns after each clk edge and every 4 ns up to 112 ns. The three runs were made again with them, one at a time with `python3 tools/crossings.py sweep --cases CASE --benches BENCH --jobs 1`, on commits 017b8d6 to 2d3abd7 (which differ in documents and the model bench only), other runs sharing the cores. The following table gives them.

| Run | Started (UTC) | Result | Figures | CPU time |
|-----|---------------|--------|---------|----------|
| chain at C5 | 2026-12-25, 18:32 | runs through 56 ms | gain_db 60.0743, settle_ms 24.0115, ready_ms 27.45, ready_margin_ms 3.4385 | 2024 s |
| filter at C8 | 2026-12-25, 18:48 | runs through 70 ms | err_db 0.0961 | 932 s |
| powerdown at C7 | 2026-12-25, 19:21 | runs through 10 ms | iq_na 148.707, out_diff_mv 0.00455, out_cm_err_mv 0.00197 | 249 s |

A first run of the chain at C5 with the 2 ns breakpoints up to 32 ns and 10 ns spacing after them gave the same figures in 1918 CPU s (started 17:52 UTC). No figure misses its limit.

The C4 offset of 8.64 uV without mismatch is not a miss, but it is the case with the least margin in this set, since the fast-corner offset is systematic (signoff/pending, offset).

## 6. Not run

The following was not run.

- The offset bench with mismatch samples. Every offset figure above is one run without mismatch, so the row's eight samples are not judged at any crossing.
- The chain at C1 to C4, C7 and C8, and the filter at C1, C4, C5 and C7, for their run time. Of the chain, only C6 gives figures.
- A rerun of the other cases on the common solver settings of section 5.
- Powerdown and the offset at C1 to C5 on the biquad of b034686; they ran on that of 42120bf.
- startup, noise and stability at C5 to C8, which do not read vddd (section 2).
- power, edges, the offset after the demodulator (offset_post) and the core's own configuration (signoff/core.toml), and any bench with the sequencer on standard-cell transistors.
- The extracted core at C3 and C4 is that of the source run's cells.spice; no layout other than the core is extracted.
