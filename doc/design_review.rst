.. ------------------------------------------------------------------------------
.. design_review.rst  --  findings against the honpile plan and their closure
.. ------------------------------------------------------------------------------

=========================
honpile design review
=========================

1. Method
=========

The plan was read against the specification by reviewers who had no part in it, each working concrete failing cases by hand (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run). No finding came from simulation. A finding is closed only when the run in its last column has been made and shows the fix working. The runs named here are the benches of ``signoff/honpile.toml``; their figures are in ``spec/table.md`` after a run.

2. Findings of the plan review
==============================

The following table lists every finding of the plan review, the fix taken into the plan and the design, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The RL midpoint's own capacitance puts a pole near 290 kHz in the preamplifier's CM loop; with the CMFB steering the whole load the loop has 20 degrees or less.
     - serious
     - Band-limiting capacitors from each output to the RL midpoint; the CMFB steers only a share of the load current.
     - stability.preamp_cmfb_pm_deg with the kit's rhigh model
     - closed: stability.preamp_cmfb_pm_deg 70.7 to 79.6 deg over the four corners with the kit's rhigh (CI run of 2026-12-24, 00:02 UTC); in the chain at typical the preamplifier's output common mode moves by 4.2 mV at a chopper edge and is back within 0.002 mV 10 us later (edges bench, ``signoff sim signoff/honpile.toml edges --corner typ_1p20V_27C``, 2026-12-24); the other corners' waveforms have not been read
   * - R2
     - The demodulated preamplifier offset alternates at fs/2; the biquad passes enough of it to keep a 10 uV output out of the 1% band, and means over odd sample counts show false offset.
     - serious
     - Input branch with a zero at z = -1 that keeps sampling during reset; every mean over whole chopper periods.
     - chain bench means (measure/chain.py refuses odd counts); a 10 uV mismatch chain run
     - closed: the zero at z = -1 and whole-period means are built; the chain at 10 uV, then 20 uV, with two fixed-seed mismatch samples at typical (row ready_order_small, bench chain_small) settles 23.9 to 24.2 ms after enable and ready rises 3.3 to 3.6 ms later (``signoff sim signoff/honpile.toml chain_small --corner typ_1p20V_27C``, 2026-12-24, schematic core); the bench now ends at that wake-up (31.25 ms), and in the CI run of 2026-12-24, 23:17 UTC, on the extracted core, the two samples settle 23.5 to 24.0 ms after enable and ready rises 3.44 to 3.91 ms later
   * - R3
     - en reached the sequencer only through its synchroniser, so short low pulses were missed and a stopped clk never cleared it.
     - serious
     - Sequencer cleared asynchronously while en or bias_ok is low; released through the two-stage synchroniser.
     - powerdown bench, clk stopped case; sequencer testbench in Icarus
     - closed: the sequencer bench (rtl/macro_tb.sv around the model and rtl/sequencer.sv, command bench sequencer) clears the macro at once on en low pulses of 1 to 100 us at 5, 30, 55 and 80% of the clk period, on en toggled at edge 100 of a wake-up and on en falling with clk stopped, and restarts the whole count each time, with 0 failures and 0 unknown outputs (``signoff sim signoff/honpile.toml sequencer --corner typ_1p20V_27C``, 2026-12-24); the planted fault sync_clear (a synchronous clear of the synchroniser) gives 34 failures there; the powerdown bench runs the transistors with clk stopped
   * - R4
     - No power-on reset: the counter could power up past the ready count.
     - serious
     - bias_ok from the bias block clears the sequencer together with en.
     - sequencer testbench with en high from time zero
     - closed for the logic: in the sequencer bench an instance with en high from time zero stays cleared until bias_ok and raises ready 176 edges after it, and one whose bias_ok comes 5 ms late starts nothing before it, with every output known from the first nanosecond (``signoff sim signoff/honpile.toml sequencer``, 2026-12-24); no whole-macro bench ramps both supplies with en high (signoff/pending, supply_order_bench)
   * - R5
     - A 1.08 V high on a gate in the 1.32 V domain leaves its PMOS conducting.
     - serious
     - Level shifters in clkgen for every signal between vddd and vdda.
     - crossing run at fast, 70 C with vdda 1.32 V and vddd 1.08 V, and the reverse
     - closed on the crossings: powerdown at ff, 70 C with vdda 1.32 V and vddd 1.08 V draws 173.5 nA against 250 nA, and clkgen's outputs stay inactive with either supply missing at every split (doc/crossings.md, make crossings, 2026-12-24); the reverse split (vdda 1.08 V, vddd 1.32 V) stopped at a clk edge in the powerdown deck and ran through at 150 nA with reltol 1e-4 in a diagnostic copy; the chain at the first split stopped at 3.9 ms (signoff/pending, crossings)
   * - R6
     - Eight long runs, each 10 to 25 minutes, overrun the default time cap.
     - serious
     - Chain ends near 56 ms, the filter's tones run together, each long bench carries its own minutes.
     - measured CPU time of each bench and of .ci/run, in the README
     - open: make check took 106 minutes and 792 CPU minutes in the CI run of 2026-12-27, 17:35 UTC, within CI's 120, with chain_small's runs beside the chains and shorter offset decks (143 minutes at 11:24 UTC on the benches of aa8783d, whose landing and the four before it were stopped at 120); far above the 30 aimed at (README, section 5; signoff/pending, chain_cpu_time)
   * - R7
     - The preamplifier pole moves from 13.7 kHz to 49 kHz over corners if set at 30 kHz, which raises fold-over noise.
     - minor
     - Pole near 20 kHz at typical; noise and settling budgeted at both ends.
     - model.noise_uvrms at every corner; chain gain at slow, 0 C
     - closed: the preamplifier pole is 14.1 kHz at slow 0 C and 32.1 kHz at fast 70 C (20.1 kHz at typical), and model.noise_uvrms with fold-over is 1.48 to 1.67 uVrms over the four corners against 2 uVrms, highest at slow 70 C (``signoff sim signoff/honpile.toml model --corner CORNER``, 2026-12-24, honpile model design notes, section 5); the chain gain at slow, 0 C is 59.24 dB (CI run of 2026-12-24, 10:22 UTC, commit 170ac16); the 1.4 uVrms stretch row is missed at every corner, mostly through the OTA part (0.78 to 0.92 uVrms against the 0.2 planned)
   * - R8
     - Integrators of 20 units and a damping capacitor of 1 or 2 units miss Q and f0.
     - minor
     - Integrators of 29 units, 1/1/2/2-unit branches.
     - filter.err_db
     - closed: with the pre-warped ratios of L5 (first integrator 27.6 units, damping 2.09 units) the ideal network lies within 0.012 dB of H(s) (tools/biquad_network.py), and filter.err_db is 0.061 to 0.088 dB over the four corners (CI run of 2026-12-24, 10:22 UTC, commit 170ac16); the first network of 29 and 2 units gave 0.34 to 0.40 dB (CI run of 2026-12-24, 00:02 UTC)
   * - R9
     - A vocm divider on vdda draws tens of microamperes from the measured supply.
     - minor
     - vocm from its own source behind 10 kOhm and 10 pF.
     - benches/thermopile.inc, used by the chain, power and powerdown decks
     - closed: benches/thermopile.inc, used by every whole-macro deck
   * - R10
     - An NMOS beta multiplier on the substrate gives a gain that falls by 1/n.
     - minor
     - PMOS beta multiplier with wells on their sources and a PMOS input pair with its well on the common source.
     - chain.gain_db; n from the typical operating point in doc/notes_core.md
     - closed: PMOS pair and multiplier with wells on their sources, n = 1.24 from the typical operating point (doc/notes_core.md); chain.gain_db is 60.77 dB at typical, 59.24 dB at slow 0 C, 59.26 dB at slow 70 C and 60.14 dB at fast 70 C on the extracted core, within 0.8 dB of 60 dB (CI run of 2026-12-24, 10:22 UTC, commit 170ac16)
   * - R11
     - The output was read at the rising clk edge, where chop toggles and phi2 ends.
     - minor
     - Output read 1 us before the rising clk edge and held for one non-overlap after it.
     - chain bench read instants
     - closed: the chain reads 1 us before each rising clk edge, at the end of phi2, and its gain, settling and ready figures come from those reads in runs that reach 56 ms (chain bench at the four corners, 2026-12-24)
   * - R12
     - The kT/C budget counted only the input capacitor.
     - minor
     - Every switched capacitor at a virtual ground is counted.
     - model.noise_uvrms with its parts
     - closed: the model bench counts the kT/C of CIN1, CDL1, CFB1, CIN2, CDM2, CIN3 and CFB3 at their summing nodes and prints each part: kT/C 0.48 to 0.59, preamplifier 1.16 to 1.28, OTAs 0.78 to 0.92 uVrms, with the thermopile's 0.60 to 0.99 uVrms apart (``signoff sim signoff/honpile.toml model --corner CORNER``, 2026-12-24, honpile model design notes, sections 4 and 5)
   * - R13
     - Stability was shown only in the amplifying phase; in the offset-sampling phase the OTAs run near unity feedback.
     - minor
     - Each OTA compensated for both phases; the figure is the worse of the two.
     - stability.filter_pm_deg, stability.postamp_pm_deg and their CMFB figures
     - closed: stability.filter_pm_deg 84.7 to 89.4, postamp_pm_deg 89.5 to 89.8, and their CMFB figures 78.2 to 90.1 and 87.5 to 89.8 deg, worst over both phases, over the four corners (CI run of 2026-12-24, 00:02 UTC)

