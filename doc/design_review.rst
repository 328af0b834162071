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

The circuits changed the plan in the places listed below. The first four
came with the first circuit, the others with its redraw. Section 5 holds the
review of all of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - A third rail, vtri, from a second doubler stage (vdbl + vdd since the redraw)
     - The bootstrap rail of S5, whose source is always Vout, needs a rail above Vout that does not depend on the ratio, and it roots the refills of the rails of n1b and n2t.
   * - Level shifters between the driver and the floating switches
     - A floating switch's gate must follow its source, which moves with the flying capacitors, so its drive is latched in the switch's own domain.
   * - Thick-oxide output decoupling
     - 3 nF of thin-oxide MOS capacitance leaks about 33 uA at tt, most of the quiescent limit.
   * - The logic is co-simulated through Verilator (ngspice vlnggen)
     - The Icarus shim of d_cosim stalls when five or more outputs change at once.
   * - The clock divider by 16 is part of the ratio logic, as a ripple counter
     - It removes about 40 transistors from the driver and every converter bench.
   * - Pattern changes under hold
     - The logic raises hold, changes the pattern eight clocks later on a clock that fires no pulse, and releases hold with the change. The driver starts with a phase-2 pulse after every hold, which puts the flying capacitors in parallel before any series phase. A change of pulse width alone needs no hold.
   * - Switches closed in both phases are gated by the pulses
     - S4 and S8, S9 open between pulses, so their capacitively coupled level shifters get an edge on every pulse.
   * - Ground switches open after the floating ones
     - A ground switch that opens first leaves its bottom plate at minus the remaining excess.
   * - The doubler is pumped by the pulses, not the clock
     - Gate charge is drawn only when pulses fire, so the rails cost nothing at zero load.
   * - The logic reads the Vout comparator's latched decision for the starvation rule
     - The miss latch of the driver is replaced by a flag in the logic that must see one clock without a request in every 16.
   * - Reset closes S3 and S6 only
     - Closing S10 and S11 as well would short C3 through S6.
   * - Input bypass capacitance inside etagear_pt
     - Without it every pulse rang vin by up to 280 mV through the source's 1 nH.
   * - The ground switches S3, S6 and S11 are thin-oxide NMOS with gates at vdd levels, and S11 has its own gate output (g11)
     - Their drains are bottom plates, which stay between vss and Vout, and their gate charge from vdbl was the largest overhead at 2 mA (failure note 7.14).
   * - More refill cells in the bootstrap chain (RF4B, RF8B, RF9B), with RF8 and RF9 fed from b2t and b2b
     - In 1/3 and 2/5 the rail of S1 had no working refill, and the rails of S8 and S9 decayed once their switches were gated by the pulses (failure notes 7.16 and 7.17).
   * - The PMOS that holds vdbl at vdd is switched off by vdbl itself, not by vtri
     - vtri rises with the first pump while vout is still at 0 V, which switched the hold off and let the doubler pull vout below vss.
   * - vref reaches the Vin comparator through a leg of the divider, and the comparator decides at count 14
     - The leg matches the sense node's impedance, so the comparator's kickback moves both inputs alike, and the sense node gets 140 ns to settle after a change of selection.
   * - A follower from vdd charges Vout to about 0.64 V while en is high (M18 in etagear_dbl)
     - From empty capacitors vdbl is only vdd, and its kick cannot flip the floating level shifters across their rails (failure note 7.27). With Vout precharged, vdbl starts at Vout + vdd.
   * - Each level shifter's NMOS sit in the isolation box of the switch it drives
     - A separate box on the same source added a diode set in which the solver stopped (failure note 7.10).
   * - A 1 Mohm bleed on Vout in etagear_dec
     - Switch leakage lifted Vout at zero load, where no pulse can pull it down (failure note 7.32).
   * - A second falling step in a row, or a starved one, goes straight to 2/3
     - One ratio a sample left Vout sagging to 0.57 V after the walk's fall from 3.4 to 2.0 V (failure note 7.38).

4. Review of the first circuit
==============================

