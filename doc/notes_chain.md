# Chain integration notes

## 1. Design

The top (spice/honpile.spice) joins the sequencer, clkgen, the bias, the core, the biquad with its two OTAs and the post-amplifier with its OTA. The decks include the sequencer separately, so that a bench can choose its form. The chain, power, powerdown and clock benches take the synthesised gate netlist as XSPICE digital models (benches/sequencer_xspice.inc, section 4). The d_cosim form (benches/sequencer_cosim.inc) and the transistor netlist of the standard cells (build/rtl/sequencer.spice) are built too; only the power bench's sequencer deck uses the transistor netlist, with no other block (clkgen and sequencer design notes, section 5). The whole-macro benches ramp both supplies from zero over 20 us and start the transient from rest (`uic`), and en rises at 50 us.

## 2. Design failures met

The following failures were met while the chain was brought up at typical, each with its cause and fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| The whole-macro operating point fails, and the transient fallback stops at 86 us | Floating switch and capacitor nodes, and latches with no defined state at 1.2 V | Supplies ramp from zero and the run starts from rest (`uic`), as the macro does on the chip |
| The transistor-level standard cells stop the run with 'timestep too small' at the first clk edges | The kit's flip-flops in ngspice converge only with `maxord=1`, at about 7 minutes of CPU per millisecond of the chain | The long runs take the gate netlist through d_cosim; the standard cells on transistors stay out of them (listed in signoff/pending) |
| Every sequencer output read as unknown (vddd/2) after enable | adc_bridge gives an unknown level between its two thresholds, and bias_ok ramps through that band, so the asynchronous clear left the flip-flops at X | One threshold at vddd/2 for the bridge |
| 'timestep too small' at the seventh clk edge | The dac_bridge drove clkgen's level shifters with 1 ns edges | 10 ns edges, near a small standard cell driving the shifters' gates |
| 'timestep too small' at the same edge with `reltol=1e-3`, with the trapezoidal method, and with `xtrtol=7` (XSPICE's truncation tolerance back at ngspice's default) | Steps too long where the phase edges inside clkgen follow the clk edge by 0.1 to 0.4 us | The long runs keep gear, `reltol=1e-4` and XSPICE's truncation tolerance of 1, and add `rshunt=1e12` for the floating plates |
| 'timestep too small' at a phase edge, with 'trouble with node vocm' or 'cause unrecorded', at 1 to 13 ms depending on corner and solver settings | Each solver setting tried (reltol 5e-5, trap, maxord=1, vntol and abstol raised, minbreak, slower bridge edges, shunts, and a 1 kOhm vocm source for diagnosis) moves the stop to another edge or corner | Open. The post-amplifier's feedback switches change with phi1 and its complement, with no break against the switches that clear the feedback capacitor to vocm, so the OTA output meets vocm for a moment at every phi1 edge. Moving them to phi2 let the fast corner run past its stop at 1.09 ms, but typical then stopped at its seventh clk edge, so that change was taken back. The vocm node, which every switched capacitor kicks through the 10 kOhm of the bench, is the other suspect |
| The chain's read file held thousands of rows of zeros after the reads | wrdata writes as many rows as the plot's scale has points | The reads are copied into a plot of their own before wrdata |
| The powerdown bench printed no output figures | Its measures read the outputs at 10 ms, the last instant of the run, where ngspice's find fails | The outputs are read at 9.9 ms, from vectors made with let |
| A run that stopped early still printed figures from stale measures | A failed measure keeps its old value | The whole-macro decks print and write nothing unless the run reached its end |

## 3. Stops at clk and phase edges

The whole-chain transient stopped with 'timestep too small' at every corner. The runs below located the stops, one change at a time. Each was made with `signoff sim` on a copy of a bench deck in build/scratch (or with ngspice on the deck signoff wrote), with every node saved from shortly before the stop and read back from the raw file. The first three rows are the first landed design (the RC-delay clkgen, the sequencer through d_cosim, `method=gear reltol=1e-4`).

| Run | Result | What moved in the last steps |
|-----|--------|------------------------------|
| Chain deck cut to 2.5 ms, slow_1p08V_0C | stops at 1.5625 ms, exactly at a rising clk edge, 'cause unrecorded' | nothing: the last 10 us hold six points 2 us apart, and the step from the edge itself fails |
| The same with the sequencer outputs from bench sources (run at edge 3, chop from edge 4) | stops at 0.547012 ms, 137 ns after a falling clk edge, 'trouble with node vocm' | the phi1 fall delay: its RC node e1c ramps through 0.48 V in 2 to 6 ns steps, then its inverter output e1n jumps from 0.14 V to 0.35 V in one 3.9 ns step, and the next step fails |
| Full chain deck, typ_1p20V_27C | stops at 9.21875 ms, exactly at a rising clk edge, 'cause unrecorded' | nothing in the last 10 us (2 us steps up to the edge) |
| Rebuilt clkgen alone (first cut, inverter-chain delays of L = 4 and 5 um), slow_1p08V_70C, gear and reltol 1e-4 | stops 3 ns into the first falling clk edge, 'trouble with node dlost' | the clk shifter starting to switch; removing its dlost pull-down MK5 lets it run, and so do trap or reltol 1e-3 |
| Rebuilt clkgen in the 2.5 ms chain deck, typ and slow_1p08V_0C, reltol 1e-4 | runs through at both, 152 and 134 CPU s | |
| The same, full chain at typ_1p20V_27C with reltol 1e-3 and xtrtol 7 | stops at 9.21875 ms, exactly at the clk edge where the first design stopped, 'cause unrecorded' | nothing (2 us steps up to the edge), so this stop does not come from clkgen |
| The same with a charge tolerance of 0.1 pC, 10 ms | stops at 7.50002 ms, 20 ns after a rising clk edge, 'trouble with node vocm' | one 2.4 ns step moves chop_a, c_n, phi2 and ch each by more than 1 V, and the next step fails |
| The same with the step window (benches/window.inc), 10 ms | runs through 10 ms, also past 9.21875 ms | |
| Full chain, window, d_cosim, slow_1p08V_0C and fast_1p32V_70C | stop at 6.7 us and 65.7 us, 'trouble with node vocm' | supply ramp and bias start, with steps that grew to the 2 us limit |
| Full chain, window, d_cosim, slow_1p08V_70C | d_cosim reports 'time reversal in Icarus Shim VPI, XSPICE time is behind vtime' at 3.59 ms and again at every later edge | ngspice rejected a step after the Icarus side had already moved past it |

Two mechanisms remain once the rows are read together. The first is a long step taken across fast switching: Newton fails on it, and ngspice does not recover once it has cut the step, however short. The RC-fed inverters of the first clkgen made that step likely, because their inputs ramped for hundreds of ns with small derivatives, so the step grew before they flipped. The second is d_cosim itself. It cannot take back a step that ngspice rejects after Icarus has advanced, which shows as the stops exactly at a clk edge with no cause recorded and, in the last row, as the time reversal that d_cosim reports.

With the rebuilt clkgen, the window and the sequencer on XSPICE digital models (section 4), the runs below were made with `signoff sim signoff/honpile.toml BENCH --corner CORNER` on 2026-12-24, one change at a time where a run stopped.