3. Cases of the second review
=============================

A second reading of the plan raised the cases below. Each is entered here with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix or reason for none
     - Status and run
   * - S1
     - The offset bench reads the biquad's input, so offsets of the filter and post-amplifier OTAs and the mismatch of the held half-size capacitors never reach residual_uv.
     - A second offset deck for the blocks after the demodulator, with mismatch on every block and a budget row of its own; smaller offset switches and a larger offset capacitor on the first integrator.
     - fixed in part: a second deck (offset_post) runs the biquad and post-amplifier with mismatch on every block and its own row, offset_after_demodulator, at 0.5 uV; 0.19 to 1.66 uV at typical over 8 samples with the switches kept, and 0.16 to 1.47 uV with those of the third attempt, which stopped the chain at two corners and was reverted (signoff sim offset_post and the CI run of 2026-12-24, 18:25 UTC; Filter design notes, section 5), and 0.19 to 1.66 uV again with the switches kept in the CI run of 23:17 UTC, so the row is listed in signoff/pending; the specification's offset row still reads the core alone
   * - S2
     - If the biquad's OTAs sample their offset while the post-amplifier samples the biquad, the post-amplifier takes the value plus the OTA offset.
     - The second integrator works in phi1 and samples its OTA offset in phi2, so the biquad output that the post-amplifier samples in phi1 is the offset-free value (doc/notes_filter.md).
     - fixed in the biquad; the filter bench reads the biquad at the end of phi1, and the offset_post bench runs the biquad and the post-amplifier with mismatch on every block (8 samples at typical, biquad_mv sigma 0.076 mV, Filter design notes, section 5); no run separates the OTA offset that this case is about from the switches' charge
   * - S3
     - At a 10 uV input an OTA offset left by the reset can keep the output outside the 1% band when ready rises at 176 cycles.
     - The ready count is one parameter of the sequencer (READY_CYCLE), checked by a 10 uV chain with mismatch (row ready_order_small).
     - closed: READY_CYCLE stays at 176 (ready 27.45 ms after enable). The 10 uV chain with mismatch settles at 24.2 ms at worst, 3.3 ms before ready, and the 500 uV chain at every corner 4.5 ms or more before it (CI run of 2026-12-24, 10:22 UTC), while ready comes 2.5 ms inside the 30 ms of the wake-up limit (chain_small and chain benches, 2026-12-24)
   * - S4
     - With only one supply up, a cross-coupled level shifter with both inputs low can settle either way, so ready or the bias can come up wrongly.
     - Each level shifter in clkgen has a pull-down driven by a detector of its missing source supply, so its output is inactive (en_a low, phases stopped, rst and hold high, bias_ok_d low).
     - fixed in clkgen: the supply bench holds each supply at zero with the other up, at the four corners, and clkgen's outputs stay inactive (clkgen and sequencer design notes, section 2); powerdown at vdda 1.32 V with vddd 1.08 V draws 173.5 nA (doc/crossings.md); no whole-macro bench ramps the two supplies in turn (signoff/pending, supply_order_bench)
   * - S5
     - The ADC load on outp and outn was not defined; at 50 pF the post-amplifier would not settle in a phase.
     - The largest ADC load is 2 pF per side, sampling capacitor included (pin table of the datasheet). It is on the outputs in the chain, power and powerdown benches and in the post-amplifier's stability circuits.
     - fixed