The landed first circuit was read and run against the plan. The table below
lists each failing case with its fix in this release and the run or test
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every leaf schematic was a grid of devices with net labels and no wires, written by a Python generator; no reader could find the input pair, the latch or the trim bank.
     - high
     - Every leaf cell is redrawn by hand in xschem with wires, signal flow left to right and supplies at top and bottom; repeated structures are sub-cells placed as instances; the generators are removed.
     - the schematics themselves, rendered and read; no generator in the repository
   * - F2
     - The doubler pumped 340 pF at 100 MHz whatever the load (2.5 mA from vdd at zero load), and efficiency at 2 mA and 2.4 V was 50.6 %.
     - high
     - The doubler is pumped once per pulse and sized for the gate charge drawn; switches, level shifters and drivers are sized for a 0.4 mW overhead budget at tt, 2.4 V and 2 mA.
     - efficiency and quiescent rows; the loss breakdown in the README
   * - F3
     - The first series-phase pulse after a ratio change put C2 and C3, still at their old voltages, in series across Vout and drove n3b far below vss; the walk stopped in the solver.
     - high
     - Patterns change under hold, the first pulse after a change is a phase-2 half pulse, and the vss switches are sized against the series switches of their loops.
     - vinstep_flying_nodes row at every corner; pt bench (vfly_step_min_v)
   * - F4
     - Start-up from empty capacitors left Vout below 0 V, and the ideal 0.2 mA sink pulled it there.
     - high
     - Reset grounds the bottom plates and the bootstrap rails charge before the first full pulse; the benches' load is a sink that fades out below 50 mV.
     - startup row at every corner
   * - F5
     - The converter benches held 835 MOS and cost 8 to 19 CPU-minutes per simulated microsecond, so nine binding rows ran outside CI.
     - high
     - At most 400 MOS in each converter bench, and the converter bench is back in CI.
     - MOS counts and CPU time in the README; the converter rows in CI
   * - F6
     - The input had no bypass, and every pulse rang vin through 0.2 ohm and 1 nH by up to 280 mV.
     - medium
     - Bypass capacitance from vin to vss inside etagear_pt.
     - vinstep_input_spike row at every corner
   * - F7
     - The architecture changed without review.
     - medium
     - The changes are listed in section 3 and reviewed in section 5.
     - this document
   * - F8
     - The failure notes repeated two sections and numbered two entries out of place.
     - low
     - Renumbered, each failure once.
     - etagear design failures
   * - F9
     - At 0.2 mA one pulse comes about every 0.55 us, and a 0.6 us window gave no figure in two of three mismatch samples.
     - medium
     - The light-load window spans 1.5 us, about three pulse periods, and a window with fewer than two pulses still fails.
     - converter bench; unit test of the pulse-period average

5. Review of the changed architecture
=====================================

