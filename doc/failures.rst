.. ----------------------------------------------------------------------------
.. failures.rst   design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

========================
etagear design failures
========================

Each entry names what failed, its cause and the fix. Sections 1 to 6 were
met on the first circuit. Its leaf cells were then redrawn (section 7), so a
fix that names a device size describes that first circuit.

1. Logic co-simulation
======================

1.1 Icarus co-simulation stalls
-------------------------------

ngspice 45 stalled at the first clock edge whenever five or more outputs of a
d_cosim instance running Icarus (``simulation="ivlng"``) changed after one
input event. The cause lies in the ivlng shim and was not traced further.
Staggering the outputs by 1 or 10 ps inside the module, a 10 ps to 5 ns model
delay and loading every output all stalled the same way; four toggling
outputs ran. The logic runs through d_cosim with Verilator instead
(``ngspice vlnggen``), on one input and one output vector, which ran the same
36-output module at once.

1.2 vlnggen names the library after the file extension
------------------------------------------------------

``ngspice vlnggen`` strips ``.v`` to name its library, so a ``.sv`` source
gave a library called ``.so``. The Makefile copies the sources to ``.v`` files
in the build folder and passes ``-sv`` to Verilator.

1.3 Garbled logic outputs
-------------------------

The first converter runs picked 2/5 and then 1/3 at 2.4 V, and the logic
never left reset. The Verilator shim of d_cosim garbles an output vector
wider than 32 bits, and the logic had 36 outputs. A test module echoing its
inputs showed it. The co-simulated view now carries 32 bits: p1[12], p2[2]
and p2[1] are low in every pattern and are tied low with a kit tie cell,
and p1[2], which equals p1[1] in every pattern, shares its bridge.

1.4 Scrambled logic inputs
--------------------------

The first converter run picked 2/5 and then 1/3 at 2.4 V. The Verilator
build of d_cosim maps the first node of the input vector to bit 0, while the
output vector starts at its most significant bit, so the logic was clocked by
nomiss and reset by the Vin comparator. The input nodes are now listed from
bit 0 up, which a test module echoing its inputs confirmed.

1.5 Logic never reset
---------------------

With en low from time zero, the co-simulated logic never reset: its
asynchronous reset waits for a falling edge, which never comes at time
zero, and en rose before the first clk16 edge. The logic ran from all-zero
state, tracked from 2/3 upward and left the divider unselected, which put
1.6 V on the sense node. Verilator now builds with --x-initial-edge, so the
reset acts at time zero.

1.6 Wrong switch patterns
-------------------------

The same runs showed S9 missing from the 1/2 and 1/3 patterns. The
patterns had been typed as binary literals with a misplaced nibble. They
are now written as unions of named switch bits.

2. Comparator (etagear_cmp)
===========================

2.1 Uneven trim step at mid-scale
---------------------------------

The step from code 7 to code 8 was 3.75 mV against 6 mV elsewhere. The
channel charge of the trim varactors flowed back through the 1 kohm trim-pin
sources by an amount that followed the bit weight. Each varactor bank is now
driven by in-cell inverters sized per unit.

2.2 Trim step that grew along the code
--------------------------------------

The step grew from 4.5 to 6.5 mV across the code, because varactors on one
side only changed that node's total load. Each bit now moves its units from
one integration node to the other, so the total load stays constant.

2.3 Offset above its budget
---------------------------

Forty mismatch samples gave an offset sigma of 13.4 mV. The latch NMOS and
the precharge PMOS, whose release timing matters with 100 ps clock edges,
contributed as much as the input pair. The latch NMOS were made 0.8 by
0.5 um and the precharge PMOS length 0.52 um, which gave 10.7 mV.

2.4 Supply current over its budget
----------------------------------

The larger latch raised the current at 100 MHz to 8.4 uA. The input pair
was made 1.5 by 0.6 um and the unit varactor length cut to 0.13 um, which
gave 7.8 uA at tt.

2.5 Delay measured between unrelated edges
------------------------------------------

The first delay measurement read 20 ns, because the trigger and target picked
edges of different cycles. Both now start after a stated time (``td``).

3. Power train (etagear_pt)
===========================

3.1 Late switch turn-on
-----------------------

The floating switches closed 2.5 ns after their control edge. A 54 fF kick
capacitor could not flip the level shifter's latch quickly against its own
devices. The kick capacitors were raised to 150 fF.

3.2 Level shifter upset by its own domain
-----------------------------------------