4. Findings of the review of the first landing
==============================================

The first landed design was read as netlists, benches and run logs, and the chain deck was rerun with one change at a time. Its findings L1 to L7 stand beside R1 to R13; the runs named are ``signoff sim signoff/honpile.toml BENCH --corner CORNER`` on 2026-12-24 unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The whole-chain transient stops with 'timestep too small' at a clk or phase edge at every corner, as one of clkgen's RC-fed delay inverters starts to switch; no gain, settling or ready figure exists, and the run costs about 1.4 CPU minutes per simulated ms.
     - serious
     - clkgen rebuilt with inverter-and-MIM delays whose switching ends within about 100 ns of each clk edge; a step window of breakpoints after each clk edge in the long decks; the sequencer on XSPICE digital models in place of d_cosim; an absolute current tolerance of 10 pA in the chain and filter decks (Chain integration notes, sections 3 to 5).
     - chain bench through 56 ms at every corner, CPU time in the README
     - closed on the schematic: the chain runs its 56 ms at the four corners, 59.3 to 60.7 dB, settling 21.2 to 23.2 ms, ready 4.2 to 6.3 ms after the settled output (CI run of 2026-12-24, 05:48 UTC); 17.2 CPU minutes at typical in that run and 18.8 minutes run alone, against the 15 aimed at (Chain integration notes, section 5; signoff/pending, chain_cpu_time); the cause of the stops was found later (the kit's MOS model takes no Newton limiting; Chain integration notes, section 3), every transient bench runs on one set of settings and the step window, and the CI run of 2026-12-26, 01:23 UTC (commit b71fc01) ran every run through, so slow_corner_stops left the pending list
   * - L2
     - The residual offset at fast, 1.32 V, 70 C is 14 to 16 uV in all eight samples and under 0.5 uV when cold, so it is systematic, and it grows with supply.
     - serious
     - Locate the current by diagnosis runs and remove it in the circuit.
     - offset.residual_uv at every corner, on the extracted core
     - closed: the current was a gate current of the modulator's on PMOS into the 75 kOhm source (Offset bench notes, section 5); the switches were cut to 2.5u with 1.25u dummies, and the residual at ff, 1.32 V, 70 C fell from 15.3 uV to 3.5 uV on the schematic and to 6.4 to 6.9 uV in eight samples on the extracted core (``signoff sim signoff/honpile.toml offset --corner fast_1p32V_70C``, 2026-12-24); the 3.1 uV that extraction added is not from the wiring capacitance; it was located on 2026-12-27: the kit's MOS subcircuit put its schematic junction estimate in place of Magic's as = 0 on 28 devices, and with the extracted areas taken as they are the core part at fast 70 C is -2.48 and -2.62 uV in samples 1 and 3 against -5.54 and -5.81 uV (Chain integration notes, section 11)
   * - L3
     - The schematic netlists carry junction areas but no estimated wire loads.
     - minor
     - One stated rule where the netlists are built: 1 fF on every signal net plus 0.5 fF per device terminal on it, to vss (tools/wireload.py, Core and bias design notes, section 4).
     - the netlists in build/cells; tools/tests
     - closed: every leaf netlist passes tools/wireload.py in ``make netlists``, and its tests pass in ``make test``; every bench since runs on the loaded netlists
   * - L4
     - The post-amplifier's feedback switches (phi1_n) and its clear-to-vocm switches (phi1) overlap at every phi1 edge, so the OTA output meets vocm through two closed switches.
     - minor
     - The clear switches move to the inner phase phi1e, which rises after phi1 and falls before it, so the feedback switches open before the clear closes and the clear opens before they close again.
     - clock bench (early_ns, late_ns); edges bench at typical
     - closed: phi1e rises 5 to 12 ns after phi1 and falls 8 to 17 ns before it over the four corners (clock bench); at typical the output common mode stays within 18.4 mV of vocm and vocm within 1.3 mV of its level in the 2 us after phi1 rises (edges bench, 2026-12-24, 04:55 UTC)
   * - L5
     - filter.err_db is 0.34 to 0.40 dB against 0.5, and the ideal network alone gives 0.35 dB, so the margin rests on the network.
     - minor
     - Capacitor ratios pre-warped to H(s).
     - filter.err_db with the ideal network's figure beside it
     - closed: the first integrator cut to 27.6 units and the damping raised to 2.09 units put the ideal network within 0.012 dB of H(s) (tools/biquad_network.py); on transistors 0.082 dB at typical and 0.078 dB at slow, 0 C (filter bench, 2026-12-24), and 0.061 to 0.088 dB at the four corners in the CI run of 2026-12-24, 10:22 UTC (Filter design notes, section 4)
   * - L6
     - The leaf schematics are typed out from device lists by a script, with net labels and no wire.
     - minor
     - Schematics drawn with wires, netlists compared once by netgen with the present ones.
     - the netgen comparison
     - closed: all eight leaf cells are drawn in xschem with wires, and netgen matches each with its former netlist uniquely (core and bias design notes, section 6, for chopper, preamp and preamp_cmfb; leaf schematic notes, section 2, for bias, biquad, clkgen, ota and postamp, 2026-12-24)
   * - L7
     - Power-down current at fast, 70 C is 203 nA against 250 nA, with no split-supply run.
     - minor
     - Find what leaks and take back margin; run vdda 1.32 V with vddd 1.08 V.
     - powerdown.iq_na at every corner and at the split-supply crossing
     - closed: the leak is spread over the blocks (at ff, 1.32 V, 70 C from operating points: clkgen 65 nA, each OTA 28 nA, bias 30 nA, core 9 nA), most of it NMOS sinks at VGS = 0 that pull their PMOS mirrors; the OTA sinks on ib were lengthened from 2 um to 4 um, which gave 172.6 nA at ff, 70 C against 201.9 nA (``signoff sim signoff/honpile.toml powerdown --corner fast_1p32V_70C``, 2026-12-24), and the split-supply crossing gave 173.5 nA (doc/crossings.md)

5. Review of the rebuilt clkgen
===============================

The rebuilt clkgen was read against the specification by a reviewer with no part in it: level shifters with either supply missing, the phases at both supply ends, and break-before-make at the fast corner. Its findings and their fixes follow; each fix is in the clkgen schematic and in the clkgen and sequencer design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - C1
     - With vddd missing and en driven high by the host, the input NMOS of each vddd-to-vdda shifter still pulls its latch against the pull-down of the supply-loss detector, so en_a and the phases can rise without vddd (reopens R4 and S4).
     - serious
     - A second NMOS in series with each shifter's input NMOS, gated by vddd_ok, the inverse of the detector output, so no input moves a latch while vddd is missing.
     - fixed: supply bench at the four corners, vddd held at zero with clk, en, chop and run driven: every phase, ch, chb and en_a stay below 0.005 mV, rst and hold stay at vdda; the five shifters now share one series NMOS, and the supply bench gives the same at the four corners (``signoff sim signoff/honpile.toml supply``, 2026-12-25, 17:55 UTC)
   * - C2
     - With vddd missing and clk running, vdda draws current through the shifters that fight their pull-downs.
     - minor
     - The same series NMOS.
     - fixed: supply bench, vdda current with vddd missing 0.3 to 2.2 nA at typical and slow, 62 nA at fast, 70 C, where the detector and latches leak as in power-down
   * - C3
     - chop reaches ch and chb through its shifter with no regard to the phases, so the chopper can switch while the biquad takes its phi2e sample.
     - minor
     - A latch on chop that is open only while phi2 is low.
     - fixed: clock bench, ch and chb move 9 to 20 ns after phi2e falls and are made 16 to 35 ns before phi1 rises, over the four corners
   * - C4
     - At the rise of run the phi2 request sees run high while clk_an is still falling in its shifter, which can leave a runt on phi2 before the first phi1.
     - minor
     - The phi2 request takes run through a delay of about 8 ns.
     - fixed: clock bench, phi2 stays below 0.006 mV from the rise of run to the end of the first phi1, over the four corners

6. Findings of the review of the built macro
============================================

The macro as landed (four corners, drawn core, model, sequencer and flow) was read as netlists, benches, notes and run logs, and the post-amplifier was simulated alone at the fast corner. Its findings follow with the fix and the run that closes each. The runs named are ``signoff sim signoff/honpile.toml BENCH --corner CORNER`` on 2026-12-25 unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - M1
     - The post-amplifier's output common mode follows the signal: +259 mV against vocm at fast, 70 C and 500 uV, and the read gain falls from 9.23 at 100 uV to 7.58 at 600 uV at slow, 0 C, because the ota cell's CMFB sense pairs leave their linear range near 70 mV.
     - serious
     - A switched-capacitor CMFB in the ota cell (every OTA of the filter and the post-amplifier), with a full-size replica of one output half for its reference level (Filter design notes, section 6). Own rows linearity (0.1 dB), inl (3 uV) and output_common_mode (30 mV) on the model bench's post-amplifier block run at five levels from 10 to 600 uV.
     - closed at fast: model bench at fast_1p32V_70C (started 07:19 UTC) linearity_db 0.020, inl_uv 0.98, and output_cm_mv 2.8 mV on the ten-period block run (the same deck run alone with ngspice, 07:27 UTC); the block runs of the filter notes give a common mode within 4 mV of vocm at every level and corner. The CI run started at 08:25 UTC gave inl_uv 3.35 and 3.61 uV at the two slow corners, where the outputs swung 0.36 V from vocm at 1.08 V; the post-amplifier's input capacitor is now 8 Cu, which puts the chain at the plan's 60 dB and brings inl_uv to 1.60 uV at slow 0 C and 0.45 uV at slow 70 C on that run's post decks (Model design notes, section 6) and 0.107 uV at typical (model bench at typ_1p20V_27C, started 12:22 UTC). Closed in the CI run started at 14:50 UTC (commit 9530457): linearity_db 0.0012 to 0.022, inl_uv 0.11 to 1.60 and output_cm_mv 2.1 to 4.1 at the four corners
   * - M2
     - The offset row reads the core's output, not the macro's pins, and the chain's own two-point offset estimate is mostly the compression of M1.
     - serious
     - The offset bench runs the core deck and a deck of the part after the demodulator for each fixed-seed sample and adds them at the input by the measured gains (Offset design notes, sections 1 and 6); the row offset_after_demodulator became part of the offset row; chain.offset_uv was removed.
     - closed where run: offset.residual_uv 1.07 and 1.76 uV at slow_1p08V_0C, samples 1 and 2 (started 07:51 UTC), 5.48 and 6.10 uV at fast_1p32V_70C and 0.49 and 1.35 uV at slow_1p08V_70C, samples 1 and 2, on the earlier CMFB (Offset design notes, section 6); closed in the CI run started at 14:50 UTC (commit 9530457): 0.20 to 7.00 uV over the eight samples at every corner
   * - M3
     - noise_integrated leaves out the thermopile's folded noise; with it the macro is 1.95 uVrms at fast, 70 C against 2 uVrms, and the preamplifier density at slow, 70 C has 1.7% margin.
     - minor
     - model.noise_source_uvrms with its own row noise_with_source (2 uVrms); RB shortened to 184 um, which raises the reference current and gm, for a density of 66.3 nV/rtHz at worst against an own row of 66.5 (Core and bias design notes, section 7). The new CMFB lowered the OTA share of the noise.
     - closed at fast: model bench at fast_1p32V_70C (started 07:19 UTC) noise_uvrms 1.457, noise_source_uvrms 1.760 uVrms (1.946 before); preamp_nv 54.8, 66.1, 66.3 and 50.4 nV/rtHz at the four corners (noise bench, started 07:50 UTC). The gain rose with gm, to 62.0 dB at fast and 62.2 dB at typical in the chain bench, and came back to 59.7 to 60.3 dB with the post-amplifier of 8 Cu (M1). Closed in the CI run started at 14:50 UTC (commit 9530457): noise_source_uvrms 1.51 to 1.76 uVrms and preamp_nv 50.4 to 66.3 nV/rtHz at the four corners
   * - M4
     - The post-amplifier's output droops by 3.6% in phi2, so an ADC that samples 1 us off sees about 0.1% error.
     - minor
     - Follows from M1.
     - closed with M1: at the 600 uV level the read gain of the post-amplifier block is within 0.4% of its 10 uV value at every corner (Filter design notes, section 6.3)
   * - M5
     - The powerdown bench compares the outputs with v(vocm), the node the hold switches tie them to, and judges every bias off only through the total current.
     - minor
     - The outputs are compared with a bench vdda/2 apart from vocm, and the channel current of each bias branch and OTA bias input is printed (Chain design notes, section 7).
     - closed: powerdown at fast_1p32V_70C (started 07:50 UTC) iq_na 169.0, out_cm_err_mv 0.0023 against the bench vdda/2, every listed bias branch at most 7.2 nA
   * - M6
     - A whole-chain run with en pulled low for 20 us during the wake-up stops with 'timestep too small' 23 us after en returns.
     - serious
     - The chain_small bench pulls en low for 20 us at 2.6 ms, just after the integrators are released, and reads the wake-up from the return of en; own row en_pulse at typical and slow 0 C, two mismatch samples each (Chain integration notes, section 9).
     - closed: in the CI run of 2026-12-26, 01:23 UTC (commit b71fc01) chain_small ran through at typ_1p20V_27C and slow_1p08V_0C, samples 1 and 2, on the common settings, with ready rising once, 2.34 and 4.06 ms (typical) and 3.59 and 4.38 ms (slow 0 C) after the output settled; the two CI runs before it stopped on time steps, typical sample 2 among them, on coarser step windows (Chain integration notes, section 3)
   * - M7
     - Bias start-up times were read on the bias with diode loads, not the core.
     - minor
     - Datasheet, README and notes say so.
     - closed in the documents; no run
   * - M8
     - The offset bench's post decks take one fixed draw for each sample; other draws of the same post deck at typical give post_uv of -6.07 and -6.64 uV in two samples of eight, against a core part of -2.5 to -2.6 uV at fast 70 C on the extracted junctions.
     - serious
     - None yet: the offset after the demodulator needs more samples in the bench or less offset in the first integrator and the post-amplifier.
     - open (Offset bench notes, sections 11 and 12; signoff/pending, offset_post_spread); the post part also moves by 0.2 to 2.1 mV at the output with clkgen's edges at the nanosecond level, so clkgen's own mismatch enters it