| Run | Result | What moved in the last steps |
|-----|--------|------------------------------|
| Chain, typ_1p20V_27C, slow_1p08V_70C and fast_1p32V_70C | run through 56 ms | |
| Chain, slow_1p08V_0C | stops at 39.3751 ms, 70 ns after a rising clk edge, 'trouble with node vocm' | every node saved from 39.36 ms: steps of 1.3 ns while the interlock node k2c ramps through mid-supply and its restoring inverter raises ok1, then every step fails down to 2.5e-18 s |
| Filter bench with phases from clkgen, slow_1p08V_0C, from an operating point | the operating point fails (nodes of clkgen at NaN) | the latches of clkgen have no defined state at DC |
| The same from rest, with the supplies ramping from zero | stops at 4.53125 ms, at a rising clk edge, 'trouble with node vocm' | every node saved from 4.52 ms: the last accepted points are 1 and 3 ns into the clk edge, with clk at 0.11 and 0.32 V and no node of the macro yet moving by more than 1 mV, and every later step fails down to 1e-17 s |
| The same with itl4 = 100 (Newton iterations a step) | stops at the same instant | |
| The same without the charge tolerance of 0.1 pC, or with reltol 1e-4 | runs past the edge, at about 2.4 times the CPU time of the stopped run | |
| The same with abstol 1e-11 (10 pA in place of 1 pA) | runs past the edge, at less CPU time than the stopped run | |
| Chain, slow_1p08V_0C, with abstol 1e-11 | runs through 56 ms | |
| Filter, slow_1p08V_0C, with abstol 1e-11 | stops at 14.0625 ms, at a rising clk edge, 'trouble with node vocm' | |
| The same from 14.09 ms with KLU, or with pivrel 1e-2, or with gmin 1e-10 | KLU stops at 13.4375 ms, the other two at 14.0625 ms | |
| The same with the trapezoidal method, or without the 1 TOhm shunts | both run past 14.0625 ms | |
| Full filter run, slow_1p08V_0C, abstol 1e-11, no shunts | stops at 59.0625 ms, at a rising clk edge | |
| Full filter run, slow_1p08V_0C, reltol 1e-4, abstol 1e-11, shunts | stops at 15.4688 ms | |
| Full filter run, slow_1p08V_0C, no shunts, default abstol | runs through 112 ms, err_db 0.384 | |
| Full filter run, slow_1p08V_0C, abstol 1e-11, shunts, step window extended to 250 ns after each clk edge (every 20 ns after the first 110 ns) | runs through 112 ms, err_db 0.389, with 37% more time points than the run above | |

At the slow, cold corner each solver setting moved the stop rather than removing it, as with the first design, and no one setting ran both decks through. Each stop names vocm, the first node of the deck that no source holds, and in the saved nodes nothing moves by much in the last accepted steps, so Newton fails on every node at once, not on one slow node. The long decks keep the settings with which they ran through at all four corners: the chain with an absolute current tolerance of 10 pA and the 1 TOhm shunts, the filter with neither. 10 pA is far below any current that the chain bench reads. The cause was found later, with the runs that follow the next paragraph.

The fixes follow the two mechanisms. clkgen was rebuilt so that every delay is an inverter driving a MIM capacitor followed by a restoring inverter, and its switching ends within about 90 ns of each clk edge at the slow corner (doc/notes_clock.md). The long decks carry a step window, a set of bench sources that put breakpoints after each clk edge and every 100 ns over the first 100 us, connected to nothing in the macro (its spacing is given below). The sequencer no longer runs through d_cosim in the long decks (section 4).

The cause was found on decks that signoff wrote in the CI run of 2026-12-25, 14:50 UTC, copied and run with ngspice on 2026-12-25 between 17:33 and 18:32 UTC, with other runs sharing the cores. Each of them stops at the same instant every time. The Newton iterates were read through a wrapper of the kit's psp103.osdi, built outside the project for this diagnosis only. It passes every call on to the kit's library and prints the largest terminal voltage of any PSP device in each Newton iteration, and the first device whose matrix stamp holds a NaN.

| Run | Result | Newton iterates |
|-----|--------|-----------------|
| Offset core deck of typ_1p20V_27C sample 1, the chain's tolerances and the 10 ns window | stops at 0.313524 ms, 4 ns into a chop edge, 'trouble with node vocm', 37 CPU s | |
| The same with ngspice's debug output (`set ngdebug`) | the same stop, after 'non-convergence, node vocm is nan' in every try | |
| The same, iterates traced | the same stop | the try from 0.31352448 to 0.3135296 ms, a 5.1 ns step in the 10 ns ramp of chop: the third iterate puts the nodes of clkgen's chop level shifter (XMC6, XMC7) at 6.1 kV, eight more stay near 10 kV, and the twelfth reaches 5.05 MV, where PSP 103 returns NaN in its Jacobian. Every later try, from 0.64 ns down to 2.5e-18 s, starts from NaN |
| The same, iterates traced from the start | | beyond 2 V at every clk edge before the stop: up to 21 V at the clk shifter (XMK), 26 V at 59.8 us, 8 V at the chop latch (XMH) |
| The same with a breakpoint every 1 ns over the first 40 ns after each clk edge | runs through 2.9 ms, 138 CPU s | at most 4.4 V in the first 20 ns and 18 V up to 40 ns; 235 V at the phi1 and phi2 gates (XMA8, XMB8) 40 to 50 ns after the edge |
| The same with a breakpoint every 2 ns over the first 32 ns | runs through, 113 CPU s | at most 14 V in the first 30 ns, 146 V at XMA8 |
| The chain's tolerances with the default charge tolerance of 0.01 pC, 10 ns window | runs through, 143 CPU s | 176 V at the chop latch (XMH18) at 0.31352672 ms, the edge where the deck stops with 0.1 pC |
| The same with a charge tolerance of 0.001 pC | runs through, 192 CPU s | 318 V at the clk shifter's buffer (XMK11) |
| Model bench's 30 ms chain at slow_1p08V_0C (stopped at 20.625 ms in CI), the common settings with the 2 ns window up to 32 ns | runs through 30 ms, 1029 CPU s; every read within 0.14 mV of the CI run's rerun with abstol 1 pA | up to 1.8 kV at the chb driver (XMH22), 10 ns after the rising clk edge at 18.90625 ms |
| Filter bench at fast_1p32V_70C, the same settings (`signoff sim`, 18:13 UTC) | stops at 9.68754 ms, 37.5 ns after a rising clk edge, 'trouble with node vocm' | |
| Its deck, iterates traced | the same stop, 118 CPU s | 22 V on phi1's gate g1 (XMA4 to XMA8) at 9.6875377 ms; in the next try the biquad's switch gates reach 40 kV, phi1's driver (XMA18) 2.6 MV and the OTA 1.8e11 V, then NaN |
| The same deck with a breakpoint every 2 ns up to 112 ns | runs through 10 ms, 168 CPU s | at most 177 V, on a switch of the biquad (XMZ1) |
| The same with every 2 ns up to 32 ns and every 4 ns up to 112 ns (the window until the CI run of 2026-12-25, 20:15 UTC) | runs through 10 ms, 141 CPU s | at most 341 V, on the same switch, 42 ns after an edge |

Every stop has one cause. PSP 103, compiled to an OSDI library, takes no limiting of the Newton update, where ngspice's built-in MOS models limit the change of each device's voltages in an iteration. A time step that spans the switching of a gate in clkgen therefore throws the iterate outside the supplies, by tens to hundreds of volts at almost every clk edge. The model stays finite there (one NMOS and one PMOS of the kit at up to 10 kV on drain and gate give finite currents), and Newton comes back. Where the step is long against the switching, above all across the flip of a level shifter, whose cross-coupled pair makes the Jacobian nearly singular, and across the phase gates with their stacked NMOS, the iterate ran to kilovolts and then to megavolts, where PSP 103 returns NaN. ngspice does not go back to the last accepted solution when it rejects a try. It cuts the step by 8 and starts the next try from the last iterate, which the OSDI models read as their terminal voltages, so every later try starts from NaN and fails, down to 2.5e-18 s. This is why the step is cut without recovery and why the saved nodes show nothing moving: the stop is decided inside one failed try. A NaN ends ngspice's convergence test before it names a node, so the message keeps the name from an earlier iteration, vocm being the first node of the matrix that no source holds (dlost and 'cause unrecorded' in other runs). The tolerances, the shunts, gmin and the integration method only move where the steps fall against the switching, which is why each of them moved the stop to another edge.

The fix keeps the steps short where clkgen switches. clk and the sequencer's outputs ramp over 10 ns within about 20 ns of the clk edge, where the level shifters flip, and the phase gates follow up to about 90 ns later at the slow corner. The step window first put a breakpoint every 2 ns over the first 32 ns after each clk edge (every 1 ns since the CI run of 2026-12-25, 20:15 UTC, and every 0.5 ns from 4 to 20 ns after each rising edge since the CI run that followed, below) and every 4 ns up to 112 ns, and ngspice starts again after each breakpoint with a tenth of the spacing. Iterates of a few hundred volts remain, and once 1.8 kV, so the margin to NaN is not shown for every edge of every run; it would take Newton limiting in the model library, or steps much shorter than 1 ns at each gate of clkgen. One set of tolerances runs every transient bench (benches/solver.inc), and the offset and model benches no longer run a stopped deck again with other settings.

The runs below were made on the common settings and the present window (commits 017b8d6 to 1a28af3, which differ in documents and the model bench only), one bench at one corner at a time, on 2026-12-25 with other runs sharing the cores. The column before gives the same deck on its own settings in the CI run of 2026-12-25, 14:50 UTC, under the full load of CI, so its CPU times are not exactly comparable.