A step of a flying-capacitor node pulled the high node of a closed switch's
latch to 0.7 V above its reference. Both latch nodes are coupled to the
ground-referenced control, and a single-ended inverter read only one of them.
A differential second stage that compares the two latch nodes was added.

3.3 Slow turn-off and solver stalls
-----------------------------------

A switch took 2 ns to open, overlapped S3, and gave "timestep too small" at g3
in 2/5 and a stall in 1/3. A 2 um PMOS was charging the driver input. The
driver is now fed through a buffer with a final stage of 80/30 um, and the
solver errors have not recurred.

3.4 Bootstrap rail droop
------------------------

The boost rails drooped 11 % at turn-on of the largest switch, with 12 pF
gate-boost capacitors. They were raised to 16 pF, which gives 8 %.

4. Driver and doubler (etagear_drv, etagear_dbl)
================================================

4.1 Level shifter stall at ss_cold
----------------------------------

The vdbl level shifter stalled for about 1 ns at ss_cold, because its input
NMOS, with only 1.08 V of gate drive, barely overcame the opposite PMOS. That
PMOS was reduced to 0.3/1 um.

4.2 Phase latch stuck at ss_cold
--------------------------------

The phase stayed at 1 at ss_cold, because the keeper held phase2 at 0.32 V
against the pass gate. The keeper was weakened (0.15/2 um) and the NOR and
pass gate strengthened.

4.3 Uneven channel delays
-------------------------

The channels that drive the level shifters of the power train were 0.7 ns
faster than the four channels that drive ground-referenced switches
directly, because their output chains differ. The light channels were slowed
on purpose (a weak output PMOS and a long first stage).

4.4 Driver channels too slow for the level shifters
---------------------------------------------------

In 2/3 the floating switches S2, S5, S7, S8, S9 and S10 never closed, so the
converter delivered almost nothing. The driver's light channels had been
slowed to match the heavy ones and rose over 3 ns to about 1.2 V, which
did not kick the capacitively coupled level shifters over. Once every
switch went through a level shifter, all twelve channels were made alike,
sized for 0.7 pF with 0.3 ns edges.

4.5 Slow doubler rise
---------------------

vdbl took 1.4 us to rise after Vout came up. The output PMOS clamped the top
plates to the still-low vdbl and left the input NMOS only 0.2 to 0.4 V of gate
drive. The plates of the vdbl stage are now driven from vdd, and a separate
boost pair drives the input NMOS gates.

4.6 Weak doubler plates at ss_cold
----------------------------------

The doubler plates swung only 0.1 to 0.9 V at ss_cold, because the plate
drivers were too weak for 30 pF at 100 MHz. The drivers were made 32/80 um and
the switches three times wider.

5. Decoupling (etagear_dec)
===========================

5.1 Thin-oxide leakage
----------------------

3 nF of thin-oxide MOS capacitance leaked 33 uA at 1.0 V and 27 C (211 uA at
ff_hot), most of the 40 uA quiescent limit. The decoupling is now thick
oxide (4.1 fF/um2 against 12.5), which takes 0.73 mm2 instead of 0.24 mm2
under the capacitor arrays.

6. Whole converter
==================

6.1 Doubler drain at zero load
------------------------------

The quiescent bench found no pulse-free microsecond at zero load: Vout fell
about 40 mV per microsecond, which is some 200 uA drawn from the output, and
vdd supplied about 2.5 mA on average. The doubler drives its 340 pF of plates
from vdd and Vout at the full 100 MHz whether or not the power train needs
charge, and that also holds the efficiency at 2 mA to 50.6 % at tt. The fix,
not made yet, is to pump only on pulses or at a divided clock, with plates
sized for the gate charge actually drawn.

6.2 Solver stops at ratio changes and first pulses
--------------------------------------------------

At ff_hot the start-up and ratio-walk runs stopped with "timestep too small"
at a flying-capacitor node as the first pulses fired (0.42 and 0.62 us), and
the ratio walk at tt stopped the same way at 2.28 us, at the first pulse
after the change from 1/2 to 2/5. A rerun of the tt walk with reltol=1e-4
stopped at the same instant, so the solver tolerance is not the cause. The
first series-phase pulse of 2/5 puts C2 and C3, still at 1 Vout each from
1/2, in series between Vout and vss, which drives n3b far below vss. The fix,
not made yet, is to rebalance the flying capacitors at a ratio change before
the first full series-phase pulse.
