# clkgen and sequencer design notes

## 1. Design

The sequencer (rtl/sequencer.sv) is cleared asynchronously while en or bias_ok is low. A two-stage synchroniser on clk releases it, and a saturating edge counter then drives registered outputs, so none of them can glitch. The counts are the parameters RELEASE_CYCLE and READY_CYCLE.

The following table gives the clk edges, counted from the release of the clear, at which each output changes.

| Output  | Cleared | Changes at edge      |
|---------|---------|----------------------|
| run     | low     | 2, rises             |
| chop    | low     | 3 and every later edge, toggles |
| rst_int | high    | 16, falls            |
| ready   | low     | 176, rises           |

clkgen (cells/clkgen.sch) is a transistor-only leaf cell of 165 transistors and 7 MIM capacitors, built for the whole-chain run so that its switching ends within about 100 ns of each clk edge in a few steps, with no slowly ramping node on a gate.

- Level shifters. Every signal that crosses between vddd and vdda passes a cross-coupled level shifter. A detector of each shifter's source supply (a long PMOS and an NMOS inverter whose input is that supply) drives a pull-down on one latch node, so the output is low whenever its source supply is absent. In the five vddd-to-vdda shifters the input NMOS goes to vss through one series NMOS that they share, gated by vddd_ok, the inverse of that detector, so no input driven high by a host can move a latch while vddd is missing (design review C1). en and rst_int change once a wake-up, so the latch nodes of their shifters drive the en_a_n inverter and the rst gate directly.
- Delays. Each delay is an inverter of short gate (L = 0.5 um) charging a MIM capacitor, followed by a restoring inverter. The capacitor sets the delay; the short gates keep the gate tunnelling of the on devices small, which long-gate inverter chains did not (section 3).
- Phases. phi1 is requested by clk high and run, phi2 by clk low and a copy of run delayed by about 8 ns (C4). Each request is a NAND3 whose third input is an interlock that goes high only after the other phase has been low for one delay cell of 1.44 pF, which sets the non-overlap. phi1 and phi2 rise with their request and fall after the inner delay (300 fF); the inner phases phi1e and phi2e rise after the inner delay and fall with the request, so they lie inside the outer phases on both edges. The NOR of request and delay is phi1_n (phi2_n) and the NAND is phi1e_n (phi2e_n); one inverter each gives phi1, phi2, phi1e and phi2e.
- Chopper gates. chop passes a latch that is open only while phi2 is low, so ch and chb move in the gap after phi2e has fallen and never while the biquad takes its phi2e sample (C3). ch_n and chb_n are the outputs of their NAND3 gates, and each of ch and chb waits until the other has been low for a 300 fF delay (break before make).
- rst and hold follow rst_int and run with no delay, and en_a follows en through its shifter.

## 2. Results

The clock bench (benches/clock.sp) runs clkgen with the synthesised sequencer through wake-up, 100 fF on every phase output. The figures below are from `signoff sim signoff/honpile.toml clock --corner CORNER` on 2026-12-25 (started between 18:10 and 18:15 UTC) on the clkgen of 165 transistors, read at vdda/2, each the smaller of both edges or both phases.

| Corner | Non-overlap (ns) | Inner phase early (ns) | Inner phase late (ns) | Break before make (ns) | ch/chb after phi2e falls (ns) | ch/chb made before phi1 rises (ns) | phi2 at the rise of run (mV) | Supply (nA) | CPU (s) |
|--------|------|----|----|----|----|----|--------|-----|------|
| typ_1p20V_27C  | 31 | 11 | 7  | 8  | 12 | 21 | 0.001 | 43  | 89.3 |
| slow_1p08V_0C  | 49 | 17 | 11 | 12 | 20 | 32 | 0.001 | 38  | 78.5 |
| slow_1p08V_70C | 55 | 18 | 12 | 14 | 21 | 36 | 0.001 | 39  | 91.6 |
| fast_1p32V_70C | 24 | 8  | 6  | 6  | 9  | 16 | 0.005 | 107 | 96.6 |