The changes of section 3 were read against the specification and the plan
by a reviewer with no part in them, who worked concrete cases by hand and in
short runs of its own. The table below lists each fault it could show, with
the fix in this release or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - From empty capacitors at tt and ss_cold the power switches never close: vdbl sags to 0.86 V while the rail refills draw on it, vtri sits below vdd, S4 gets its only edge while its rail is 0.45 V and stays open, and S1, refilled through S4, reaches 0.05 V of drive. Vout stays at 0 V.
     - high
     - S4 and S8, S9 are gated by the pulses and get an edge every pulse; the vtri stage runs from vdd; the doubler is larger. The vdbl hold still depends on vtri being low at power-up, and start-up is not met (README section 3.4).
     - startup row at every corner
   * - V2
     - Each hold blanked eight clocks, also for a change of pulse width, and the half thresholds have no hysteresis, so near 2.50 and 3.125 V the width flips and each flip costs 32 mV of droop at 2 mA.
     - high
     - A change of pulse width no longer raises hold. A ratio change still blanks eight clocks; hysteresis on the half thresholds needs two more divider taps and is not built.
     - ripple row; a run near 2.50 V is not built (signoff/pending)
   * - V3
     - After a fall from 3.4 to 2.0 V the ratio steps down one ratio every 160 ns, so 1/3 and 2/5 hold for about 320 ns after Vin has passed their thresholds, and a behavioural estimate puts Vout at about 0.75 V.
     - medium
     - None in this release: a step cannot come faster than the state machine's clk/16, and the starvation flag already makes the next comparison the falling one.
     - function rows; vinstep prints the lowest Vout after the fall
   * - V4
     - While 1/2 waits to confirm a rising Vin, the falling tap puts 1.376 V on the thin-oxide input pair of the Vin comparator at 3.0 V, and 1.56 to 1.65 V after a step to 3.4 or 3.6 V.
     - medium
     - None in this release; the probe order or a thick-oxide input pair on the Vin comparator would fix it.
     - vdiv_thin_oxide covers the settings held at 3.6 V only (signoff/pending)
   * - V5
     - The converter benches hold more than 400 MOS instances (415 counted), and the quiescent bench with the gate-level logic about 1760.
     - medium
     - Channel bits that are equal in every pattern share one logic output, and the ground channels of the driver lost their unused complement stage: 409. The quiescent figure now adds the gate-level logic's current from a separate run, so no converter deck carries it.
     - make count; README section 3.3
   * - V6
     - At ff_hot, with C1 empty and n1b held at vss in reset, S1 sees 3.6 V from drain to source and drain to gate until C1 charges, over the 3.3 V of section 5.5 of the plan.
     - medium
     - None in this release.
     - not covered (signoff/pending)

6. Review of the redrawn converter
==================================