| Run | Started (UTC) | Result | Figures | CPU s | Before |
|-----|---------------|--------|---------|-------|--------|
| `signoff sim signoff/honpile.toml filter --corner fast_1p32V_70C` | 18:32 | runs through 70 ms | err_db 0.0731 | 916.6 | 0.0799 with abstol 1 nA, 719.0 s (with abstol 10 pA and the 10 ns window it stops at 21.95 ms) |
| `signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C --samples 2 -j 1`, sample 1 | 19:03 | both decks run through | core_uv -1.6252, post_uv -0.6811, gain 1067.10, residual_uv 2.3063 | 114.9 and 383.3 | core deck stopped at 0.313524 ms and ran again with trtol 1: core_uv -1.6249, post_uv -0.0213, gain 1065.94, residual_uv 1.6462, 315.8 and 303.0 s |
| The same, sample 2 | 19:03 | both decks run through | core_uv -1.6734, post_uv -0.4213, gain 1061.02, residual_uv 2.0947 | 136.7 and 405.6 | core_uv -1.6742, post_uv -0.1797, gain 1061.07, residual_uv 1.8539, 98.2 and 262.7 s |
| `signoff sim signoff/honpile.toml power --corner typ_1p20V_27C` | 19:25 | runs through 6.25 ms | active_uw 4.94685 | 283.6 | active_uw 4.94725, 238.2 s |
| `signoff sim signoff/honpile.toml chain --corner slow_1p08V_0C` | 19:07 | runs through 56 ms | gain_db 59.7751, settle_ms 24.1677, ready_margin_ms 3.5948 | 1788.3 | gain_db 59.7723, settle_ms 24.1677, ready_margin_ms 3.5948, 1698.4 s |
| Chain at C5, filter at C8, powerdown at C7 (doc/crossings.md, section 5) | 18:32 to 19:21 | run through | gain_db 60.0743; err_db 0.0961; iq_na 148.7 | 2024, 932, 249 | stopped |

The chain at slow 0 C moves by 0.003 dB against a margin of 2.8 dB, and its settling and ready times do not move. Against the old settings at typical, the core deck's offset moves by at most 0.0008 uV and the gain by 1.2 at most. The post deck's offset moves by 0.24 and 0.66 uV at the input (its output by 0.26 and 0.70 mV), within a tenth of the 8.4 uV margin of the offset row (at most 10 uV) but not of the 1.35 uV margin of the stretch row (at most 3 uV). The post deck took ngspice's default absolute current tolerance of 1 pA and no shunts before. The shunts are not the source: sample 1's post deck without them gives an output of -0.758 mV against -0.731 mV with them and -0.027 mV on the old settings (ngspice, started 19:30 UTC, 387.6 CPU s). The absolute current tolerance or the window is, and the two were not separated. err_db at fast 70 C moves by 0.007 dB against a margin of 0.42 dB. The model bench's 30 ms chain at slow 0 C reads within 0.14 mV of 500 mV, so its gain does not move. active_uw moves by 0.0004 uW against a margin of 1.05 uW. The window costs CPU time: the chain at slow 0 C took 5% more than in CI, power 19%, the filter at fast 70 C 27% and the offset decks 17 to 54%, against CI runs that shared eight cores, so CI's CPU time is likely to rise rather than fall with these settings, although no deck runs twice any more.

The window was set on the clkgen of 195 transistors. With the clkgen of 165 transistors (section 10) the CI run of 2026-12-25 started at 20:15 UTC (commit f9058ab) stopped in six runs, each 'timestep too small' within 50 ns of a clk edge, and gave SIGNOFF FAIL for signoff/honpile.toml.

| Run of that CI run | Stopped at (ms) | Edge |
|--------------------|-----------------|------|
| chain, slow_1p08V_0C | 22.0313 | rising, period 141 |
| filter, typ_1p20V_27C | 40.0 | rising, period 256 |
| model bench's 30 ms chain, slow_1p08V_0C | 15.4688 | rising, period 99 |
| chain_small, typ_1p20V_27C sample 2 | 4.6875 | rising, period 30 |
| offset post deck, typ_1p20V_27C sample 6 | 21.0938 | rising, period 135 |
| offset post deck, fast_1p32V_70C sample 6 | 10.3907 | falling, period 66.5 |

Copies of those decks were run with ngspice on 2026-12-25 from 21:19 UTC, with other runs on the machine. The model bench's chain stopped again at 15.4688 ms on the same window (452.9 CPU s), so the stop repeats. With breakpoints every 1 ns over the first 32 ns after each clk edge, and every 4 ns up to 112 ns as before, it ran through 30 ms in 982.7 CPU s, and the filter deck of typical ran through 50 ms in 627.4 CPU s. With every 2 ns up to 112 ns the filter deck also ran through, in 656.1 CPU s. The window then took the 1 ns breakpoints. The remaining stopped decks were run again on it only up to just past their stops (table below), before the CI run below.

| Deck of that CI run, on the 1 ns window | Run to (ms) | Result |
|------------------------------------------|-------------|--------|
| chain_small, typ_1p20V_27C sample 2 | 5.5 | past 4.6875 ms with no stop, 206.7 CPU s |
| offset post deck, typ_1p20V_27C sample 6 | 21.6 | past 21.0938 ms with no stop |
| offset post deck, fast_1p32V_70C sample 6 | 11.0 | past 10.3907 ms with no stop |
| chain, slow_1p08V_0C | 23.0 | past 22.0313 ms with no stop, 748.6 CPU s |

The CI run of the following stop (commit dceb8db, on the 1 ns window) took 5867 s of wall time and 662 CPU minutes and gave SIGNOFF FAIL for signoff/honpile.toml. The part of its report that was read names one stopped run, the model bench's 30 ms chain at typ_1p20V_27C; the rest of the report was not available here, so other stops in it are not excluded. The runs below were made from 2026-12-25, 23:32 UTC, with up to seven runs sharing the eight cores, so their CPU times compare only roughly.

| Run | Result | CPU s |
|-----|--------|-------|
| `signoff sim signoff/honpile.toml model --corner typ_1p20V_27C` | the 30 ms chain stops with 'timestep too small', 'cause unrecorded', printed as 21.875 ms | 769.4 |
| Its deck, every node saved from 21.874 ms, `set ngdebug` | the same stop, after 'non-convergence, node vocm is nan' in every try. The last accepted point is 12.53 ns after the rising clk edge at 21.875 ms, after steps of 0.06 to 0.48 ns. In the last steps chop's level shifter flips (chop_xn from 0.03 to 0.71 V, chop_xp to 0 V) and chop_a falls from 1.2 to 0.64 V in one 0.3 ns step, while phi2 has fallen and the chop latch is open, so the try that fails spans chop_a, the latch, ch, chb and their drivers | 793.5 |
| The deck with breakpoints every 0.5 ns over the first 32 ns after each clk edge | runs through 30 ms | 1510.2 |
| The deck with 0.5 ns from 4 to 20 ns after each clk edge, 1 ns elsewhere up to 32 ns | runs through 30 ms | 1372.2 |
| The deck with 0.5 ns from 4 to 20 ns after each rising clk edge only, the falling edges as before (the window now) | runs through 30 ms | 1313.9 |

The sequencer's outputs change only at rising clk edges, and they start their 10 ns ramps about 5 ns after it, so chop's shifter, the chop latch and the ch and chb drivers flip from about 10 to 20 ns after a rising edge; at a falling edge only clk's shifter and the phase gates switch. Five of the six stops of the CI run of 20:15 UTC and this one were at rising edges. The window therefore adds breakpoints every 0.5 ns from 4 to 20 ns after each rising edge (benches/window.inc). After each breakpoint ngspice starts with a tenth of the spacing and doubles, so a step there is at most about 0.2 ns, against the 0.47 ns try that failed. The remaining stopped decks and others were run on it with `signoff sim` (table below).