The supply figure is the mean of the vdda and vddd currents over four chopper periods with the phases running, including the charge of the 100 fF loads; the sequencer is on XSPICE digital models and draws nothing. It is 7% over the plan's 0.1 uA budget for clkgen at the fast and hot corner, and active_power holds the whole macro. The first landed clkgen gave 186 to 404 ns of non-overlap; 20 ns at the fast corner is enough at 6.4 kHz.

The clkgen of 195 transistors and 9 capacitors that this one replaced gave 31, 10, 7, 9, 11 and 20 ns, 0.002 mV and 41 nA at typical in 101.9 CPU s (same command, 2026-12-25, 17:33 UTC), and 24 ns of non-overlap and 116 nA at fast 70 C (2026-12-24, 03:07 UTC). The interlock capacitor was chosen for the same non-overlap at typical and at fast 70 C; 1.35 pF gave 29 and 23 ns. The break before make is 1 to 2 ns shorter, since ch_n and chb_n now come from their NAND3 gates one inverter earlier. At slow, 1.08 V, 0 C the last phase edge (phi1e or phi2e rising) crosses vdda/2 92 ns after the clk edge, against 91 ns before, within the step window's 110 ns, and the interlock output 137 to 145 ns after it, past the window as before, when it crossed 138 to 146 ns after the edge. These times come from clkgen alone with 200 fF on each phase and the step window (ngspice, 2026-12-25, 18:47 UTC).

The supply bench (benches/supply.sp) runs two copies of clkgen for 1.5 ms: one with vdda up and vddd held at zero while clk, en, chop and run are driven high or toggle, one with vddd up and vdda held at zero. The figures below are from `signoff sim signoff/honpile.toml supply --corner CORNER` on 2026-12-25 (started between 18:54 and 18:56 UTC), with the step window of the long benches, on the clkgen of 165 transistors. With the interlock capacitors of 1.35 pF (17:55 UTC) they were the same.

| Corner | vddd missing: highest phase, ch, chb or en_a (mV) | lowest rst or hold (V) | vdda current (nA) | vdda missing: bias_ok_d (mV) | vddd current (nA) |
|--------|------|------|------|------|------|
| typ_1p20V_27C  | 0.00009 | 1.20 | 2.2  | 0.00005  | 0.69 |
| slow_1p08V_0C  | 0.00001 | 1.08 | 0.31 | 0.000004 | 0.13 |
| slow_1p08V_70C | 0.00007 | 1.08 | 0.94 | 0.00004  | 0.26 |
| fast_1p32V_70C | 0.004   | 1.32 | 58   | 0.001    | 10.6 |

The RTL testbench (rtl/sequencer_tb.sv) passes on the RTL and on the synthesised gate netlist with the kit's cell models (`make -C rtl`), with no failures and no unknown outputs. The synthesised sequencer has 52 cells and 1040 um2 of cell area.

## 3. Design failures