The redrawn converter was read and run against the plan: the landed
netlists, the logic and the benches, the start-up bench at ss_cold, the
converter bench at ff_hot and 2.0 V with more nodes saved, the power-train
bench at ff_hot with an operating point, and the walk at tt. The table below
lists each failing case with its fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F10
     - The kit's isolation-box model is made for reverse bias only and stops the solver once a deep-n-well junction is forward-biased by about 0.16 V at 100 C. The walk's stops at n1b (-0.255 V at tt) are such junctions, which on silicon inject into the substrate.
     - high
     - The flying-node rows are tightened to -0.1 V and the converter bench reports its own lowest flying node. Not met in this release: the overlap at the switches (F13) leaves bottom plates down to -0.24 V.
     - vinstep_flying_nodes, converter_flying_nodes and converter_flying_nodes_mismatch rows at every corner
   * - F11
     - The power-train bench at ff_hot has no operating point (singular matrices at floating bootstrap nodes), and the converter at ff_hot and 2.0 V stops in an idle gap with every saved node flat.
     - high
     - A candidate power train with a DC path on every floating node converged at every corner but was not merged (failure notes 8.8, 8.9). The idle stop is traced in failure note 8.2, and one box per refill rail moved it rather than ended it.
     - pt bench at every corner; converter rows at ff_hot
   * - F12
     - A falling decision went straight to 2/3 from any input voltage, which puts 1.39 V on the thin-oxide drains at 2.4 V and drives n1b below vss when entered from 2/5.
     - high
     - One ratio step per decision, faster while starved, and a step toward more headroom only on a falling comparison.
     - logic_fall row (Icarus testbench, every count offset of a fall from 3.0 to 2.4 V); vinstep rows
   * - F13
     - The non-overlap gap was measured at the driver's pins. A floating switch opens 0.8 to 1.3 ns after its pin, so the 0.36 ns pin gap is an overlap at the switches, and bottom plates dip to -0.18 V in steady dwells.
     - high
     - The gap is measured at the power switches, gate against channel through shifter and gate load, and misses at every corner (failure note 8.10). Starting each phase from the switch that opens last is not built; the attempts on a candidate driver are in failure note 8.7.
     - nonoverlap_gap row at every corner
   * - F14
     - Start-up at ss_cold deadlocks at the precharge follower's 0.52 V, because the doubler's switches get only vdd of swing and vdbl sits below vdd.
     - high
     - Not fixed. A candidate thin-oxide doubler lifted vdbl to 1.504 V at ss_cold with Vout held at 0.52 V, but the converter still stalled, because with a pulse on every clock the fire latch never lets the pump toggle (failure note 8.7).
     - startup row at every corner
   * - F15
     - At 2.8 V the converter ran in 2/5, which delivers about 38 pC a pulse, so the fixed cost of each pulse outweighed the saved headroom (53.9 %).
     - medium
     - The boundary stays at 2.725 and 2.755 V. Moved to 2.870 and 2.900 V, it put n3b at 1.341 V in steady operation at 2.8 V and 2 mA (a copy of the walk deck at tt), because in 1/2 the bottom plates of C2 and C3 reach about Vin/2, over the 1.32 V of the thin-oxide ground switches. The cost of each pulse is cut instead (F16, F17).
     - efficiency row at 2.8 V
   * - F16
     - 2/3 pulses delivered half their ideal charge because C3 recharged through about 30 ohm.
     - medium
     - Not merged: a candidate power train with 400 um S8 and S9 gave 55.2 % at 2.0 V against 53.6 % (failure note 8.11).
     - efficiency row at 2.0 V; pt bench
   * - F17
     - Each pulse drew 4 to 5 pC from vtri, 14 to 17 pJ of the 28 pJ a pulse.
     - medium
     - Not merged: candidates cut the vtri charge from 5.7 to 1.75 pC a pulse, but the weaker drive raised the pulse rate and lost efficiency (failure notes 8.8, 8.11). The supply split is now a make target: 35.0 pJ a pulse at tt and 2.4 V.
     - losses record (make losses); efficiency row
   * - F18
     - The etagear_pt and etagear_dbl schematics were not drawings: label islands, an unconnected gate column, filled symbols and a doubler stage drawn twice.
     - low
     - Redrawn in the candidate blocks, which were not merged, so the release keeps the old sheets. The switch states are in the README.
     - the schematics, rendered and read
   * - F19
     - Generated netlists were committed in simulations/.
     - low
     - The folder is removed and ignored; netlists go to build/netlist.
     - the repository
   * - F20
     - The converter bench's load times were kept twice, and the undershoot was computed inline while the tested function went unused.
     - low
     - Every window is found from the load program and the walk's source in the record, and the undershoot uses the tested function.
     - unit tests of the load sequence, the walk's steps and the undershoot
   * - F21
     - The README read as a run log.
     - low
     - The README is in datasheet order, and release history is in the failure notes (section 9).
     - the README
   * - F22
     - At ss_cold a sag of Vout was never recovered: vdbl follows Vout, and the starved logic probed only the falling tap.
     - high
     - A starved output now gets rising comparisons (failure note 8.4). The gate-drive floor is not built, and the walk at ss_cold still collapses to about 0.38 V.
     - function row at ss_cold

7. Review of the second repairs
===============================