| Run on the window now | Result | Figures | CPU s |
|-----------------------|--------|---------|-------|
| `signoff sim signoff/honpile.toml model --corner typ_1p20V_27C` (00:56 UTC) | runs through, the 30 ms chain included | model_agreement 0.0312 dB, linearity 0.0012 dB, inl 0.107 uV, output_common_mode 3.649 mV | 1245.6 (the chain) |
| `signoff sim signoff/honpile.toml model --corner slow_1p08V_0C` (00:32 UTC) | runs through | model_agreement 0.0262 dB, linearity 0.0217 dB, inl 1.603 uV, output_common_mode 2.061 mV | 1297.4 (the chain) |
| `signoff sim signoff/honpile.toml chain --corner slow_1p08V_0C` (00:32 UTC) | runs through 56 ms | gain_db 59.776, settle_ms 24.168, ready_margin_ms 3.5948 | 2352.5 |
| `signoff sim signoff/honpile.toml filter --corner typ_1p20V_27C` (00:32 UTC) | runs through 50 ms | err_db 0.086 | 760.0 |
| `signoff sim signoff/honpile.toml chain_small --corner typ_1p20V_27C --samples 2` (00:32 UTC) | both samples run through 33.75 ms | ready_margin_ms 4.0635 and 2.3448, ready rising once | 1491.4 and 1502.0 |
| `signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C --samples 6` (00:56 UTC) | twelve decks run through, sample 6's post deck included | residual_uv 0.0165 to 3.0526 (Offset bench notes, section 9) | 128.7 to 153.8 (core), 458.0 to 481.1 (post) |

Against the same decks before, the chain at slow 0 C moves by 0.001 dB in gain, and its settling and ready times do not move; the model bench's agreement at typical is 0.031 dB against a limit of 0.5 dB (0.0004 dB in the CI run of 2026-12-25, 14:50 UTC, on that run's settings); the filter at typical reads 0.086 dB, beside the other corners' 0.068 to 0.085 dB in the CI run of 20:15 UTC, where typical stopped. The offset core deck of typical sample 1 gives core_uv -1.6977 uV on the window now, -1.6989 uV in the CI run of 20:15 UTC and -1.6986 uV with 0.5 ns breakpoints over the first 32 ns after every edge (ngspice on a copy, 147.8 CPU s), so the core's offset does not depend on the window. The post deck's offset did, by up to 1 uV on the 2 ns window (Offset bench notes, section 9).

chain_small's figures do depend on the steps at the chop edges. Its deck of typical sample 1 (33.75 ms at 10 uV, en low for 20 us at 2.6 ms) was run on four windows; the first row is the CI run of 2026-12-25, 20:15 UTC, the others ngspice on copies of the deck of the run above.

| Window | Output at the end (mV) | settle_ms | ready_margin_ms | CPU s |
|--------|------------------------|-----------|-----------------|-------|
| 2 ns over the first 32 ns after each edge | 14.5858 | 23.9415 | 3.4385 | (CI) |
| 1 ns over the first 32 ns | 15.6178 | 23.6290 | 3.7510 | 1224.6 |
| 1 ns, and 0.5 ns from 4 to 20 ns after each rising edge (the window now) | 16.4140 | 23.3165 | 4.0635 | 1491.4 |
| 0.5 ns over the first 32 ns after each edge | 15.8063 | 24.8790 | 2.5010 | 1661.4 |

The output at 10 uV scatters by about 1.8 mV, 1.8 uV at the input, without converging as the steps shrink: the chain's residual offset takes the charge that the chopper and the demodulator inject at each chop edge, which the charge tolerance of the common settings (0.1 pC) does not resolve, and the settling time at 10 uV, read against the settled output, follows it by up to 1.6 ms. The gain (read as the difference of two levels) and the rows of chain_small, a ready margin of at least 0 ms, are not moved by it: the margins stay between 2.3 and 4.1 ms. The offset row is read by the offset bench, whose core deck does not move (above). A tighter charge tolerance in every deck was not tried for CI time (chain_cpu_time).

The CI run started on 2026-12-26 at 01:23 UTC on commit b71fc01, on this window, ran every run of both configurations through, with no 'timestep too small', and gave SIGNOFF PASS for signoff/core.toml and signoff/honpile.toml; make check took 6863 s and 789 CPU minutes (README, section 5). Its chain_small runs gave the figures of the table above at typical (4.0635 and 2.3448 ms) and 4.3760 and 3.5948 ms at slow 0 C. This shows the window on the decks of one CI run only: the kit's MOS model still takes no Newton limiting, and a change of clkgen's timing, of a deck's clock or of the solver settings can bring a stop back, as each refinement of the window so far followed one.

The 0.5 ns breakpoints serve the chop path alone, so they now form a subcircuit of their own in benches/window.inc, chop_window, which every deck whose sequencer flips chop carries beside step_window: the chain decks and the model bench's chain, power, powerdown, supply order, the sequencer's power deck and the edges and supply decks. Their breakpoints are those of the window before, and so are their results: 3 ms of the chain deck at typical gave the same 16983 time points and 46123 iterations and the same output to the last digit, and so did the offset core decks of typ_1p20V_27C samples 1 and 2 while they still carried chop_window. In the offset core deck chop comes from a bench source 20 ns after the clk edge, past the 0.5 ns breakpoints, and its flip has always fallen within the 1 ns ones; every core deck ran through in the CI run of 2026-12-25, 20:15 UTC, on the coarser 2 ns window, so the core deck now leaves chop_window out as well. The filter bench and the offset post deck hold chop at zero, so clkgen's chop path never flips there and at a rising clk edge only clk's shifter and the phase gates switch, as at a falling edge, where the 1 ns breakpoints alone have served every deck. These two decks carry step_window alone. On 3 ms of the post deck of typical sample 1 this takes the time points from 19401 to 17904 and the Newton iterations from 49647 to 46191 (ngspice on copies, 2026-12-26, 16:42 UTC); the figures move by as much as between the two windows in the Offset bench notes, section 9:

| Run (`signoff sim`, started 2026-12-26 from 17:00 UTC, up to eight runs on the machine) | Figures | CPU s |
|------------------------------------------------------------------------------------------|---------|-------|
| filter, typ_1p20V_27C | err_db 0.0802 (0.086 in the CI run of 01:23 UTC) | 790.8 |
| filter, fast_1p32V_70C | err_db 0.0684 (0.0451 in that run) | 767.9 |
| offset, typ_1p20V_27C, samples 1 and 2 | post_uv 0.0572 and 1.7412 (-0.0122 and 1.8029 on the window before, same seeds), residual_uv 1.6404 and 0.0782 | 519.9 and 529.7 (post deck) |
| offset, fast_1p32V_70C, samples 1 and 2 | residual_uv 5.0696 and 3.8691 | 530.6 and 548.2 (post deck) |
| offset, slow_1p08V_0C, samples 1 and 2 | residual_uv 2.5393 and 1.5999 | 499.2 and 513.1 (post deck) |

The CPU times compare only roughly with those of the window before (post decks of 546.2 and 529.3 s at typical with fewer runs on the machine, 2026-12-26, 16:33 UTC), because the load of the machine moves them by as much as the window does.

## 4. Sequencer form in the long benches

The chain, power, powerdown and clock benches take the synthesised sequencer as ngspice's own XSPICE digital models (benches/sequencer_xspice.inc). rtl/netlist2xspice.py reads the Yosys gate netlist and writes each kit cell as one to five XSPICE primitives (d_and, d_nor, d_dff with an inverted reset, d_dlatch and so on), with 100 ps on every primitive; `make -C rtl xspice` builds build/rtl/sequencer_xspice.spice. The primitives are evaluated inside ngspice's event queue, so a step that ngspice rejects is taken back in the logic as well, which d_cosim could not do.

The two other forms were kept out for the following reasons.

| Form | Why it is not in the long benches |
|------|----------------------------------|
| d_cosim with the gate netlist in Icarus (benches/sequencer_cosim.inc) | Stops at clk edges with no cause recorded, and reports time reversal at the slow corner (section 3) |
| The kit's standard cells on transistors (build/rtl/sequencer.spice) | The flip-flops stop ngspice unless maxord=1, at about 7 CPU minutes per simulated ms (clkgen and sequencer design notes, section 3); the power bench takes the sequencer's own supply current from a deck of its cells alone (clkgen and sequencer design notes, sections 5 and 6), and the rest is listed in signoff/pending as sequencer_on_transistors |

The tests in rtl/tests check the conversion: every combinational cell's primitives against the function in the kit's Liberty file for every input pattern, the failures on an unknown cell, a missing or unknown pin, two drivers, an undriven output and a garbled file, and one ngspice run of the whole sequencer in both forms (XSPICE and d_cosim) side by side on the same clk, en and bias_ok sources over 300 clk periods with a mid-count bias_ok drop and an en low pulse, where all four outputs agree in every period.

