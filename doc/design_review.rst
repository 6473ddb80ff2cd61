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
     - STATUS_R1
   * - R2
     - The demodulated preamplifier offset alternates at fs/2; the biquad passes enough of it to keep a 10 uV output out of the 1% band, and means over odd sample counts show false offset.
     - serious
     - Input branch with a zero at z = -1 that keeps sampling during reset; every mean over whole chopper periods.
     - chain bench means (measure/chain.py refuses odd counts); a 10 uV mismatch chain run
     - STATUS_R2
   * - R3
     - en reached the sequencer only through its synchroniser, so short low pulses were missed and a stopped clk never cleared it.
     - serious
     - Sequencer cleared asynchronously while en or bias_ok is low; released through the two-stage synchroniser.
     - powerdown bench, clk stopped case; sequencer testbench in Icarus
     - STATUS_R3
   * - R4
     - No power-on reset: the counter could power up past the ready count.
     - serious
     - bias_ok from the bias block clears the sequencer together with en.
     - sequencer testbench with en high from time zero
     - STATUS_R4
   * - R5
     - A 1.08 V high on a gate in the 1.32 V domain leaves its PMOS conducting.
     - serious
     - Level shifters in clkgen for every signal between vddd and vdda.
     - crossing run at fast, 70 C with vdda 1.32 V and vddd 1.08 V, and the reverse
     - STATUS_R5
   * - R6
     - Eight long runs, each 10 to 25 minutes, overrun the default time cap.
     - serious
     - Chain ends near 56 ms, the filter's tones run together, each long bench carries its own minutes.
     - measured CPU time of each bench and of .ci/run, in the README
     - STATUS_R6
   * - R7
     - The preamplifier pole moves from 13.7 kHz to 49 kHz over corners if set at 30 kHz, which raises fold-over noise.
     - minor
     - Pole near 20 kHz at typical; noise and settling budgeted at both ends.
     - model.noise_uvrms at every corner; chain gain at slow, 0 C
     - STATUS_R7
   * - R8
     - Integrators of 20 units and a damping capacitor of 1 or 2 units miss Q and f0.
     - minor
     - Integrators of 29 units, 1/1/2/2-unit branches.
     - filter.err_db
     - STATUS_R8
   * - R9
     - A vocm divider on vdda draws tens of microamperes from the measured supply.
     - minor
     - vocm from its own source behind 10 kOhm and 10 pF.
     - benches/thermopile.inc, used by the chain, power and powerdown decks
     - STATUS_R9
   * - R10
     - An NMOS beta multiplier on the substrate gives a gain that falls by 1/n.
     - minor
     - PMOS beta multiplier with wells on their sources and a PMOS input pair with its well on the common source.
     - chain.gain_db; n from the typical operating point in doc/notes_core.md
     - STATUS_R10
   * - R11
     - The output was read at the rising clk edge, where chop toggles and phi2 ends.
     - minor
     - Output read 1 us before the rising clk edge and held for one non-overlap after it.
     - chain bench read instants
     - STATUS_R11
   * - R12
     - The kT/C budget counted only the input capacitor.
     - minor
     - Every switched capacitor at a virtual ground is counted.
     - model.noise_uvrms with its parts
     - STATUS_R12
   * - R13
     - Stability was shown only in the amplifying phase; in the offset-sampling phase the OTAs run near unity feedback.
     - minor
     - Each OTA compensated for both phases; the figure is the worse of the two.
     - stability.filter_pm_deg, stability.postamp_pm_deg and their CMFB figures
     - STATUS_R13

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
     - STATUS_S1_FIX
     - STATUS_S1
   * - S2
     - If the biquad's OTAs sample their offset while the post-amplifier samples the biquad, the post-amplifier takes the value plus the OTA offset.
     - STATUS_S2_FIX
     - STATUS_S2
   * - S3
     - At a 10 uV input an OTA offset left by the reset can keep the output outside the 1% band when ready rises at 176 cycles.
     - STATUS_S3_FIX
     - STATUS_S3
   * - S4
     - With only one supply up, a cross-coupled level shifter with both inputs low can settle either way, so ready or the bias can come up wrongly.
     - STATUS_S4_FIX
     - STATUS_S4
   * - S5
     - The ADC load on outp and outn was not defined; at 50 pF the post-amplifier would not settle in a phase.
     - The largest ADC load is 2 pF per side, sampling capacitor included (pin table of the datasheet). It is on the outputs in the chain, power and powerdown benches and in the post-amplifier's stability circuits.
     - STATUS_S5