The repairs of section 6 were read, as they stood before they were merged,
by a reviewer with no part in them: the ratio logic and benches on the main
line, and candidate versions of the driver, the doubler and the power train.
It worked cases by hand and in short runs of its own (the non-overlap bench
at ss_cold, an operating point of the power-train bench, Icarus runs of the
ratio logic) and read the candidates' own start-up record. The table below
lists each fault it could show, with its outcome in this release. Faults W1
to W6, W11 and W13 are faults of the candidate blocks, which were not merged
in this release (failure note 8.8).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Start-up at ss_cold and 1.8 V still stalls with the candidate doubler: pulses fire on every clock from 0.75 us, yet Vout stays at 0.525 V from 1.5 to 4.5 us with vdbl at 1.17 V, because the bootstrap rails never charge (b1t stays on n1t). The doubler_start row passes (1.504 V) only because its bench holds Vout from a source.
     - high
     - None in this release. Doubler start-up must be judged in the converter at ss_cold and 1.8 V.
     - startup row at ss_cold
   * - W2
     - The candidate doubler releases its vdbl hold (XM9) on en, so vdbl falls to 0.745 V during the 0.72 us start-up scan, below vdd, and the hold PMOS's source junction is forward-biased by 0.33 V.
     - high
     - None in this release; the hold must be released by vdbl itself rising above vdd.
     - startup row; doubler bench
   * - W3
     - The candidate doubler's second stage has its p-well on vdbl and its deep n-well on vtri; power-up leaves vtri at 0 V with vdbl at vdd, so the box is forward-biased by up to 1.05 V for 0.76 us.
     - high
     - None in this release; vtri must be precharged to vdbl while en is low.
     - startup row
   * - W4
     - The non-overlap gap measured at the switches fails at ss_cold with the candidate driver: -0.97 ns (S1 and S3, S2 and S3), and -0.81 ns with the candidate power train, because a 1 um pull-down of the ground channel cannot hold S3's gate when n1b steps 1.1 V.
     - high
     - None in this release; the ground channels' pull-down must hold the gate within 0.1 V through the drain step.
     - nonoverlap_gap row
   * - W5
     - Bottom plates sit below vss through every idle period: at the end of phase 2, S3 and S5 open together and the charge of the opening switches lands on a few pF of parasitics, taking n1b to -0.225 V until the next pulse (-0.254 V minimum in 1/2 at 2.4 V).
     - high
     - None in this release; the ground switches must open after the floating ones.
     - converter_flying_nodes row
   * - W6
     - Energy a pulse counted at the supplies, with the doubler's 50 % overhead, is about 28 pJ with the candidate power train's 19.4 pJ of drive, and 2/5 at 2.8 V then stays near 53 %.
     - medium
     - Counted at the supplies by the supply-split record (make losses).
     - efficiency row; losses record
   * - W7
     - Starvation does not speed up a falling step: a fall from 3.0 to 2.4 V lands 109 to 419 ns after the step, starved or not, and the fall testbench only checks the ratio at the end of each case.
     - low
     - None in this release.
     - logic_fall row (ratio at the end of each case only)
   * - W8
     - Each ratio change blanks eight clocks of pulses under hold (80 ns), 32 mV of droop at 2 mA, three times in the fall from 3.4 to 2.0 V.
     - low
     - None in this release.
     - vinstep rows
   * - W9
     - The start-up scan takes 715 ns to its first pulse at 1.8 and 2.0 V, against 0.5 us in the plan.
     - low
     - None in this release.
     - startup row
   * - W10
     - The start states named doubler nodes that the candidate doubler no longer has.
     - low
     - The candidate was not merged; the start states name the merged doubler's nodes.
     - startup and converter benches
   * - W11
     - The candidate power train's capacitor-coupled level shifters have a second DC state with their switch closed (gs5 at 3.17 V with g5 low in an operating point at tt).
     - low
     - None in this release.
     - pt bench
   * - W12
     - A comment in the ratio logic still placed the 1/2 to 2/5 boundary above the headroom rule after the boundary was moved back.
     - low
     - Removed.
     - the source
   * - W13
     - In the candidate power train, b1t is fed only from b2t, which is fed from vtop, which is fed from b1b, so the first floating rail waits on the drive it has to build.
     - high
     - None in this release; the first floating rail must be fed from vdbl while its terminal sits at vss.
     - startup row

8. Faults found after the second repairs
========================================

The table below lists faults found in this release's own runs after the
review of section 7, with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - From enable, Vout stalled at 0.52 to 0.77 V at ss_cold and at ff with vdd at 1.20 V or below, because gate drive was built on the unrisen Vout.
     - high
     - The doubler pumps from vdd while boost is high (failure note 10.1).
     - startup rows, doubler_start
   * - X2
     - The pin table gave no sense for the trim codes, so a user could correct the wrong way and double the error.
     - low
     - Each trim row states its sense.
     - README section 2
   * - X3
     - With en low, vtri sat 0.46 to 0.59 V below vdbl, forward-biasing the vtri stage's box.
     - medium
     - MT holds vtri at vdd; M9 feeds vdbl from vtri (failure note 10.9).
     - idle and dcstart rows

