.. ----------------------------------------------------------------------------
.. design_review.rst   design-review findings and what covers them
.. ----------------------------------------------------------------------------

========================
etagear design review
========================

1. Findings
===========

The plan was reviewed before design by reviewers who had no part in it, by
hand calculation on concrete cases. The table below lists each fault they
could show, with its fix and the test or run that covers it. The last column
says whether that test exists in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 18 5

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - The Vin comparator's offset is multiplied by Vin/vref at the threshold, so 35 mV of offset moves the 3.21 V threshold by 112 mV and leaves 33 mV of headroom at ss_cold.
     - high
     - Both comparators are trimmed at 27 C, falling thresholds leave 90 mV, and every tested Vin lies 45 mV or more from a threshold.
     - trim procedure, vout mismatch rows, a run 20 mV above each falling threshold at ss_cold
     - no
   * - R2
     - With the power switches open at enable, the flying-capacitor terminals float and the bootstrap rails hold too little charge to close the floating switches, so Vout stays at 0 V.
     - high
     - Bottom plates are held at vss while en is low, and the bootstrap chain is refreshed from vdbl, which a PMOS holds at vdd.
     - startup row at every corner
     - yes
   * - R3
     - Vout-level gate drive varies switch resistance 2.3 times over the corners, so a loop sized for ss_cold gives 45 to 57 mV of ripple at ff_hot.
     - medium
     - Every switch gets about 2 Vout of drive, from vdbl or a bootstrap rail.
     - ripple row; the switch table in the etagear_pt schematic
     - yes
   * - R4
     - Unselected taps of a tapped divider reach 1.68 V at vin 3.6 V, over the thin-oxide rating.
     - medium
     - One sense node, with select switches to vss in the lower leg.
     - vdiv bench (vdiv_thin_oxide, vdiv_ratio_error)
     - yes
   * - R5
     - Full pulses on consecutive clocks leave no room for the non-overlap gap.
     - low
     - Conduction is budgeted as 8.5 ns (full) and 3.5 ns (half).
     - nonoverlap bench (nonoverlap_gap); vout_full row
     - yes
   * - R6
     - CI time was scaled from a 160-device probe and predicts 133 minutes on 8 cores.
     - high
     - Cost is measured on the whole converter, device count is bounded and windows are cut before rows.
     - CPU time per simulated microsecond and CI wall time in the README
     - yes
   * - R7
     - Capability ignored the flying capacitors' slow-switching resistance and the dead time.
     - medium
     - Capability uses the combined output resistance with the conduction time.
     - vout_full row; the run of R1
     - partly
   * - R8
     - At zero load a pulse is needed only every 50 us, so a 2 us window reads the pulse term wrong, and the logic's current was left out.
     - medium
     - Steady currents over a pulse-free window, the output leakage and one pulse's charge give the pulse term; the logic is its gate-level netlist.
     - quiescent row; unit test of the pulse-term arithmetic
     - yes
   * - R9
     - A 1 us efficiency window ending anywhere in the sawtooth moves the figure by about 2 points.
     - medium
     - The window starts and ends on a pulse of the same phase, and the stored-energy change is subtracted.
     - efficiency row; unit tests of the window and the correction
     - yes
   * - R10
     - The floating switches' p-well junction to the deep n-well swings with the source and costs 2 to 3 pJ a pulse.
     - low
     - Counted in the switching-loss budget.
     - efficiency row
     - yes
   * - R11
     - A falling Vin leaves the old ratio in use for up to 0.96 us, and Vout sags to about 0.92 V.
     - high
     - A step toward more headroom is taken on one falling sample, and the falling threshold is checked on every other sample.
     - function rows; lowest Vout after the fall in the vinstep bench
     - yes
   * - R12
     - Ratio logic clocked at 100 MHz draws 17 to 25 uA that co-simulation does not show.
     - high
     - The logic runs on clk/16, and the quiescent bench uses its gate-level netlist.
     - quiescent row
     - yes
   * - R13
     - New switch patterns reach the switches during a pulse and short shared nodes at every ratio change.
     - medium
     - The driver applies a new pattern only on a clock that fires no pulse.
     - nonoverlap bench (nonoverlap_pattern_change); function rows
     - yes
   * - R14
     - A deep n-well tied to vin swings the larger junction at every pulse.
     - low
     - The deep n-well is tied to the switch's own source.
     - efficiency row
     - yes

2. Second review
================

A second reading of the plan gave five more cases. Each is listed below with
its outcome in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 36 36 23

   * - #
     - Failing case
     - Outcome
     - Covered by
   * - S1
     - At 3.6 V and ss_cold, sixteen consecutive pulse requests during start-up would step the ratio up to 2/3 before the slower two-sample rule could step it back, and the sense node would reach 1.63 V.
     - Sixteen requests now only make the next comparison the falling one, and the ratio steps only if that comparison finds Vin below it.
     - ratio logic; a start-up run at 3.6 V and ss_cold is pending
   * - S2
     - A start-up whose final value is taken from its own short tail passes an overshoot or a stall.
     - The start-up run lasts 5.5 us, its final value is the average of the last 1.5 us and must lie within 0.97 to 1.03 V.
     - startup row
   * - S3
     - A pulse launched one clock after its sample fires in pairs and breaks the ripple limit just below 2.5 V at ff_hot.
     - The pulse starts as soon as the comparator decides in the same clock and ends at the next clock edge, where the next sample is taken after the packet has arrived.
     - ripple row; a run just below 2.5 V at ff_hot is pending
   * - S4
     - A thick-oxide doubler cannot lift vdbl during a cold, slow start-up.
     - The doubler is fed from vdd until Vout is up.
     - startup row at ss_cold
   * - S5
     - A trim held from vdd 1.20 V is never measured at another vdd, and the accuracy budget has no vdd term.
     - Open until the trim procedure exists.
     - pending

3. Changes since the review
===========================

The first cut changed the plan in three places. None of them has been
through a review yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - A third rail, vtri = vdbl + Vout, from a second doubler stage
     - The bootstrap rails of the nodes that meet Vout (n1b, n2b, n2t) are refreshed from it while their switch to Vout is closed, in every ratio, and the rails of n1t, n3t and n3b from those, so no refresh path depends on the ratio.
   * - Every switch, the four ground-referenced ones included, is driven through a capacitively coupled level shifter
     - The floating switches followed their control 1.5 to 2 ns late, and the ground-referenced switches at once, which shorted shared nodes at every phase change. Matched paths keep the skew within 0.23 ns.
   * - The converter bench runs by make target, outside CI
     - Its fifteen runs at 8 to 9.5 CPU-minutes per simulated microsecond do not fit CI's 120 minutes beside the other benches.