## 5. Results of the chain bench

With the rebuilt clkgen, the step window, the sequencer on XSPICE digital models and the settings of section 3, the chain bench runs its full 56 ms at the four corners. The figures below are from `signoff sim signoff/honpile.toml chain --corner CORNER` on 2026-12-24 (03:39 to 04:19 UTC, several runs sharing the cores); the offset column is the chain's own estimate at 100 uV with no mismatch. That estimate took the two positive levels of 500 and 100 uV, so the post-amplifier's odd-order compression entered it as an offset, and the chain bench no longer prints it. The offset row reads the offset at the macro's pins, with the offsets after the demodulator (Offset bench notes, section 1).

| Corner | Gain (dB) | Settling after enable (ms) | ready after enable (ms) | ready after settling (ms) | Offset estimate (uV) | Time points | Analysis time (s) |
|--------|-----------|----------------------------|-------------------------|---------------------------|----------------------|-------------|---------|
| typ_1p20V_27C  | 60.70 | 23.23 | 27.45 | 4.22 | 1.3   | 90808 | 955  |
| slow_1p08V_0C  | 59.36 | 22.45 | 27.61 | 5.16 | 9.2   | 88430 | 1298 |
| slow_1p08V_70C | 59.34 | 22.92 | 27.45 | 4.53 | 13.1  | 88673 | 950  |
| fast_1p32V_70C | 60.02 | 21.20 | 27.45 | 6.25 | -9.8  | 90938 | 912  |

As a benchmark, the chain at typical was run alone on the machine (`signoff sim signoff/honpile.toml chain --corner typ_1p20V_27C`, 2026-12-24, 04:30 UTC, one ngspice thread, load average near 1): 90808 time points and 1129 s (18.8 minutes) of ngspice's 'Total analysis time'. That figure comes from the wall clock in this build of ngspice, which is why the runs that shared the cores above show other times; run alone, the process's CPU time read with ps matched its elapsed time (16 min 57 s at 16 min 57 s), so the 18.8 minutes are CPU time, against the 15 minutes aimed at and about 75 minutes for the first design with its stops. The same runs with KLU in place of Sparse 1.3 (`.options klu`) at the four corners had used 15.7 CPU minutes each without reaching their end when they were stopped, so KLU is not faster here. A third attempt raised the chain's largest step from 2 us to 5 us, since between edges the circuit is quiet and the 2 us limit alone forces about 28000 of the points: at typical it took 75865 time points, 16% fewer, with the same figures (60.704 dB, settling 23.23 ms), and 990 s of analysis time (wall clock) while it shared the cores with a CI run (`ngspice` on a copy of the deck that signoff wrote, 2026-12-24, 05:05 UTC). At the rate of the run alone that is near 15.7 minutes, still above the aim, and it has not been run at the other corners, so the deck keeps 2 us. In the CI run of 2026-12-24, 05:48 UTC, which reads the CPU time of each ngspice process (tools/ngspice_cpu.sh), the chain took 959.7 to 1038.7 CPU s over the corners, 1033.5 s (17.2 minutes) at typical. The aim is listed in signoff/pending (chain_cpu_time).

## 6. Wall time of CI

In the CI run of 2026-12-24, 18:25 UTC, make check took 104 minutes, and the project's CI on commit 93252cd took 6468 s (108 minutes), close to the 120 allowed. signoff starts the benches in the order of their rows, so the two 56 ms chain_small runs of the project's own row began 69 minutes in and ran for 30 minutes, the last 13 of them alone. Their row reads ready against the settled output of the 10 uV wake-up only, and the step to 20 uV at 31 ms served no row, so chain_small now ends after 200 clk periods (31.25 ms) and measure/chain.py reads it with --no-step; chain.inc takes its stop time from each deck (.csparam). The run of the new deck at typical gave the same figures as the 56 ms runs of the CI run of 18:25 UTC, a ready margin of 3.44 to 3.91 ms, in 1215 and 1133 CPU s while sharing the cores (`signoff sim signoff/honpile.toml chain_small --corner typ_1p20V_27C`, started 2026-12-24, 22:34 UTC); the chain deck through the same include gave 60.773 dB at typical, as before (`signoff sim signoff/honpile.toml chain --corner typ_1p20V_27C`, started 22:34 UTC).

The offset deck ran 3.21 ms, though the first read after its step at 1.958 ms is already within 0.5 uV of the later ones at the output (CI run of 18:25 UTC, one sample at each of the four corners), so it now ends at 2.9 ms, after the six reads that its mean takes. At fast 70 C it gives the same 6.328 to 6.857 uV (`signoff sim signoff/honpile.toml offset --corner fast_1p32V_70C`, started 2026-12-24, 22:46 UTC).

In the CI run of 2026-12-24, 23:17 UTC (commit 2f7eb4b), make check took 4885 s (81 minutes) and 580 CPU minutes; chain_small took 825 CPU s at the most and the offset runs 482 s at the most (README, section 5). The aim of 30 minutes is not met (signoff/pending, chain_cpu_time).

The CI run of the landing on commit f7c47eb, whose benches and settings were those of b71fc01 (6863 s of make check in the run of 2026-12-26, 01:23 UTC), was stopped at CI's limit of 7200 s while signoff/honpile.toml ran, after signoff/core.toml had passed; the part of its log that was read gives no figure of honpile's benches. make check is CPU-bound: the 789 CPU minutes of the run of 01:23 UTC fill the eight cores for 99 minutes, and the rest is the build, the faults check, which runs the power bench alone after every other run, and the end of the benches, when the last long runs hold a few cores. The project's own rows come after the specification's, so the four chain_small runs and the two supply-order runs, about 22 minutes each, start last. A list schedule of the per-run CPU times of the run of 01:23 UTC on eight cores ends the benches at about 108 minutes in that order, 103 with each supply-order run's four decks side by side, and 99 with every core busy to the end; these are estimates from those times, not runs. The supply-order bench therefore runs its four decks side by side, as the power bench runs its two. At typical (`signoff sim signoff/honpile.toml supply_order --corner typ_1p20V_27C`, started 2026-12-26, 18:03 UTC) it gave the figures of the CI run of 01:23 UTC (iq_na 11.18 nA, ready_edges 176) in 348 to 384 CPU s a deck and 1463 CPU s in all, within about 9 minutes of wall time. Own rows in a file of their own, included before the limits, did not start first: a run of `signoff run --only spec -j 1` on three short benches outside the project followed the order of the include list, but the first runs of a CI run on that configuration (2026-12-26, 17:49 UTC, stopped after 14 minutes for the change above) were the chain and filter runs of the limits, so the own rows stay in signoff/honpile.toml.

The CI run of 2026-12-26, 18:12 UTC (commit a6fe310) gave SIGNOFF PASS for both configurations with every run through. make check took 8199 s and 970 CPU minutes, the benches 7862 s and the faults check 317 s. The chain decks, unchanged, took 2913 to 3002 CPU s against 2336 s at the most in the run of 01:23 UTC, so that machine was about 30% slower, and the supply-order runs started about 101 minutes in and ended about 11 minutes later. On the same 3 ms of the chain deck at typical (ngspice on copies, 2026-12-26, 17:35 UTC, four runs together), leaving out the phase breakpoints took 12% off the CPU time and spacing them 8 ns in place of 4 ns 4%, and a largest step of 4 us stopped at 0.3199 ms, as 5 us did before. These were measured for cost only; neither window was tried in a whole run (signoff/pending, chain_cpu_time).

The landing run on commit ff0cf13, with the benches of a6fe310, was stopped at CI's 7200 s as well. The CI run of 2026-12-27, 00:26 UTC (commit 8ae4e66), with the core's fingers merged and the filter bench on ideal phases (section 11), gave SIGNOFF PASS for both configurations with every run through; make check took 6037 s and 694 CPU minutes, the benches 5707 s and the faults check 309 s. Its chain decks took 1739 to 1773 CPU s against 2913 to 3002 s at 18:12 UTC, and the model bench's 30 ms chains 1128 to 1168 s against 1590 to 1656 s. The offset bench's post decks, unchanged, took 12% less CPU time than at 18:12 UTC, so that run's machine was faster, and on the machine of 18:12 UTC make check would take about 6800 s (an estimate). chain_small and the supply-order runs again started last, about 70 minutes in, and ended about 22 minutes later (README, section 5).

## 7. Power-down bench