1. The sequencer on standard-cell transistors stops with "Timestep too small" at a clk edge, at every corner tried, in benches/clock.sp and in a deck of three sg13g2_dfrbpq_1 cells alone. The node named is a flop output or a floating stack node inside a flop (net12 between two off NMOS). It is not fixed. Wire loads on every net, rshunt, gmin, abstol, vntol, itl4, KLU, pivrel, trtol and method=trap each move the failure to another edge but do not remove it, and chgtol=1e-12 removes it at tt and ff but not at ss. Only maxord=1 (backward Euler) passed all three corners of the three-flop deck over 20 ms, at 2 to 6 times the CPU time. The whole sequencer alone runs through with its inputs from kit buffers and the step window under gear (section 5). clkgen alone, with no standard cells, runs without this failure at every corner.
2. Without a maximum step, ngspice uses the print step of 20 ns as its largest step, and 1.2 ms of the clock bench took 675 s of CPU time. The bench now sets a maximum step of 2 us.
3. The RTL reset test first reported unknown outputs at power-up because en and bias_ok were initialised at time zero, before the asynchronous clear was sensitive. The testbench now drives them low after 1 ps.
4. The kit's tie-high cell holds its output only through leakage in SPICE, so the converter ties constant inputs straight to vddd or vss instead of using tie cells.
5. The environment's PDK variable can name a different kit, so rtl/Makefile names the ihp-sg13g2 folder directly.
6. The first clkgen's RC delays (rhigh into cap_cmim, then an inverter) fed inverter gates that ramped for hundreds of ns, and the whole-chain run stopped with 'timestep too small' at phase edges (Chain integration notes, section 3). clkgen was rebuilt with delays made of inverters and MIM capacitors, whose switching ends within about 100 ns of each clk edge.
7. The first rebuild made its delays from chains of long-gate inverters (L = 4 and 5 um). Alone at slow, 1.08 V, 70 C with gear and reltol 1e-4 it stopped 3 ns into the first falling clk edge with 'trouble with node dlost', where the clk shifter fought its dlost pull-down; and at fast, 70 C its static vdda current with en and run low was 97 nA, against 61 nA for the RC version, from gate tunnelling of about 5 nA/um2 through the large on gates. The delays now come from MIM capacitors behind inverters of L = 0.5 um (54 nA static at fast, 70 C, in a scratch deck of clkgen alone), and the chain decks carry the step window.
8. The review of the rebuilt clkgen (doc/design_review.rst, C1 to C4) found that with vddd missing and en driven high the input NMOS of each vddd-to-vdda shifter still pulled its latch against the dlost pull-down, so en_a could rise without vddd; that the chop shifter could switch ch and chb while the biquad took its phi2e sample; and that at the rise of run the phi2 request could leave a runt on phi2. The fixes are the series NMOS on vddd_ok, the chop latch open only while phi2 is low, and the delayed run for the phi2 request; the supply and clock benches measure each (section 2).

9. In the first edit of the sheet for the clkgen of 165 transistors, the new pin of phi1_n ended on the g1 wire, which shorted the NOR output to its own input, and the pins of the inverted phases moved to the end of the port list. xschem's netlister exited with code 10 and the build stopped, so nothing ran on it. The pins now keep their place in the sheet's order and end on their own nets.

## 4. Wake-up count

ready rises 160 clk periods (25 ms) after the integrators are released, while a Butterworth step from rest enters the 1% band 21.0 ms after release. A 4 mV starting error at a 10 uV input (10 mV output, 0.1 mV band) settles within that time when the error sits at the output. An error stored in the first integrator reaches the output through the second integrator and can take longer, and this has not been simulated. READY_CYCLE should therefore be set from a chain run at 10 uV with a fixed-seed mismatch sample. A count of 224 moves ready from about 28.0 ms to about 35.5 ms after enable in the clock bench. No row of the specification limits the rise of ready itself, because the 30 ms row bounds the settling of the output.

In the chain bench at 500 uV with no mismatch, now that it runs its full length, ready rises 27.45 ms after enable (27.61 ms at slow, 0 C), and the output enters its 1% band 21.2 to 23.2 ms after enable, so ready follows the settled output by 4.2 to 6.3 ms over the four corners (`signoff sim signoff/honpile.toml chain --corner CORNER`, 2026-12-24). The 10 uV run with mismatch is still to be made (signoff/pending, ready_at_small_input).

## 5. Sequencer on transistors

The sequencer bench on transistors (benches/sequencer_power.sp) runs the synthesised sequencer as the kit's standard cells (build/rtl/sequencer.spice, `make rtl`) on their transistors, alone, for 1.25 ms. clk, en and bias_ok come from bench sources through sg13g2_buf_1 cells, en rises at 50 us and bias_ok at 100 us, so run rises at 0.3125 ms and the count runs from there. Each of chop, run, rst_int and clk carries a copy of the input stage that clkgen puts on it (an inverter of 0.3 and 0.15 um and the 0.6 um NMOS of its level shifter, with 2.5 fF of wire), and ready carries 10 fF. The buffers and the load inverters sit on a supply of their own, so the figure holds the sequencer's cells alone. The vddd current is averaged over four clk periods (two chopper periods) from 0.625 ms, while the count runs. The deck takes the sign-off header's gear and reltol 1e-4 with the step window of the long benches.

