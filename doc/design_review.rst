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
     - closed: stability.preamp_cmfb_pm_deg 70.7 to 79.6 deg over the four corners with the kit's rhigh (CI run of 2026-12-24, 00:02 UTC); no chain waveform of the CM at a chopper edge has been inspected, since the chain run stops early
   * - R2
     - The demodulated preamplifier offset alternates at fs/2; the biquad passes enough of it to keep a 10 uV output out of the 1% band, and means over odd sample counts show false offset.
     - serious
     - Input branch with a zero at z = -1 that keeps sampling during reset; every mean over whole chopper periods.
     - chain bench means (measure/chain.py refuses odd counts); a 10 uV mismatch chain run
     - open: the zero at z = -1 and whole-period means are built; the 10 uV mismatch chain run has not been made
   * - R3
     - en reached the sequencer only through its synchroniser, so short low pulses were missed and a stopped clk never cleared it.
     - serious
     - Sequencer cleared asynchronously while en or bias_ok is low; released through the two-stage synchroniser.
     - powerdown bench, clk stopped case; sequencer testbench in Icarus
     - open: asynchronous clear built and checked in the sequencer testbench in Icarus; the powerdown bench has the clk-stopped case; the full sequencer bench is not built
   * - R4
     - No power-on reset: the counter could power up past the ready count.
     - serious
     - bias_ok from the bias block clears the sequencer together with en.
     - sequencer testbench with en high from time zero
     - open: bias_ok clears the sequencer; the testbench covers en high from time zero, the full sequencer bench is not built
   * - R5
     - A 1.08 V high on a gate in the 1.32 V domain leaves its PMOS conducting.
     - serious
     - Level shifters in clkgen for every signal between vddd and vdda.
     - crossing run at fast, 70 C with vdda 1.32 V and vddd 1.08 V, and the reverse
     - open: shifters built in clkgen; the crossing runs with unequal supplies have not been made
   * - R6
     - Eight long runs, each 10 to 25 minutes, overrun the default time cap.
     - serious
     - Chain ends near 56 ms, the filter's tones run together, each long bench carries its own minutes.
     - measured CPU time of each bench and of .ci/run, in the README
     - open: CPU time of each bench and of .ci/run measured and written in the README; the chain's full length has not run yet
   * - R7
     - The preamplifier pole moves from 13.7 kHz to 49 kHz over corners if set at 30 kHz, which raises fold-over noise.
     - minor
     - Pole near 20 kHz at typical; noise and settling budgeted at both ends.
     - model.noise_uvrms at every corner; chain gain at slow, 0 C
     - open: the pole is near 19 kHz at typical; the model is not built
   * - R8
     - Integrators of 20 units and a damping capacitor of 1 or 2 units miss Q and f0.
     - minor
     - Integrators of 29 units, 1/1/2/2-unit branches.
     - filter.err_db
     - closed: filter.err_db 0.34 to 0.40 dB over the four corners (CI run of 2026-12-24, 00:02 UTC); an ideal model of the same network gives 0.35 dB at 125 Hz, so the 0.11 dB of the plan does not hold for this network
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
     - open: PMOS pair and multiplier with wells on their sources, n = 1.24 from the typical operating point; chain.gain_db is not measured yet, because the chain run stops early
   * - R11
     - The output was read at the rising clk edge, where chop toggles and phi2 ends.
     - minor
     - Output read 1 us before the rising clk edge and held for one non-overlap after it.
     - chain bench read instants
     - open: the chain reads 1 us before each rising clk edge (benches/chain.sp, measure/chain.py), but the chain run stops before any read is used
   * - R12
     - The kT/C budget counted only the input capacitor.
     - minor
     - Every switched capacitor at a virtual ground is counted.
     - model.noise_uvrms with its parts
     - open: the model is not built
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
     - None yet. The offset bench reads the biquad input as the plan says; a shorter whole-chain offset bench with mismatch on the filter and post-amplifier is needed.
     - still open, listed in signoff/pending
   * - S2
     - If the biquad's OTAs sample their offset while the post-amplifier samples the biquad, the post-amplifier takes the value plus the OTA offset.
     - The second integrator works in phi1 and samples its OTA offset in phi2, so the biquad output that the post-amplifier samples in phi1 is the offset-free value (doc/notes_filter.md).
     - fixed in the biquad; the filter bench reads the biquad at the end of phi1; no mismatch run of the filter has been made
   * - S3
     - At a 10 uV input an OTA offset left by the reset can keep the output outside the 1% band when ready rises at 176 cycles.
     - The ready count is one parameter of the sequencer (READY_CYCLE). It stays at 176 until a 10 uV chain run with OTA mismatch shows the margin or asks for about 224.
     - still open, listed in signoff/pending
   * - S4
     - With only one supply up, a cross-coupled level shifter with both inputs low can settle either way, so ready or the bias can come up wrongly.
     - Each level shifter in clkgen has a pull-down driven by a detector of its missing source supply, so its output is inactive (en_a low, phases stopped, rst and hold high, bias_ok_d low).
     - fixed in clkgen and simulated in a scratch deck with each supply at zero (doc/notes_clock.md); the ramp-order bench and the powerdown run at vdda 1.32 V, vddd 1.08 V are not built, listed in signoff/pending
   * - S5
     - The ADC load on outp and outn was not defined; at 50 pF the post-amplifier would not settle in a phase.
     - The largest ADC load is 2 pF per side, sampling capacitor included (pin table of the datasheet). It is on the outputs in the chain, power and powerdown benches and in the post-amplifier's stability circuits.
     - fixed