benches/powerdown.sp runs the whole macro with en high from 50 us to 3 ms and clk stopped low from 7.45 ms. The output figures are read at 9.9 ms against a bench source at vdda/2 that no node of the macro reaches, so a load of the macro on vocm shows in out_cm_err_mv. vocm_err_mv gives vocm itself against the same source, and the bench's vocm source has 10 kOhm, so 1 uV is 0.1 nA into the pin. The bias branches and the OTAs' bias inputs are read as the channel current (PSP's ids, without junction and gate leakage) of one device each, averaged over 8.5 to 10 ms with clk stopped. The core's own devices are not read, because its extracted netlist renumbers them.

The following figures are from `signoff sim signoff/honpile.toml powerdown --corner typ_1p20V_27C,fast_1p32V_70C -j 1` (started 2026-12-25, 06:43 UTC, extracted core, other blocks from their schematics).

| Figure | Device | typ_1p20V_27C | fast_1p32V_70C | Unit |
|--------|--------|---------------|----------------|------|
| iq_na (powerdown_current) | vdda | 7.88 | 172.65 | nA |
| out_diff_mv (powerdown_output_diff) | | 0.000138 | 0.000293 | mV |
| out_cm_err_mv (powerdown_output_cm) | | 0.00226 | 0.0823 | mV |
| vocm_err_mv | | 0.00144 | 0.0693 | mV |
| pd_vbp_na | XMB1, vbp diode | 0.0000025 | 0.00092 | nA |
| pd_nref_na | XMB2, RB branch | 0.165 | 5.88 | nA |
| pd_vtp_na | XMC1, vtp replica | 0.228 | 1.67 | nA |
| pd_vbn_na | XMN1, vbnc and vbn | 0.0207 | 0.791 | nA |
| pd_ok_na | XMQ1, bias_ok detector | 0.0104 | 0.395 | nA |
| pd_start_na | XMK2, start-up node | 0.275 | 7.15 | nA |
| pd_ib_ota1_na | XMNREF of the first biquad OTA | 0.0422 | 0.988 | nA |
| pd_ib_ota2_na | XMNREF of the second biquad OTA | 0.0422 | 0.987 | nA |
| pd_ib_post_na | XMNREF of the post-amplifier OTA | 0.0421 | 0.987 | nA |

Against vdda/2 the output common-mode error is larger than against vocm, because the macro drives vocm itself by 0.14 nA at typical and 6.9 nA at fast 70 C in power-down. The difference of the two rows, 0.00081 and 0.0130 mV, is the error against vocm that the bench read before (0.000816 and 0.013 mV in the CI run of 2026-12-24, 23:17 UTC). Both stay far below the 10 mV limit. The branch currents add up to about 19 nA at fast 70 C, a ninth of the supply current, so most of the 173 nA flows elsewhere (junction and gate leakage, clkgen and the core), which this bench does not split up.

## 8. Supply order

The supply-order bench (benches/supply_order.py, deck benches/supply_order.sp) ramps vdda and vddd of the whole macro from zero over 20 us each, the second 200 us after the first, in both orders. Two regulators brought up by one power-on sequence start some tens to a few hundred microseconds apart. The startup bench's at most 101 us (CI run of 2026-12-26, 01:23 UTC) holds for the bias without the core; with the core as its load the bias starts more slowly, longest at slow 1.08 V, 0 C, which this bench does not run. A host on its own supply drives clk and en from time zero, also while vddd is missing, and vocm follows vdda/2, since the ADC that drives it sits on vdda. Each order runs two decks of 3 ms, one with en held high and one with en held low.

The en-low deck reads the vdda current averaged as the power-down bench does, with clk running (1.2 to 1.95 ms) and with clk stopped at 2 ms (2.25 to 3 ms), and takes the larger. It reads the outputs 0.1 ms before the end against a bench source at vdda/2. The en-high deck reads the highest level of ready over the run and the release of the integrators (rst_int falling at the 16th clk edge after the clear). ready rises 160 edges after the release (clkgen and sequencer design notes, section 1), so when ready stays low over the run, the rising clk edges from the later supply to the release plus 160 give the edge at which ready rises. A ready above vddd/2 in either deck counts as rising within the run. The row supply_order_ready asks for 176 edges, the sequencer's READY_CYCLE, after the later supply.

The sequencer is on XSPICE digital models here, as in the other whole-macro benches. Their outputs ignore vddd and their clear holds from time zero, so the bench shows clkgen's level shifters, the bias and bias_ok against the supply order, not the power-up state of the standard cells (signoff/pending, sequencer_on_transistors).

The following figures are from `signoff sim signoff/honpile.toml supply_order --corner CORNER` on 2026-12-25, both corners started at 18:10 UTC and run side by side while four other ngspice runs shared the machine (extracted core, other blocks from their schematics). Each order's current is the larger of the clk-running and clk-stopped averages, which the table gives as well.

| Figure | Order | typ_1p20V_27C | fast_1p32V_70C | Unit |
|--------|-------|---------------|----------------|------|
| vdda current with en low, clk running | vdda first | 11.21 | 223.33 | nA |
| | vddd first | 11.21 | 224.36 | nA |
| vdda current with en low, clk stopped | vdda first | 10.96 | 211.63 | nA |
| | vddd first | 10.96 | 214.77 | nA |
| iq_na (supply_order_powerdown) | worse order | 11.21 | 224.36 | nA |
| vddd current with en low, clk stopped | either | 0.253 | 4.67 | nA |
| Output common mode minus vdda/2, en low | vdda first | 0.0445 | 0.444 | mV |
| | vddd first | 0.0445 | 0.494 | mV |
| Output difference, en low | vdda first | 0.00004 | 0.00008 | mV |
| | vddd first | 0.00008 | 0.00096 | mV |
| Output common mode minus vdda/2, en high, before release | either | 3.36 | 5.20 | mV |
| Release of the integrators | either | 2.6563 | 2.6563 | ms |
| Highest level of ready over each run | every deck | 0 | 0 | mV |
| ready_edges (supply_order_ready) | fewer of both | 176 | 176 | clk edges |
| CPU time, four decks | | 687.6 | 698.6 | s |

The currents of both orders agree within 1.5%. In either order, bias_ok reaches the sequencer before the first clk edge after the later supply, so the clear is released there and the integrators are released at the 16th edge after it, 2.6563 ms, which puts the rise of ready exactly at the 176th edge after the later supply. ready stayed at 0 V in every deck. The power-down current is read here 1 to 2.8 ms after the later supply, on a bias that never started, and is higher than in the power-down bench, which reads it 2.5 to 7 ms after en falls (7.88 nA at typical and 172.65 nA at fast 70 C, section 7). The part of the difference that is still settling has not been split from the rest. The slow corners, which leak less, were not run.

The following failures were met while the bench was brought up.

| Failure | Cause | Fix |
|---------|-------|-----|
| 'timestep too small' 4 us into the second ramp, 'trouble with node vocm' (vdda first, en high, typical) | The step window keeps the steps short over the first 100 us only, and the steps had grown to 2 us when the second supply started | A bench source puts a breakpoint every 400 ns from the start of the second ramp |
| 'timestep too small' at 319.7 us, 'trouble with node vocm' (vddd first, en high, fast 70 C) | That source ran for 100 us, and the bias starts later than that after a late vdda at the fast corner | The source runs for 250 us |
| No figure printed after a full run | The deck compared the end time with tstop - 1 ns, which ngspice's variable rounds away | The deck compares with tstop - 10 us, as the power-down bench does |
| The composed deck could not find core.spice | The top includes its levels by bare name, and the offset bench's composition reads includes relative to the project's root | benches/decks.py reads each include relative to the file that holds it |

## 9. Restart after a loss of en

The chain_small bench pulls en low for 20 us at 2.6 ms, just after the integrators are released at clk edge 16. Within 5 us of the fall bias_ok is low, the sequencer is cleared (run low, rst_int high) and the outputs return to vocm. When en comes back the bias starts again within 30 us and the count starts from zero, so ready rises 176 clk periods after the second enable. The measurement takes the wake-up figures from the return of en (`--en-ms 2.62`), and fails if ready rises more than once. The row en_pulse holds the same figure as ready_order_small at typical and at slow 1.08 V 0 C.

A first trial on copies of the chain_small deck of typical, sample 1, cut to 0.8, 3.0 and 2.0 ms, put the pulse at 0.3 ms (before run rises), at 1.0 ms (chop running, integrators in reset) and at 2.6 ms. All three ran through on the chain's settings of section 3, in 80 to 140 CPU s. The whole 31.25 ms deck with the pulse at 2.6 ms then gave the following (`signoff sim signoff/honpile.toml chain_small --corner CORNER --samples 2 -j 1`, started 2026-12-25, 17:38 UTC, shared cores).

| Corner, sample | Output at 10 uV (mV) | Settled after en returns (ms) | ready after en returns (ms) | ready margin (ms) | CPU s |
|----------------|------|-------|-------|------|-----|
| typ_1p20V_27C, 1  | 10.212 | 23.32 | 27.38 | 4.06 | 830 |
| typ_1p20V_27C, 2  | 9.181  | 24.72 | 27.38 | 2.66 | 855 |
| slow_1p08V_0C, 1  | 9.602  | 26.91 | 27.69 | 0.78 | 875 |
| slow_1p08V_0C, 2  | 8.653  | 23.47 | 27.69 | 4.22 | 934 |

At slow 0 C, sample 1, the output still fell by 0.24% of its value over the last 2.5 ms, so the final value taken from the last 16 periods was not settled. The run was 28.6 ms long after en returned, against 31.2 ms after enable before the pulse, so the deck now ends at 33.75 ms, 199 clk periods after en returns.

## 10. CPU time on the clkgen of 165 transistors

The following table compares the chain bench at typical on the former clkgen of 195 transistors, in the CI run of 2026-12-25 started at 14:50 UTC, with the clkgen of 165 transistors (clkgen and sequencer design notes, section 1), run with `signoff sim signoff/honpile.toml chain --corner typ_1p20V_27C` (started 2026-12-25, 18:29 UTC, with other runs on the machine).

| clkgen | gain_db | settle_ms | ready_margin_ms | CPU (s) |
|--------|---------|-----------|-----------------|---------|
| 195 transistors | 60.3218 | 24.0115 | 3.4385 | 1534.6 |
| 165 transistors | 60.3252 | 24.0120 | 3.4385 | 1387.5 |

The gain moved by 0.003 dB, against a margin of 2.68 dB to the 63 dB limit, and the run took 10% less CPU time. A copy of the same deck with a largest step of 5 us in place of 2 us, started at the same time, stopped with 'timestep too small' at 0.3198 ms, 7.3 us after the third rising clk edge and outside the step window, in the supply and bias start-up. The chain keeps its largest step of 2 us; the stop was not chased further.

In the CI run of 2026-12-25 started at 20:15 UTC (commit f9058ab, 33.75 ms, clkgen of 165 transistors) the deck gave a ready margin of 3.59 ms at slow 0 C for samples 1 and 2 (settled 24.10 ms and ready 27.69 ms after en returned, outputs 11.76 and 8.68 mV) and 3.44 ms at typical sample 1, each with ready rising once. Typical sample 2 stopped on a time step at 4.6875 ms (section 3). The settling and ready instants fall on the read grid of one clk period, so both slow samples gave the same times, and the bench prints the settled output beside them.

## 11. Where the time points go, and the core's fingers merged

On 3 ms of the chain deck at typical (a copy of the deck as signoff wrote it, ngspice, 2026-12-26, 16:46 UTC), the time points after the first 0.5 ms fall as follows, per clk half period of 78.125 us: 126 in the first 20 ns after the edge, 64 from 20 to 40 ns, 80 from 40 to 112 ns, and 51 in the remaining 78 us, 321 in all. The step window therefore sets about four fifths of the points. ngspice starts each step after a breakpoint at a tenth of the distance to the next one and at most doubles it, so each gap between breakpoints takes about four points and the largest step in it is about 0.4 of the gap. No window of fewer points that still keeps clkgen's switching within short steps was found in this session; the cost of each point was cut instead, and the filter bench, which needs clkgen only as its clock, left clkgen and its window (Filter design notes, section 10).

Magic extracts each finger of the core's transistors as a device of its own: the drawn core of 40 schematic devices comes out as 256, and the PSP model of each is evaluated at every time point, which is most of ngspice's CPU time. Every bench that holds the core, but the noise bench, now runs as a signoff command and merges the fingers that share their four nets, model, width, length and other parameters into one device with m = their count and the mean of their junction areas and perimeters, taken on the device's own drain and source nets (tools/fingers.py, called by benches/decks.py and model/bench.py). The core then holds 66 devices, and the extracted wiring capacitances are kept as they are. The chain, chain_small, powerdown and edges decks run through benches/deck.py, which prints the figures that the deck prints and then runs the measurement script that signoff ran as the deck's post script; the offset, power, supply-order and model scripts merge the fingers themselves. The kit draws each device's delvto and factuo with a sigma over sqrt(m w l), so a merged device has the mismatch of its fingers' mean, but its w and l draws are shared by its fingers, and every device after the core in a deck takes other draws than before.

| Run at typ_1p20V_27C | As extracted | Fingers merged |
|----------------------|--------------|----------------|
| 3 ms of the chain deck, CPU s (ngspice on copies, 2026-12-26, 23:52 UTC, two runs with seven others) | 189.7 | 132.5 |
| the same, circuit equations | 2400 | 1830 |
| the same, v(outp) at 1, 2 and 2.9 ms (mV) | 614.518, 596.624, 597.121 | 614.519, 596.624, 597.126 |
| model bench: chain_short CPU s | 1623.3 (CI run of 2026-12-26, 18:12 UTC) | 1041.8 |
| model bench: chain_gain_db, gain_error_db | 60.7733, 0.0312 | 60.7714, 0.0293 |
| model bench: preamp_gain, preamp_nv, noise_uvrms | 131.5493, 54.846, 1.3230 | 131.5493, 54.846, 1.3230 |
| powerdown: iq_na, pd_vtp_na | 11.0406, 0.228466 (CI run of 18:12 UTC) | 10.8996, 0.194070 |

The runs with merged fingers are `signoff sim signoff/honpile.toml BENCH --corner typ_1p20V_27C` on this change (model and powerdown started 2026-12-26, 23:37 UTC, with other runs on the machine). The merge leaves the core's small-signal figures as they were and moves the chain's gain by 0.002 dB; the power-down current moves by 0.14 nA, against 250 nA, most of it in the leakage of the vtp branch. The bench of 3 ms took 30% less CPU time, and the model bench's chain 36% less, which is the cost of the fingers' model evaluations.

The first cut of the merge moved the offset bench's core part at typical from -1.70 to -1.82 uV (CI run of 2026-12-26, 18:12 UTC) to +0.74 to +0.84 uV (`signoff sim signoff/honpile.toml offset --corner typ_1p20V_27C -j 5`, started 2026-12-26, 23:44 UTC), far more than a change of draws moves it (sigma 0.03 uV over the eight samples). The cause is in the kit's MOS subcircuit: it reads as = 0 as 'not given' and then puts its schematic estimate (w times 0.34 um for each area, with the matching perimeters) in place of all four junction values of the device. Magic writes as = 0 for 28 of the core's 256 devices, where a device's source and drain are one net (the modulator's half-width dummies on inp and inn, the chopper's dummies on the preamplifier's nodes) or where its source diffusion is counted on the next finger. Every run of the extracted core so far therefore took the kit's estimate on those devices: on the dummies, twice the drawn junction. In the first cut, fingers merged with others took the extracted areas and the lone devices with as = 0 kept the estimate. tools/fingers.py now writes every device of the core with as of at least 1e-24 m2, so the kit takes every extracted area as it is; per net, the merged core holds the same junction areas and perimeters as the extraction (checked on the netlist of typ_1p20V_27C sample 1 of that CI run, to six digits). The core decks of the offset bench with the extracted junctions give the figures below against that CI run (ngspice on the core decks as benches/offset.py composes them, with that CI run's headers and cells and its post decks' data, 2026-12-27, 00:08 UTC; measure/offset.py for the residual).

| Corner, sample | core_uv, CI run | core_uv, extracted junctions | residual_uv, CI run | residual_uv, extracted junctions |
|----------------|-----------------|------------------------------|---------------------|----------------------------------|
| fast_1p32V_70C, 1 | -5.5447 | -2.4761 | 5.0689 | 1.9978 |
| fast_1p32V_70C, 3 | -5.8094 | -2.6200 | 6.8790 | 3.6893 |
| slow_1p08V_0C, 1 | -1.6894 | 0.4244 | 2.5387 | 0.4271 |
| slow_1p08V_70C, 1 | -0.6967 | 1.4383 | 1.2228 | 0.9071 |

The core part moves by +2.1 to +3.2 uV at every corner. At fast 70 C it lands near the 3.51 uV that the schematic core gave without mismatch, so this is the 3.1 uV that extraction had seemed to add there (Core layout notes, section 7; design review, L2). The chain bench at typical on the first cut gave gain_db 60.3456 dB, settle_ms 24.0115 and ready_margin_ms 3.4385 against 60.3498 dB, 24.0115 and 3.4385 in that CI run, in 1827.1 CPU s against 2989.7 s (`signoff sim signoff/honpile.toml chain --corner typ_1p20V_27C`, started 2026-12-26, 23:37 UTC, with other runs on the machine). The noise bench and core_noise of signoff/core.toml still run the core as extracted, with the kit's estimate on those 28 devices.

## 12. Four long chains, and windows that end with clk

The CI run of 2026-12-27, 05:36 UTC (commit c30f0b0) took 10752 s on a machine that ran the same decks 1.6 to 2.5 times slower than the one of 00:26 UTC, and the landing on that content was stopped at CI's 7200 s. Three changes take CPU time off the sign-off without moving a figure beyond its last digits:

- The model bench no longer runs a 30 ms chain of its own. It compares the model with the chain bench's run of the same corner, on that bench's 56 ms deck, when the deck, the header and the netlist are the same (Model design notes, sections 3 and 8). That run was four of the eight long runs, about 8800 CPU s of the run of 05:36 UTC.
- The step window and chop_window take a count of edges (benches/window.inc). The power-down deck ends them at clk's last edge (7.42 ms, the 96th) and at the last rising edge before en falls (the 20th), since nothing of clkgen switches later; the supply-order decks with en low end step_window at clk_stop and leave chop_window after its first edge, since chop never flips there. On 1.5 ms of the chain deck, pulses with a count of 0 gave the same 10773 time points as pulses with none (ngspice on copies, 2026-12-27, 10:58 UTC).
- .ci/run prints the machine's cores and processor and a line every ten minutes while make check runs, so that the log of a stopped run tells how far it came.

| Run at typ_1p20V_27C | CI run of 05:36 UTC | Windows with counts |
|----------------------|---------------------|---------------------|
| powerdown: CPU s, time points | 609.9, 45090 | 422.4, 34626 |
| powerdown: iq_na, out_diff_mv, out_cm_err_mv | 10.8996, 0.000222395, 0.0434713 | 10.8945, 0.000222453, 0.0434711 |
| supply order, decks with en low: CPU s, time points | 591.4 and 583.4, 47194 and 47188 | 508.9 and 515.9, 43070 and 43064 |
| supply order: iq_na, ready_edges | 11.0767, 176 | 11.0716, 176 |
| supply order, decks with en high: time points, out_cm_err_on (mV) | 47457 and 47424, 3.90576 and 3.90661 | the same |

The runs with counts are `signoff sim signoff/honpile.toml BENCH --corner typ_1p20V_27C` on this change (powerdown started 2026-12-27, 10:58 UTC, supply_order 11:07 UTC, each with up to five other runs on the machine, so the CPU times compare only roughly). The other corners were not run on this change before the CI run of README, section 5.

The CI run of 2026-12-27, 11:24 UTC (commit 8d39229), on a machine of the kind of the run of 05:36 UTC, gave SIGNOFF PASS for both configurations with every run through. make check took 8586 s (143 minutes) and 964 CPU minutes, against 10752 s and 1226 CPU minutes at 05:36 UTC; the benches took 8070 s and the faults check 474 s. The model bench took 2.5 to 3.0 minutes a corner, the power-down decks 1807.5 CPU s in all against 2441.9 s, and the supply-order runs 4060.5 CPU s against 4957.3 s; the unchanged chain and offset decks took 12 to 15% less CPU time than at 05:36 UTC, so part of the gain is the machine. The four chain_small runs started 90 minutes in, when the last of the specification's runs had started, and ended 43 to 44 minutes later; for their last 29 minutes no other run was left, so four of the eight cores stood idle. The benches now take about 950 CPU minutes on this kind of machine, which fill eight cores for about two hours before the build and the faults check, so no order of the runs would bring make check under CI's 120 minutes here (README, section 5; signoff/pending, chain_cpu_time).

## 13. chain_small's runs beside the chain, and shorter offset decks

The landing on commit aa8783d was stopped at CI's 7200 s as well. Its log shows 78 signoff run folders 6000 s into make check, as in the CI run of 11:24 UTC (section 12) on the same kind of machine, so that run's 8586 s is what CI needs for it. Three changes take wall and CPU time off the sign-off:

- The chain bench now runs as benches/chain.py. At each corner of chain_small's rows (typical and slow 0 C) it also runs chain_small's deck of each of their two samples beside its own deck, each in a folder of its own in its run folder, on the header that signoff gives that sample: the corner's header with the '_mismatch' twins of the MOS, resistor, capacitor and HBT sections and the sample's seed. The chain_small bench, which signoff starts after the specification's rows, takes such a run when its deck, header and netlist are its own but for their comment lines, waits for its reads and fails if it stopped, and otherwise runs its deck itself (as under `signoff sim`). The decks are the same as before, so their figures are too; the long runs now start with the chains instead of 90 minutes in, and for the first hour or so twelve runs share the eight cores. The header of a side run was compared with the one that signoff wrote for chain_small's typ_1p20V_27C sample 2 in the CI run of 11:24 UTC: the same but for the comment line (a copy of that run's folders, 0.3 ms decks, 2026-12-27, 17:05 UTC; benches/tests/test_chain.py).
- The offset core deck ends at 1.96 ms with four reads in each mean, and the post deck at 42 periods, whose output's settled value is fitted (Offset bench notes, section 14). Both keep their step sequences up to their new ends, so no new stop can arise before them.
- The model bench and the chain_small bench share the chain bench's helpers for another bench's run (benches/decks.py).

A schedule of the runs of 11:24 UTC with these changes, at their CPU times there, had given about 6800 s for make check (an estimate). The CI run of 2026-12-27, 17:35 UTC (commit db6112d) took 6386 s and 792 CPU minutes and gave SIGNOFF PASS for both configurations (README, section 5). Twelve runs shared the eight cores until the four side runs ended about 3600 s in, after 2200 to 2307 CPU s each; the chains ended 4789 to 4901 s in, after 3624 to 3709 CPU s, and the four chain_small runs took the side runs 5354 s in, within a second each.

Tried on copies of the chain deck of typ_1p20V_27C from the run of 11:24 UTC cut to 3 ms (ngspice, 2026-12-27, from 16:25 UTC), and not taken:

| Change | Time points | CPU s | Output at 2.99 ms | Why not taken |
|--------|-------------|-------|-------------------|---------------|
| none (Sparse) | 16978 | 246.7 mean of four | 0.227 uV | |
| KLU in place of Sparse | 16987 | 237.9 mean of four, beside the four above | 0.227 uV | 3.6% less CPU time with eight runs on the machine (186.3 s against 203.1 s with two) |
| breakpoints every 2 ns over the first 32 ns after falling clk edges | 15590 | 223.9, four runs on the machine | 0.227 uV | a post deck stopped 75 ns after a falling edge on the 2 ns window of 2026-12-25 (section 3) |
| largest step 5 us from 1 ms, about 2 us before from two capacitors on a 55 kHz sine | 16536 | 238.3, four runs on the machine | -5.99 uV | 2.6% fewer points, and the reads move |

A window without breakpoints, whose steps the truncation error of capacitors on gated sines held to the window's largest steps, gave about 19% fewer points inside the window on a deck of those sources alone; it was not tried on the macro, since every step would then be as long as the window's longest now.

The chain deck's output at 100 uV is not settled at its end either: in the run of 11:24 UTC at typical it undershoots to 88.0 mV about 14 ms after the step and is still rising by about 1 mV a millisecond over the last 16 periods (means of 103.0 mV over 53.0 to 54.25 ms and 104.3 mV over 54.5 to 55.75 ms), and a mean ending 3 ms earlier gives a gain higher by 0.08 dB at every corner. For a 4% undershoot of the biquad's step response the final value would be about 105.8 mV, so gain_db reads about 0.04 dB high against a margin of 2.7 dB. This is recorded here and not fixed; the chain deck is unchanged.