The runs below located the stops of section 3, item 1, one change at a time. Each was made with ngspice on a copy of the deck that `signoff sim signoff/honpile.toml sequencer_power --corner typ_1p20V_27C` wrote (2026-12-25, 17:33 to 17:44 UTC), with clk straight from a bench source with 10 ns ramps unless the row says otherwise.

| Run | Result | CPU s |
|-----|--------|-------|
| gear, reltol 1e-4, largest step 2 us | stops at 2.40 us in the supply ramp, 'trouble with node rst_int', after the steps had grown to 1.1 us with vddd at 0.13 V | 7.7 |
| The same with the power-down bench's reltol 1e-3, chgtol 1e-13, xtrtol 7 and 1 TOhm shunts | stops at 2.33 us, rst_int | 7.8 |
| maxord=1 | stops at 781.253 us, 3 ns into a rising clk edge, node _13_ | 37.0 |
| trap | stops at 468.753 us, 3 ns into a rising clk edge, rst_int | 19.5 |
| largest step 50 ns | stops at 312.504 us, 4 ns into a rising clk edge, rst_int | 59.5 |
| step window (benches/window.inc) | stops at 703.129 us, 4 ns into a falling clk edge, node _00_ | 68.0 |
| step window and trap | stops at 234.378 us, 3 ns into a falling clk edge, rst_int | 50.2 |
| step window and maxord=1 | runs through 1.25 ms, 15.68 nA | 102.3 |
| clk through two sg13g2_inv_1 cells, gear | stops at 2.68 us in the supply ramp, node clk_n | 5.4 |
| clk through two sg13g2_inv_1 cells, gear, step window | runs through 1.25 ms, 11.89 nA | 66.6 |

Two causes remain once the rows are read together. Without the window's short steps over the first 100 us, the steps grow to a microsecond while vddd is still near 0.1 V, and the next step fails. With the window, every stop lies 3 to 4 ns into a clk ramp, where clk crosses the threshold of the clock inverters of all 13 flip-flops at once. In the nodes saved over the last steps of the window run, only those clock inverters had begun to move (by 62 mV at the most), and Newton then failed however short the step, as in the chain's stops (Chain integration notes, section 3). Backward Euler with the window passes that point, and so does gear when clk comes from a kit cell, probably because that edge crosses the threshold within a step or two of the window. The named nodes (rst_int, _00_, _13_) sit at a rail and are outputs of static cells, so they are probably not the cause. The bench therefore drives every input through a kit buffer, as a CMOS output would, and keeps the window.

The same remedy does not yet carry the cells into the clock bench. A copy of benches/clock.sp with the cells on transistors, clk and en through sg13g2_buf_1 cells, gear and the step window (ngspice on that copy at typical, 2026-12-25, started 18:02 UTC) ran past the 0.9575 ms where the earlier attempt stopped, but stopped at 1.895 ms, exactly at the twelfth rising clk edge, 'trouble with node xdclk.net1' (inside the clk buffer), after 235 CPU s. The whole-macro benches therefore keep the XSPICE sequencer (signoff/pending, sequencer_on_transistors).

The slow 10 ns ramp also holds the clock inverters in conduction. The maxord=1 run with the bench-source clk drew 15.68 nA against 11.89 nA with the buffered clk, so part of the difference is through-current that a CMOS clk driver does not cause.

The figures below are from the committed deck, `signoff sim signoff/honpile.toml sequencer_power --corner CORNER` on 2026-12-25 (typical started 17:43 UTC, fast 70 C at 17:45 UTC).

| Corner | vddd current (nA) | Power (uW) | CPU s |
|--------|-------------------|------------|-------|
| typ_1p20V_27C  | 11.77 | 0.0141 | 73.3 |
| fast_1p32V_70C | 320.5 | 0.423  | 64.3 |

The kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C.lib) gives 11.6 nW of leakage for the 52 cells, so at typical most of the 14.1 nW is leakage, and switching at 6.4 kHz adds about 2.5 nW. The power bench adds the typical figure to active_uw (section 6). At fast 70 C the cells draw 0.42 uW from vddd, nearly all of it leakage. No row reads it, because active_power is specified at typical and the power-down row reads vdda.

## 6. Active power with the sequencer

The power bench is a command bench (benches/power.py). It runs the macro deck (benches/power.sp, the sequencer on XSPICE digital models) and the sequencer deck of section 5 at the same corner, and adds the sequencer's vddd power to the macro's. It prints both parts beside active_uw.

The following figures are from `signoff sim signoff/honpile.toml power --corner typ_1p20V_27C` (started 2026-12-25, 17:46 UTC, extracted core, other blocks from their schematics, while three other ngspice runs shared the machine).

| Figure | Value | Unit |
|--------|-------|------|
| macro_uw (sequencer on XSPICE) | 4.9473 | uW |
| sequencer_uw (standard cells on transistors) | 0.0141 | uW |
| active_uw (active_power) | 4.9614 | uW |
| CPU time, macro deck and sequencer deck | 265.8 and 74.1 | s |

The sequencer adds 0.3% to the active power at typical.

The macro deck averages the power over whole chopper periods from the first multiple of 1.25 ms that lies at least 0.1 ms after the integrators' release, and it ends at 5 ms, so at typical it averages 3.75 to 5 ms, four chopper periods (it ran to 6.25 ms and averaged eight before). The two decks run side by side, because signoff's faults check runs this bench alone after every other run of CI, for the planted fault bias_resistor_half, and then waits for the longer deck only. At typical (`signoff sim signoff/honpile.toml power --corner typ_1p20V_27C`, with up to eight other ngspice runs on the machine) the deck of 6.25 ms gave macro_uw 4.9480 and active_uw 4.9622 in 416.8 and 104.7 CPU s, one deck after the other (started 2026-12-26, 17:15 UTC), and the deck of 5 ms gave 4.9479 and 4.9622 in 382.8 and 113.7 CPU s side by side (started 17:25 UTC).

## 7. CPU time

clkgen is in every long bench, and each of its 195 transistors had been evaluated at every time point of the chain, offset, filter and model decks. The clkgen of 165 transistors keeps its functions and figures (section 2) with 30 transistors and two capacitors fewer, and fewer Newton iterations at each clk edge. The following table gives the CPU time of the former and the new clkgen in the same decks. The decks marked alone ran with ngspice on a shared machine on 2026-12-25 between 17:33 and 17:40 UTC, the new clkgen as a netlist of the same changes with interlock capacitors of 1.35 pF; the others are the runs named in the chain, offset and filter design notes.

| Deck | Former clkgen (CPU s) | New clkgen (CPU s) | Change |
|------|-----------------------|--------------------|--------|
| clkgen alone, 3.1 ms at typical, 200 fF on each phase (alone) | 37.5 | 23.6 | -37% |
| Post deck of the offset bench, typical sample 1, first 3.1 ms (alone) | 69.6 | 58.3 | -16% |
| Offset bench at typical with no mismatch, core and post deck | 383.4 | 349.6 | -9% |
| Filter deck, 70 ms at typical | 680.8 (CI) | 534.9 | -21% |
| Chain, 56 ms at typical | 1534.6 (CI) | 1387.5 | -10% |
| Clock bench at typical | 101.9 | 89.3 | -12% |

The CI figures shared eight loaded cores, and the other runs shared the machine with other work, so each change is good to a few percent.

In power-down the clkgen of 165 transistors leaks less: `signoff sim signoff/honpile.toml powerdown --corner CORNER` (started 2026-12-25, 18:53 UTC at typical and 18:56 UTC at fast 70 C) gave iq_na 10.99 and 164.93 nA against 11.07 and 168.98 nA in the CI run of 14:50 UTC, with the output figures unchanged to 0.0001 mV, in 167.2 and 167.1 CPU s against 170.6 and 178.2 s.

The power bench at typical (`signoff sim signoff/honpile.toml power --corner typ_1p20V_27C`, started 2026-12-25, 19:03 UTC) gave active_uw 4.9486 against 4.9473 uW in that CI run, 0.0013 uW more, and took 280.5 CPU s against 238.2 s; this run shared the machine with more work than any other of this section, and its CPU time was not repeated.

