.. ----------------------------------------------------------------------------
.. failures.rst   design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

========================
etagear design failures
========================

Each entry names what failed, its cause and the fix. Sections 1 to 6 were
met on the first circuit. Its leaf cells were then redrawn (section 7), so a
fix that names a device size describes that first circuit. Section 8 holds
the repairs of the second review of the redrawn converter, section 9 the
release history that the README no longer carries, and section 10 the
start-up stall, the crossed corners, the rails while disabled and the
power-up with en high.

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
charge, and that also holds the efficiency at 2 mA to 50.6 % at tt. The
redrawn doubler is pumped once per pulse (section 7.7).

6.2 Solver stops at ratio changes and first pulses
--------------------------------------------------

At ff_hot the start-up and ratio-walk runs stopped with "timestep too small"
at a flying-capacitor node as the first pulses fired (0.42 and 0.62 us), and
the ratio walk at tt stopped the same way at 2.28 us, at the first pulse
after the change from 1/2 to 2/5. A rerun of the tt walk with reltol=1e-4
stopped at the same instant, so the solver tolerance is not the cause. The
first series-phase pulse of 2/5 puts C2 and C3, still at 1 Vout each from
1/2, in series between Vout and vss, which drives n3b far below vss. Patterns
now change under hold, the first pulse after a change is a phase-2 half
pulse, and the vss switches are sized against their loops.

7. Redrawn circuit
==================

7.1 Kit flip-flops at 100 MHz in the ratio logic
------------------------------------------------

With the divider by 16 moved into the logic as a synchronous counter, the
gate-level logic drew 24 uA at tt (logic_current deck), against 4 uA in the
plan, because every one of its 29 kit flip-flops was clocked at 100 MHz and a
kit flip-flop costs about 2.5 uA there. The counter became a ripple counter,
the state machine and the pattern registers moved to edges of count3, and
the pattern became a decode of three registered bits. That gave 15.9 uA,
still four times the plan. The rest is the first counter stage and the
starvation flag at 100 MHz.

7.2 Icarus rejects assignment patterns
--------------------------------------

Icarus 13 does not parse assignment patterns of packed structures, so the
switch patterns are written as concatenations of named two-bit fields.

7.3 Verilator stops on a counter written from several blocks
------------------------------------------------------------

A ripple counter written as one vector from four always blocks fails
Verilator's MULTIDRIVEN check. Each stage is its own signal.

7.4 First decision read before the comparator had decided
---------------------------------------------------------

In a logic testbench the scan ended at its first step with 1/3 at 2.4 V: the
first state change read the Vin comparator's latch before its first clock.
The comparator now decides when count3 rises and the state machine moves
when it falls, eight clocks later, from a count that resets to zero.

7.5 Ground switches opening first
---------------------------------

In the walk at tt the bottom plates sat at -0.22 V between pulses. The ground
switches follow their driver at once and the floating ones 0.4 to 0.6 ns
later through their level shifters, so a ground switch opened while its loop
was still carrying current, and the bottom plate was left at minus the
remaining excess. The ground channels of the driver now fall slowly, so
their switches open after the floating ones, and S3 and S6 were made 600 um.

7.6 Switches closed between pulses missed their only edge
---------------------------------------------------------

A switch that stays closed between pulses (S4 in 1/2 and 2/3, S8 and S9 in
1/3 and 1/2) got one edge, when the pattern landed. From empty capacitors its
bootstrap rail was then below what the capacitively coupled latch needs, so
it stayed open, and S1, whose rail is refilled through S4, never closed. The
channels of S4 and S8 now gate with the pulse windows only (kit AOI22), so
every pulse gives a fresh edge. This costs about 14 pJ a pulse in the driver
(nonoverlap bench at tt: 34 against 20 pJ).

7.7 Gate-drive rail sagging under load
--------------------------------------

vdbl fell from 2.1 to 1.9 V within ten pulses in the walk at tt. The doubler
had been sized for 5 pC a pulse, and the driver, the refills and the vtri
stage draw about 20 pC. Its flying capacitors were raised to 150 pF and its
reservoir to 105 pF. The vtri stage was also moved from Vout to vdd, so vtri
is up before Vout is.

7.8 Bootstrap rails decaying at 2 mA
------------------------------------

Runs from steady state at 3.4 V (1/3) and 2.0 V (2/3) at tt regulated for
about 1 us and then lost Vout, because the rail of S1 decayed from 2.2 to
0.7 V: it is refilled through two NMOS hops (vtri to b2t to b1t), each of which
loses part of a threshold once vdbl sags. In 2/3 half pulses alone could not
carry 2 mA. 2/3 now uses full pulses after its first ones, and the doubler
was enlarged (7.7). Whether the rails now hold is shown by the converter and
walk rows (section 3.4 of the README).

7.9 Start-up from empty capacitors
----------------------------------

From empty capacitors at tt the pulses fired on every clock but Vout went to
-0.1 V: phase-2 pulses charged the flying capacitors from Vout while S1 and
S2 did not close, and vdbl sat at 1.08 V, below vdd, because its hold PMOS
had its gate on vtri, which the bench started at vdd. The bench now starts
vtri at 0 V, as it is after power-up, and the fixes of 7.6 and 7.7 apply.

7.10 Solver stops at flying-capacitor nodes
-------------------------------------------

In CI's run of the first redraw five of the fifteen converter runs, the
start-up run at ff_hot and the power-train bench at ss_cold stopped with
"timestep too small", at a bottom-plate node (n1b, n2b, n3b), at vdbl, or in
the deep-n-well junction model of a level shifter's isolation box. Looser
tolerances in the converter decks did not prevent it. In CI's run of this
release three converter runs (ss_cold at 2.4 V, ff_hot at 2.0 and 2.8 V) and
the walks at tt and ff_hot stopped, all but one in the outer diode of the
isolation box of LS1, whose well rides on n1t, and the walk at tt at the
internal node of C1's MIM model. Walks at tt with reltol 5e-4, 1e-3 and 2e-3
stopped at the same instants, so the stop follows the circuit, not the
tolerance. LS1 sits beside S1 on the same node, so its own 8 by 12 um box
could merge into the switch's well, which removes that diode. Each
shifter's NMOS now sit in the p-well of the switch they drive, whose box
grew by the shifter's area (for example 30 by 43.2 um for S1, 40 before).
With one box per source, the converter at ff_hot and 2.0 and 2.8 V and the
walks at tt and ff_hot run to their end (signoff sim runs of the converter
and vinstep benches, schematic). The walk at tt had already stopped
stopping after the doubler fix of 7.29.

7.11 Doubler idle case past its time limit
------------------------------------------

The doubler bench's idle case (pump still, 2 us) ran for over 25 minutes at
ff_hot after its loaded case had finished in a few, and the run was ended at
its time limit. A scratch copy of the idle case alone ran 0.8 us of it in
under a second and then stalled between 0.8 and 1.2 us. With the vdbl hold
of section 7.29 the idle case finishes at every corner in CI's run of this
release. The cause of the stall was not traced.

7.12 Vin comparator kickback on the sense node
----------------------------------------------

In a scratch run at tt the sense node of the Vin divider dipped by 60 to
100 mV within 0.5 ns of the comparator's clock edge, and the Vin trip point
through the divider was 2.845 V where the same comparator on an ideal source
tripped at 2.717 V. The StrongARM's input pair couples its drain swing back
into a node of about 250 kohm, while vref reached the other input through
the bench's 1 kohm alone. A smaller input pair cut the kick by about three
times, not enough: in CI's run the converter stayed in 1/2 at 2.8 V. A hold
capacitor large enough to swallow the kick would have slowed the settling
of section 7.13.

The divider now brings vref to the comparator through a leg of its own
(200 kohm of rhigh, its wire load and 7 fF of MIM), so both inputs take
nearly the same kick and the difference between them hardly moves. The vdiv
bench ramps Vin through the 3.300 V threshold with the comparator clocked as
the logic clocks it and compares the trip point with that of the same
comparator on ideal sources: the shift is -1.0, -3.0 and 0.0 mV at tt,
ss_cold and ff_hot (row vdiv_kickback, at most 10 mV either way). With
10 fF in the leg it was +10 and +14 mV at tt and ss_cold, and without the
leg the comparator did not trip within 60 mV of the threshold.

7.13 Sense node settling
------------------------

After a change of selection the sense node settles to 0.05 % in 87 ns at tt
and 121 ns at ss_cold (vdiv bench, settle_ns), against the 80 ns the logic
left before the next decision. The slow changes are those to no selection,
where all seven switch junctions ride on the string. The logic now clocks
the Vin comparator at count 14 instead of count 8, which leaves 140 ns
after the state machine changes the selection at count 0 and still two
clocks for the decision to arrive. The row vdiv_settling holds the sense
node to those 140 ns.

7.14 Ground-switch gate charge over the overhead budget
-------------------------------------------------------

At tt, 2.4 V and 2 mA the converter lost about 1.1 mW beyond load power and
headroom, against the 0.4 mW budget, and the largest single item was the gate
charge of S3, S6 and S11. They were sg13_hv NMOS of 600, 600 and 900 um driven
from vdbl, whose charge costs twice vdd per coulomb through the doubler. Their
drains, the bottom plates, stay between vss and Vout, so they are now sg13_lv
NMOS of 300, 300 and 400 um with gates at vdd levels. S11 has its own gate
port (g11), and g10 drives only the level shifter of S10.

7.15 Drive energy of the power-train bench read low
---------------------------------------------------

The pt bench took the mean of each rail and driver current over the whole run,
masked to its 80 ns window, and multiplied it by the window length instead of
the run length. Its drive energy was therefore 0.4 times the true value: it
printed 10.3 pJ a pulse in 1/2 at tt where the rails and gates drew 25.7 pJ.
The integrals now use the run length.

7.16 Rail of S1 without refill in 1/3 and 2/5
---------------------------------------------

In a pt bench run of 60 full pulses at 2 mA in 1/3 and 3.4 V at tt, b1t fell
from 2.2 to 1.10 V above n1t, about 60 mV a period, which is the gate charge of
S1 with no refill at all. RF4 took a second kick from the gate of S5 through
0.6 pF. In 1/3 and 2/5 S5 closes in phase 1, while n1t lies above n2t, so that
kick joined b1t to b2t the wrong way, and its falling edge at the start of
phase 2 cancelled the kick from the gate of S4 just as b2t rose with n2t. The
kick from S5 now drives a refill cell of its own (RF4B) with a 10 um keeper,
which holds it off while b1t stands above b2t. After 400 ns of full pulses at
tt, b1t now stays 1.79 V or more above n1t in every ratio (1.19 V before, in
1/3 and 2/5).

7.17 Channels closed in both phases held static in the pt bench
---------------------------------------------------------------

The pt bench held a channel that is closed in both phases at a constant level,
while the driver gates it with the pulse windows (7.6). With the windows, the
level shifters of S4, S8 and S9 see only the short gap between pulses, their
edges are small, and the rails behind them are refilled poorly (b3t and b3b
settled 1.42 and 1.56 V above their nodes in 1/2 at tt, against 2.2 V). The
bench now follows the windows. RF8 and RF9 now take b2t and b2b as their
source rails, so a deficit adds to their gate drive, and two more refill cells
(RF8B, RF9B) are kicked by the gate of S3, which closes only in phases where S8
and S9 are closed too. After 400 ns of full pulses at tt, b3t and b3b stay
1.90 V above their nodes in 1/2. In 1/3, where S3 gives one kick a period,
they stay 1.64 and 1.68 V above them at tt and 1.53 and 1.52 V at ss_cold
after 600 ns, and they are still falling slowly at the end of the run.

7.18 Thin-oxide ground switches above 1.32 V in the pt bench
------------------------------------------------------------

The pt bench runs each ratio open loop at Vin times the ratio less 40 mV, so
in 2/3 at 2.0 V Vout sits at 1.30 V, and n3b reaches 1.41 V at tt, above the
1.32 V that thin oxide may see. In that case n3b is joined to Vout through S9
and S7 in phase 1 and overshoots Vout by 0.11 V. With the same overshoot at the
regulated 1.0 V it would stay near 1.1 V, which no run has checked yet. The
highest drain in the bench's other cases is 1.29 V (1/2 at 1.18 V).

7.19 Complement taken from the predriver
----------------------------------------

With S3, S6 and S11 moved to thin-oxide switches at vdd, a first cut of the
driver took each floating channel's complement output from its predriver,
which saves two transistors a channel. The predriver then carried the 0.5 pF
of the complement load. In the nonoverlap bench at tt the floating channels
turned off 0.6 ns later and turned on 1 to 2 ns later than before, the new
vdd ground channels closed before the floating switches of the other phase
had opened, and the gap measurement found no rising edge after a falling one.
The complement stage was kept, and the transistor budget was met by dropping
the buffers of the phase windows instead (7.21).

7.20 Gating cells losing to wider level shifters
------------------------------------------------

Widening the level shifters' pull-ups from 1 to 1.5 um, with their
pull-downs, to close the floating switches sooner left S4 and S8 stuck open
in a trial at tt. Their kit AOI22 gating cells could no longer sink the
level shifter's source current, so b never fell. Both rows of the bench stayed
met, because a channel that never closes makes no overlap, and only the
energy a pulse (13.7 against 24 pJ) showed it. The level shifters kept their
sizes, and the bench now counts the closures of every channel of each
pattern (stuck_channels).

7.21 Windows without buffers shortened the pulses
-------------------------------------------------

With f1 and f2 taken straight from the kit NOR3 cells, whose three series
PMOS now drive seven gating cells each, the windows opened about 0.2 ns later
and a full pulse conducted 7.77 ns against 8.23 ns before (2.30 against
2.80 ns for a half pulse). The window gate is now its own cell with PMOS twice
as wide and the start input next to the output, and the window-start delay
device was shortened from 0.6 to 0.3 um (7.23). The gap between phases is now
set by the vdd ground channels, whose weak output devices place their edges.

7.22 Phase latch not flipping at ss_cold
----------------------------------------

The first window gate cell loaded the phase node 1.7 times more than the kit
NOR3 through its block input. At ss_cold the pass gate that copies the master
latch into phase between pulses then left phase at 0.26 V, so every third
phase-2 window stayed shut and two phase-1 pulses followed each other in the
2/5 pattern. A smaller block input cured it but slowed the window's rise
and cost another 0.3 ns of a half pulse at ss_cold. The phase-2 window now takes
its block input from an inverter on pump, so phase drives a single inverter
as before, and both window gates keep their wide PMOS.

7.23 Gap at ff_hot
------------------

With the window-start delay device at minimum length the gap at ff_hot was
0.16 ns, below the 0.3 ns of the nonoverlap_gap row, while tt and ss_cold
passed. From tt to ff_hot the level shifters speed up more than the long
pull-downs of the vdd ground channels. The delay device is 0.3 um long again
and the ground pull-downs were shortened from 0.75 to 0.65 um.

7.24 S4 and S8 never closing at ss_cold
---------------------------------------

The nonoverlap bench at ss_cold found that S4 and S8 (g4, g8) never closed,
with this driver and with the one before it. The kit AOI22 that gates them
with the pulse windows (7.6) has 0.74 um NMOS stacks, and at ss_cold the
level shifter's pull-up wins against them. Both rows stayed met, because a
channel that never closes makes no overlap. The gating of these two channels
is now a drawn AOI22 cell with 4 um stacks, as in the other gating cells.

7.25 Shorter pulses at ss_cold
------------------------------

At ss_cold a half pulse of S1 conducts 1.93 ns and a full pulse 7.87 ns in
the nonoverlap bench, against 2.78 and 8.18 ns for the previous driver in the
same bench. The two window gates load fire_n about twice as much as the kit
NOR3 cells did, which starts every pulse about 0.5 ns later, and the
unbuffered window f1, with f1_n behind it, adds about 0.6 ns to the turn-on of
S1. At tt the loss is 0.1 ns (8.12 and 2.70 ns against 8.23 and 2.80 ns). Not
fixed yet.

7.26 Thin-oxide ground switches half closed
-------------------------------------------

In the walk at tt after the driver and power-train changes, the gates of S3
and S6 reached only 0.45 to 0.87 V during phase-2 pulses, n1b fell to
-0.25 V, and the run stopped in the solver at n1b at 1.71 us, before the
first ratio change. The vdd ground stage pulled up through a 1 um PMOS, sized
against the nonoverlap bench's 0.4 pF load, while the 300 um switch carries
more gate charge than that and takes Miller charge from its falling drain.
The pull-up is now 8 um (10 um for S11), and the weak, long NMOS still
makes the slow fall. In the nonoverlap bench at tt the smallest gap is
0.49 ns and the ground gates fall 0.58 ns after the floating ones.

7.27 Start-up stalls with the floating shifters unable to flip
--------------------------------------------------------------

With the vdbl hold on vdd (design review, section 3), a start-up from empty
capacitors at tt no longer pulls Vout below -0.03 V, but it still does not
rise: b2t stays about 1.2 V above n2t and b1t about 0.8 V above n1t, so S1
hardly conducts. vtri reaches 2.2 V within 1 us while Vout is still at 0 V,
so the level shifter of S5 spans 2.2 V, but the driver kicks it with vdbl,
which is only vdd while Vout is low. The shifter then does not flip, S5 does
not close, and its refill of b2t from vtri does not run. The fix needs the
floating shifters' rails to follow the drive that is available at start-up
(a vtri that waits for Vout, or a start-up drive from vdd on the rails).

Bench runs of the shifter alone (150 fF kick, 7 ns after the edge) show
the largest rail span it flips: 1.7, 2.1 and 2.4 V for kicks of 1.2, 1.5
and 1.8 V at tt, and only a partial flip at ss with a 1.08 V kick. A vtri
held near vdbl while Vout is low (two variants) left the start-up stuck,
because near a 1.3 V span the shifters lift the switch gates too slowly
for a pulse. The fix is an lv NMOS follower (M18 in etagear_dbl, 100 um)
from vdd to Vout, gated by en, which charges Vout to about 0.64 V before the
first pulse, so vdbl rises as Vout + vdd once the pulses pump it. Start-up
at tt now settles in 2.51 us (limit 3.0 us, signoff sim of the startup
bench, schematic). At ss_cold Vout stops at 0.52 V, with vdbl at 0.95 V
under the driver's load, and at ff_hot the run stops in the solver at
0.38 us at n2b. Both are open. At regulation the follower's gate is vdd
and its source Vout, and it feeds Vout 16 nA at tt but 24 uA at ff_hot
(operating point of the device alone). A gate that opens once vdbl is up
was tried and stopped the start-up at tt in the solver, so it was dropped.

In CI's run with the follower, the converter at ff_hot and 2.0 V fired no
pulse at all at 0.2 mA: with vdd at 1.32 V the follower held Vout near
1.0 V from vdd. Its gate (pre) now comes from en through 2 Mohm, and a 1 um
hv NMOS driven by lifted, the node that switches the vdbl hold off once
vdbl stands a threshold above vdd, pulls pre to vss. In scratch copies of
CI's decks with that change, start-up at tt settles in 2.43 us and the
converter at ff_hot and 2.0 V pulses at light load (Vout 0.9995 V at
0.2 mA, efficiency 52.0 % at 2 mA).

7.28 Quiescent bench fired no pulse
-----------------------------------

The quiescent bench forces pulses by stepping vref 8 mV above a Vout that
starts at 1.004 V. After the changes of this section no pulse fired in its
window and the bench stopped ("the pulse moved no charge"), because the
Vout comparator's threshold at code 8 sits a few millivolts below vref, so
the step left it under 4 mV of overdrive. The step is now 20 mV.

7.29 vdbl held down at ss_cold by its own hold PMOS
---------------------------------------------------

The PMOS that holds vdbl at vdd while Vout is low (M9) now takes its gate
from a node that a 1 um PMOS lifts to vdbl once vdbl stands a threshold above
vdd. Below that point M9 conducts from vdbl back into vdd. At tt the pump
passes through that window (vdbl 2.13 V under load in the doubler bench), but
at ss_cold, with a weaker pump and a threshold near 0.75 V, M9 holds vdbl at
1.27 V in the doubler bench, the floating channels' drive falls with it, and
in the converter at 2.0 and 2.8 V the phase-1 pulses stop and Vout
collapses. The widening of M9 from 10 to 60 um for start-up makes the
window worse: in scratch copies of the doubler bench at ss_cold, M9 at 10 um
gave vdbl 2.00 V with either gate (the new lifted node or vtri), against
1.27 V at 60 um. M9 is back at 10 um, with start-up drive to be found
elsewhere (section 7.27). The doubler bench then gives vdbl 2.00 V at
ss_cold, 2.13 V at tt and 2.25 V at ff_hot (schematic, signoff sim runs of
the doubler bench).

7.30 Walk dwells judged before the ratio could change
-----------------------------------------------------

In a walk at tt the 3.4 V dwell still showed 2/5: its window began 0.75 us
after the step, while a step toward less headroom waits for a rising sample
(one in four, every 640 ns) and a second that agrees, then eight clocks of
hold, about 0.9 us in all. Each rising dwell is now judged from 1 us after
its step, and the walk runs 5.0 us instead of 4.8 us.

7.31 Smaller coupling capacitor of the level shifter
----------------------------------------------------

To cut the driver's charge a pulse, CA of the level shifter was cut from
150 to 60 fF in a trial. The power-train bench then stopped in the solver at
the start of its run at tt and ss_cold, in the isolation-box diode of LS1.
The trial was dropped, and CA stays 150 fF.

7.32 Vout rises with no load
----------------------------

In CI's run of this release the quiescent bench found Vout rising by about
1 uV/us between pulses at zero load, about 5 nA into the output, where the
first circuit drooped. The bench's pulse term needs a droop, so it stops and
gives no figure. The source of the current (a floating shifter's leakage
from vtri, or the thin-oxide ground switches) is not traced yet. A
converter cannot pull its output down, so etagear_dec now carries a 1 Mohm
rhigh bleed, 1 uA of minimum load, which makes Vout droop at zero load and
gives the pulse term its refill.

7.33 Nonoverlap bench at ss_cold
--------------------------------

In CI's run of this release the nonoverlap bench at ss_cold stopped in its
own control script: a measure of the phase signal returned -inf, which its
comparison cannot parse. The same happened at tt in a trial with faster
ground-stage falls. The measure was asked for the first rise after a time
one sample before that rise. The bench now finds each rise from the sample
vectors and interpolates it (section 7.36).

7.34 Light-load window shorter than three pulse periods
-------------------------------------------------------

With the stronger switches a pulse now carries more charge, so at 0.2 mA
pulses come up to about 0.6 us apart. Two of the three mismatch samples at
tt fired fewer than two pulses in the 1.05 us light-load window of the
converter bench and gave no figure. The window must grow to three pulse
periods at 0.2 mA. The light-load phase of the converter bench was made
2.4 us long, and its figure needs at least three whole periods. In CI's run
with the 200 pF input bypass (7.40) the pulses at 2.4 V came 0.61 to
0.75 us apart, and every run at 2.4 V missed its fourth edge by a few
nanoseconds, so the phase now lasts 3.2 us.

7.35 Phase latch not toggling between back-to-back pulses at ss_cold
--------------------------------------------------------------------

After the vdbl hold was mended (7.29), the converter at ss_cold and 2.0 V
still collapsed: once the logic had reached 2/3, every pulse fired in phase
2, g1 never rose and Vout fell at the load's rate. Between two pulses on
consecutive clocks, fire is low for only about 0.7 ns at ss_cold, and the
phase latch must flip in that time. Its output inverter (an inv_1) also
drives pump, which carries the doubler's plate drivers (about 250 fF), so
pump moved only halfway before fire rose again and the weak keeper pulled
phase back. pump is now an inv_4, and the converter at ss_cold and 2.0 V
regulates (Vout 0.997 V at 2 mA, efficiency 57.2 %, schematic, signoff
sim of the converter bench). The nonoverlap bench now loads pump with
250 fF instead of 50 fF.

7.36 Phase gap read from two-level vectors
------------------------------------------

The nonoverlap bench built each phase as a 0 or 1 vector and took its
crossings between samples up to 100 ps apart, so a fall of one phase and a
rise of the other inside one step counted as half a step apart or, through
the measure's td= search, were skipped. It printed 0.49 ns at tt where the
gap in 2/5 was 0.03 ns. The gap is now taken from analog levels (each gate
over its threshold, the largest of a phase), interpolated on both edges,
and a rise that straddles the fall counts as a negative gap. With that
measure the gap was 0.03 ns at tt and 0.01 ns at ss_cold: the vdd ground
stages, slowed on their fall so that S3, S6 and S11 open last, were still
falling when the other phase's windows began. The ground stages' NMOS are
now 0.4 um long (0.65 before), and the window start waits on a 0.75 um
NMOS (0.3 before). Gaps are now 0.36, 0.84 and 0.33 ns at tt, ss_cold and
ff_hot, full pulses conduct 7.8, 7.1 and 7.9 ns (8.1, 7.9 and 8.2 before),
schematic, signoff sim of the nonoverlap bench.

7.37 Half pulses shorter than planned
-------------------------------------

Half pulses conducted 2.7 ns at tt and 1.9 ns at ss_cold, against the
3.5 ns of the plan, because the half-mode reset pulled fire_n up as soon as
clk fell. The second reset PMOS is now 0.5 by 0.4 um, which lets fire_n
rise about 1 ns later. Half pulses conduct 3.5, 3.1 and 3.2 ns at tt,
ss_cold and ff_hot with the gap change of 7.36.

7.38 Slow recovery in 2/3 after the fall to 2.0 V
-------------------------------------------------

With the solver stops gone, the walk at tt runs to its end but misses its
2/3 dwell (0.822 V over 4.7 to 5.0 us). After Vin falls from 3.4 to 2.0 V
the logic steps 1/3, 2/5, 1/2, 2/3, one falling sample each, and reaches
2/3 about 0.5 us after the fall, while none of the earlier ratios can hold
Vout. Vout sags to 0.57 V. In 2/3 it then climbs at only about 1.3 V/us,
because vdbl follows Vout (1.58 V at the bottom of the sag) and every
switch's drive with it. The fix belongs to the gate-drive rails at low
Vout, the same weakness as start-up (7.27). With the start-up follower
of 7.27 in place, which holds Vout up from vdd, the walk at tt sagged to
0.68 V and averaged 0.892 V in its 2/3 dwell.

7.39 One ratio step a sample after a large fall
-----------------------------------------------

The logic's starvation flag covers the sixteen clocks before a decision,
so the first decision after a sudden fall still sees clocks without a
request, and the held clocks of each change count as satisfied. A fall from
3.4 to 2.0 V therefore walked 1/3, 2/5, 1/2, 2/3 at one step a sample
(failure note 7.38). A falling step now goes straight to 2/3 when the
output is starved or when the decision before it was also a falling step,
and rising samples climb back from there. A testbench of the logic alone
(Icarus, a fall of Vin with the output starved) steps 1/3, 2/5, 2/3.

7.40 Input bypass too small for the walk
----------------------------------------

The 100 pF input bypass held vin at the pin within 15 mV of its source in
the power-train bench, but in the walk at tt with the driver changes of
this release vin dipped 107 mV under a pulse during the rise from 2.4 to
3.0 V, and 93 mV in the 2.4 V dwell (limit 100 mV). The bypass is now
200 pF.

7.41 Jump to 2/3 drives n1b below vss
-------------------------------------

In CI's run of this release the walk at tt stepped 1/3 to 2/5 after the
fall to 2.0 V and then, on the second falling step (7.39), straight to 2/3.
The flying capacitors still held their 2/5 voltages, the first 2/3 pulses
drove n1b to -0.255 V, and the run stopped in the solver at n1b at 4.42 us,
before the 2/3 dwell. The walk at tt of the previous commit, which stepped
one ratio a sample, ran to its end. The jump must either be taken back or
preceded by a rebalancing of the capacitors. It was found in the final CI
run of the session and is not changed yet.

7.42 Power-train bench stops at ff_hot
--------------------------------------

In CI's run of this release the power-train bench at ff_hot stopped in the
solver at its first step (0.2 ps), in the deep-n-well diode of the
isolation box of the refill cell RF3, and so did the converter runs at
ff_hot and 2.0 and 3.4 V (at 2.87 and 3.06 us) and the second mismatch
sample at tt (2.20 us). The shifters' boxes are merged into their switches'
(7.10), but each refill cell still carries a box of its own. Not traced yet.

7.43 Efficiency below 55 % at 2.0 and 2.8 V
-------------------------------------------

At tt the converter bench gives 53.7 % at 2.0 V and 53.9 % at 2.8 V. In 2/3
at 2.0 V the converter fires 29 pulses a microsecond (15 to 17 in 1/2 at
2.4 V), because 2/3 delivers about 70 pC a pulse, and every pulse costs
about 28 pJ, most of it the doubler's draw from vdd for vdbl and vtri. A
copy of the converter deck with zero-volt sources in the supply branches
gave, at 2.0 V, 449 uA from vdd into the doubler against 40 uA for the
driver core, with 142 uA of vtri going to the power train's refills. The
gap fix of 7.36 cost 0.7 points at 2.0 V (shorter conduction, more
pulses). Three attempts were made: half pulses lengthened to 3.5 ns (7.37,
no effect at 2.0 V, whose pulses are full), the S12 channel's output stage
cut from 120 to 40 um (+0.1 point), and 100 fF instead of 150 fF shifter
kick capacitors in a scratch run (53.8 %, no gain, dropped). The charge
that vtri carries to the refills is the next place to look. Not fixed.

7.44 Untrimmed-error window too short at ff_hot
-----------------------------------------------

In CI's run of this release the converter at ff_hot and 2.8 V fired fewer
than two pulses in the 0.25 us window at 1 mA, so its record gave no figure
at all, because one missing window stops the bench's whole measurement.
The window needs whole pulse periods at 1 mA as the light-load window does
at 0.2 mA (7.34). Not changed yet.


8. Second review repairs
========================

8.1 Bench windows kept twice
----------------------------

The converter bench's load times stood in its PWL and again as constants in
the post-processing, and the walk's dwell windows likewise, so a change of
one program silently moved a window off its phase. Every window is now
found from the record itself: the load program v(iprog) gives the edges of
the 1 mA, light-load and 2 mA phases, and the walk's source v(vsrc) gives
each step, its direction and the ratio that its new level calls for. The
undershoot uses the tested measure function against the light-load average
over whole pulse periods. The 1 mA phase is now 0.6 us, so the untrimmed
error averages at least one whole pulse period at ff_hot (7.44).

8.2 Solver stop in an idle gap at ff_hot
----------------------------------------

The converter at ff_hot and 2.0 V stopped at 2.865 us, 240 ns after its last
pulse, on the clock edge where the Vout comparator decided the next pulse,
with the solver naming the deep-n-well diode of RF3's isolation box. The
stop was reproduced with every node saved from 2.6 us: every rail and
flying node was flat, RF3's box was reverse-biased by 2.23 V, and only the
comparator and the driver's first stage moved. Three refill cells (RF3, RF6,
RF11) each carried an isolation box of their own on vdbl, four on b2t and
three on b2b. The same run with the refill cells' boxes removed ran past the
stop to its end at 2.9 us, and so did a run with one box for each source
node (vdbl, b2t and b2b), of the summed area, in place of the cells' own.
The refill cells now share one box per source node, which is also what the
layout will draw (one deep n-well for every refill device on one source).
That did not end such stops: in the sign-off run of this release the
converter at ss_cold and 3.4 V stopped at 0.566 us, during the start-up
scan, in the merged box on vdbl (XDR1), where the last release had run to
its end, and so did ff_hot at 2.4 V (3.00 us), the second mismatch sample
(1.415 us) and the power-train bench at ff_hot (0.45 ps). The start-up at tt
stopped at 1.508 us, while the same bench on the refill cells' own boxes
settled in 2.43 us. The box models stop the solver while reverse-biased, at
sharp edges elsewhere in the circuit, and moving or merging them only moves
the stop. Not fixed; the merge was found to cost the start-up at tt only
after the sign-off run of this release had begun, and it is kept so that
the release's figures are those of one run.

8.3 Jump to 2/3 taken back
--------------------------

The jump of 7.39 went to 2/3 from any input voltage whenever the output was
starved or the decision before had also fallen, and drove n1b below vss when
it came from 2/5 voltages (7.41). The logic now steps one ratio a decision,
toward more headroom only on a falling comparison that finds Vin below the
present ratio's falling threshold, and probes the new ratio's falling tap
first after every step, so a large fall still steps on every decision (1/3,
2/5, 1/2 and 2/3 at 160 ns intervals in the walk at tt). The committed logic
before the change failed 614 checks of the Icarus testbench of the ratio
logic (2/3 chosen above 2.21 V in 38 of 64 falls from 3.0 to 2.4 V), the new
one none. The walk at tt with this logic and the drive of the last release
ran to its end with 1/2, 2/5 and 1/3 held and its 2/3 dwell at 0.879 V,
because recovery in 2/3 is slow while the gate drive follows a sagged Vout
(7.38).

8.4 Starved logic blind to a rising Vin
---------------------------------------

A starved output made every decision probe the falling tap, so after a sag
the logic could never leave its ratio upward. A starved output now probes
the falling tap on two decisions in three and the rising tap on the third.

8.5 1/2 above 2.64 V on the thin-oxide ground switches
------------------------------------------------------

The 1/2 to 2/5 boundary was moved to 2.870 and 2.900 V so that 2.8 V would
run in 1/2, whose pulses deliver more charge. In a copy of the walk deck at
tt, 2.8 V and 2 mA, n3b then peaked at 1.341 V in steady operation and at
1.403 V after the load step, because in 1/2 the bottom plates of C2 and C3
reach about Vin/2, and n3b and n2b are the drains of the thin-oxide S11 and
S6 (1.32 V at most). The boundary is back at 2.725 and 2.755 V. The same
mechanism sets the walk's highest bottom plate, 1.428 V at 3.0 V while 1/2
waits for its second rising sample, and it reaches 1.32 V already at about
2.64 V, inside the band of 1/2. Not fixed: the thin-oxide ground switches of
7.14 are rated below what 1/2 puts on them at the top of its band.

8.6 Logic testbench left unreset
--------------------------------

Icarus gives no edge to a reset that starts low, so the first case of the
logic testbench ran with the logic unreset. The reset now starts high and
falls in every case.

9. Release history
==================

9.1 First circuit
-----------------

The whole converter on first-cut transistors (835 MOS) regulated in 1/2 at
2.4 V and tt, stopped in the solver at its first ratio change and could not
start from empty capacitors. Its review is section 4 of the etagear design
review.

9.2 Redrawn converter
---------------------

Every leaf cell was redrawn in xschem with gate drive on demand, and the
converter benches came back into CI at 400 MOS. The last release of this
circuit added a Vout precharge from vdd for start-up, level shifters inside
their switches' isolation boxes, a driver whose phases keep their gap at
its pins at every corner, a 200 pF input bypass and the jump to 2/3 of 7.39.
At tt it started from empty capacitors and regulated at every input
voltage (53.7, 66.5, 53.9 and 60.8 % at 2.0, 2.4, 2.8 and 3.4 V). The ratio
walk, efficiency at 2.0 and 2.8 V, the thin-oxide limit on the bottom plates
and the ss_cold corner stayed open. Its review is section 6 of the etagear
design review.

9.3 Second review repairs
-------------------------

This release steps the ratio one ratio a decision (8.3, 8.4), reads every
bench window from the record (8.1), shares one isolation box per refill
rail (8.2), adds the supply split as a make target, the Icarus testbench of
the ratio logic as a row, and the lowest flying node of the converter
bench as rows at -0.1 V. Candidate versions of the driver, the doubler and
the power train were built and reviewed but not merged (8.8).

8.7 Candidate driver and doubler
--------------------------------

A candidate doubler with thin-oxide pump stages, each in an isolation box
spanning one vdd (one stage cell placed twice), lifted vdbl to 1.504, 1.631
and 1.752 V at ss_cold, tt and ff_hot with Vout held at 0.52 V and a pulse on
every clock, and held 2.007, 2.117 and 2.221 V under load at Vout 1.0 V. Its
own losses were about 57 % at tt (16.2 pJ from vdd and 9.2 pJ from Vout to
deliver 16.2 pJ), probably from the thin-oxide switches conducting both ways
through the slow plate edges. Its vdbl hold released on en let vdbl fall
below vdd during the start-up scan, and its second stage's box was
forward-biased at power-up (design review W2, W3).

The candidate non-overlap bench drove the real power train and measured
each switch's gate against the lower of its channel nodes (closed above
0.5 V for sg13_hv and 0.35 V for sg13_lv, about 1 % of the on current at
ff_hot). With the driver of this release the gap at the switches was
-0.97, -0.71 and -0.98 ns at ss_cold, tt and ff_hot. A floating switch opens
about 1 ns after its pin while S3 and S6 close within 0.2 to 0.4 ns of
theirs, S3's own drain-to-gate coupling kicks g3 to about 0.37 V when n1b
rises 1.1 V, and S1 opens 0.5 to 0.8 ns after S2 because its source falls
with C1. The attempts were: ground-channel PMOS 8 to 2 um (gap 0.33 ns,
overlap 2.58 ns at ss_cold); ground-channel NMOS length 0.4 to 0.13 um
(overlap 0.14 ns at ss_cold), 2 um wide (overlap 0.17 ns, n1b -0.24 V) and
4 um wide (overlap 0 at ss_cold but 5.2 ns at ff_hot, n1b -0.31 V); a longer
window-start delay (pulses broke at ss_cold); a longer reset window of the
fire latch, 2 um (gap 0.65 ns at ss_cold but half pulses of 0.27 ns) and
1.5 um (new overlaps of about 12 ns at tt). The fire latch also explains the
start-up deadlock at ss_cold on the driver side: with a pulse on every
clock, fire falls only to 0.21 V for about 0.4 ns, so the phase latch and
the pump never toggle. None of this is merged (8.9).

8.8 Candidate power train
-------------------------

A candidate power train moved the bootstrap rails from vtri to vdbl
references through a new rail vtop (Vout plus vdbl), widened S8 and S9 to
400 um for C3's recharge in 2/3, S2 and S7 to 450 um and S12 to 600 um, and
gave every flying node and rail a 20 Mohm leak and each level shifter a
2 Mohm hold, so that an operating point of the power-train bench converged
at every corner (through gmin stepping). Its drive energy fell from 28.5 to
19.4 pJ a pulse and its vtri charge from 5.72 to 1.75 pC, with the largest
output resistance 20.9, 20.2 and 23.3 ohm at tt, ss_cold and ff_hot. In the
converter at tt, 2.4 V and 2 mA, efficiency fell from 66.5 to 63.7 %: the
lower drive raised the 1/2 resistance from 9.9 to 12.2 ohm, pulses came
about 20 % more often, and the power drawn from vin beyond the ideal rose
from about 0.12 to 0.34 mW, which was not traced. With the candidate driver
and doubler as well, a converter run at tt gave 50.9 % at 2.4 and 3.4 V and
stopped in the solver at 2.0 V, in n1t's box at 1.757 us.

8.9 Candidates not merged
-------------------------

The candidates of 8.7 and 8.8 made the converter less efficient than the
release they were to replace, and the start-up deadlock at ss_cold and the
gap at the switches stayed open with them. They are not merged, and the
blocks of this release are those of 9.2 with the refill boxes of 8.2.

8.10 Gap at the switches with the driver of this release
--------------------------------------------------------

The non-overlap bench of 8.7 is merged, so the nonoverlap rows now read the
gap at the power switches. With the driver of this release the gap is
-1.82, -1.69 and -2.93 ns at tt, ss_cold and ff_hot, and the largest overlap
of two switches through the pattern change 16.3, 4.2 and 41.7 ns (S1 against
S3 at ff_hot, where the kick on g3 holds S3 above its 0.35 V level), in the
bench's runs of this release. The pin gap of 0.36 ns that the rows passed
before hid this. Not fixed: the attempts of 8.7 did not close it.

8.11 Second candidate power train
---------------------------------

A second candidate kept the top rails on vtri and the bottom rails on vdbl
with no refill between a top and a bottom rail, and one isolation box per
refill source node. In the converter at tt and 2 mA it gave 64.3 % at 2.4 V
and 55.2 % at 2.0 V (66.3 and 53.6 % for this release), with 40.2 and
32.7 pJ a pulse beyond load and headroom, its largest output resistance
18.1 and 19.7 ohm at tt and ff_hot. Merging the two boxes on n2b (XDI7 and
XDI10) made the operating point at ss_cold unsolvable, and separate they
converged. The candidate also found that RF8, RF8B and RF9B, as in this
release, have their drains 0.5 Vout below their p-well in 2/3 and 2/5, a
forward-biased junction, and that n1b falls 0.5 to 0.63 V below vss in the
power-train bench's 1/3 run at 3.6 V. Neither is fixed in this release, and
the candidate is not merged (8.9).


10. Start-up stall and crossed corners
======================================

10.1 Gate drive built on a Vout that had not risen
--------------------------------------------------

From enable with empty capacitors the converter stalled below regulation at
ss_cold (0.524 V) and at ff with vdd at 1.20 V or below: 0.771 V at ff,
1.20 V and 27 C, and 0.539 V at ff, 1.08 V and 100 C, while the logic asked
for a pulse on every clock. vdbl is the pump's Vout plus vdd, vtri one vdd
above it, and every bootstrap rail a step of vdbl above its node, so with
Vout at the follower's 0.5 to 0.6 V and vdd low the floating switches
closed only partly (S1's rail sat 1.16 V above n1t at ff, 1.20 V and
27 C) and Vout never rose far enough to strengthen them. The converter
bench hid this, because it starts from the pre-charged steady state.

In a scratch copy of the start-up deck at ff, 1.20 V and 27 C with the
doubler's low side moved from Vout to vdd, Vout reached 1.0 V by 1.35 us.
The doubler now takes its low side from vlo, which two thin-oxide PMOS
switches connect to vdd while the ratio logic's boost output is high and
to Vout otherwise. boost is high from reset to the end of the first window
of 16 clocks that holds a clock without a request, and again after a window
with a request on each, so a sag is recovered on the same stronger drive. In the doubler bench with
boost high, Vout held at 0.52 V and a pulse's gate charge on every clock,
vdbl reached only 1.389 V at ss_cold with the thick-oxide pump switches
(2.104 V at tt). The pump switches M5 to M8 are now thin oxide, each
spanning one vdd, at 20 and 40 um: 2.00, 2.27 and 2.52 V at ss_cold, tt and
ff_hot (row doubler_start), with vdbl at Vout 1.0 V unchanged (2.02, 2.14,
2.26 V). At 40 and 80 um they gave 2.03 V at ss_cold but raised the doubler's
overhead at tt from 18.8 to 27.5 %, because both halves conduct across the
plate edges. At 20 and 40 um it is 20.5 %.

10.2 Boxes forward-biased at enable
-----------------------------------

The start-up deck set vtri and the pump's top plates to 0 V with vdbl at vdd,
which forward-biased the box of the vtri stage (p-well on vdbl, deep n-well
on vtri) until the first pulses and pulled vdbl down to 0.72 to 0.84 V,
below its hold at vdd. With vlo on vdd from reset, the pump's NMOS wells,
first tied to vlo, and their box were forward-biased too, and a 0.3 us run
of the deck took over 4 minutes. vtri's reservoir now sits between vtri and
vdbl, so vtri follows vdbl, and the deck gives each pump capacitor's top
plate the level of its bottom plate, since an empty capacitor has no voltage
across it (0.3 us in 59 s). vdbl still sags about 0.2 V below vdd while the
bootstrap rails charge from it in reset, so the pump's NMOS wells and their
box went back onto Vout, the lowest of their nodes, where the box stays
reverse-biased.

A start from power-up was also tried: every node at 0 V, vin and vdd ramped
in 100 ns, en at 200 ns. Its operating point needed gmin stepping and the
first time step then failed in the merged refill box on vdbl (XDR1), and
with uic the run did not pass its first time point in 10 minutes. The deck
stays on the empty start at fixed supplies.

10.3 Divider reference leg at the crossed corners
-------------------------------------------------

The vdiv bench at the crossed corners (make crossed) missed its kickback row
at ss with bcs passives (-13.0 mV, limit 10 mV), stopped in the solver at
ss and 100 C, and at ff and -20 C the comparator had tripped before its
first decision. The reference leg balanced the kickback with 7 fF of MIM,
which follows the capacitor corner, while the sense side's matching
capacitance is the rhigh string's own. The leg is now rhigh alone, 1.24 um
by 142.4 um (167 kohm and 11.6 fF at its end, as the sense node at 3.300 V),
and the shift is within 4 mV at all nine corners. The trip ramp runs at
reltol 1e-4, because at 1e-3 the shift moved by several millivolts with the
time points and some corners stopped in the solver at a decision.

10.4 Power train at the crossed corners
---------------------------------------

The pt bench stops in the solver in XDR1 at five of the six crossed corners
(make crossed), and at ss, 1.08 V and 100 C with wcs passives its 2/3 step
gives 26.3 ohm against the 25 ohm row. Not fixed in this release; the row
stands in the pending list.

10.5 Isolation-box diodes stopping the solver at 100 C
------------------------------------------------------

With the start-up mended, the start-up at ff_hot and 3.6 V regulated from
1.0 us and then stopped at 1.405 us, and the one at ss, 1.08 V and 100 C at
2.216 us, both in an idle gap on a clock edge, in the substrate diode of the
merged refill box on vdbl (XDR1), reverse-biased by 2.3 V. The same run
stopped at the same instant with XDR1 split into three boxes and with twice
the Newton iterations (itl4 40). With XDR1 replaced by its 20 fF it passed
that point and stopped at 3.285 us in the next box (XDR2), and with the
trapezoidal method at 2.815 us. At gmin 1e-10 it ran to its end and held
Vout at 1.000 V. Every sign-off simulation now runs at gmin 1e-10, which
puts 0.1 nS across every junction, 0.1 nA at 1 V, so it hides only leakage
below that.

In the sign-off run of this release seven runs still stopped, each a few
picoseconds after a rising clock edge, named in XDR1: the converter at tt and
3.4 V at 0.245 us, ss_cold at 2.4 and 3.4 V, ff_hot at 2.4 and 2.8 V, and the
start-up at ss_cold at 2.906 us (after Vout had settled at 1.000 V) and at ff,
1.20 V and 27 C at 1.525 us. At tt and 3.4 V the last accepted point, 2 ps
after the edge, moved Vout by 7 mV, vdd by 27 mV and g1 to -0.83 V, which no
current in the circuit can do in 2 ps, so the stop follows a bad point and
XDR1 is a bystander. In scratch copies of that deck the stop stayed at the
same instant with the box diode's recombination term, knee current,
breakdown or edge diode taken out, and moved to the load's current probe
without its series resistance. rshunt at 1e12 ohm moved the stop of ff_hot
at 2.8 V from 0.115 to 3.155 us and of the start-up at ss_cold from 2.906 to
3.396 us; the default vntol and abstol, in place of the benches' 1e-4 V and
1e-9 A, moved ff_hot at 2.4 V from 3.295 to 1.105 us and the start-up at ff,
1.20 V and 27 C from 1.525 to 1.435 us. Neither ended the stops, and the
benches keep their options. The stops stand in the pending list.

10.6 Phase latch stuck on back-to-back pulses at ss_cold
--------------------------------------------------------

At ss_cold a start-up asks for a pulse on every clock, and the phase never
moved: fire dipped for about 0.5 ns to 0.21 to 0.28 V after each clock edge,
the phase latch stayed near mid-rail and f2 stayed high, so one phase stayed
closed and Vout sat at 0.524 V. early came from a slow ramp (a 0.15 by 1 um
PMOS), so the reset PMOS lost gate drive while the set stack was already
half on, and fire_n reached only 0.71 V. The nonoverlap bench missed it,
because no figure counted toggles (a rerun of that driver at ss_cold missed
2 of 24) and its dp came 0.65 ns after clk against 0.48 ns in the
converter. Widening the reset PMOS to 8 um with early slowed to a 2 um
length made it worse in a scratch run, because early then never rose inside
the set window and no pulse fired.

early now comes from a slow stage on clkc (4 um NMOS) and a full inverter, so
the reset devices keep their whole gate drive until early switches, about
1 ns after clk at tt, and hold enters through a NOR into late_n. fire stays
low for 0.74 to 1.9 ns between back-to-back pulses at all 12 crossings of
tt, ss and ff with 1.08 and 1.32 V and -20 and 100 C, and the nonoverlap
bench, which now has a start-up run with vdbl at 0.95 V and counts missed
toggles over 48 pulses, gives none at any of them. A 0.5 um slow stage also
fixed the toggling but widened the overlap at the switches at tt from 16.3
to 17.0 ns. Full pulses are shorter, 8.42 against 8.78 ns at tt and 7.53 ns
at ss_cold. The floating channels and S12 are now gated by precharged cells
that fire releases (etagear_drv_dyn, 5 MOS against 8), which took the driver
from 190 to 175 MOS. Driving the floating level shifters straight from the
windows would have saved 22 MOS, but at ss_cold S1, S5 and S7 then stayed
closed, because an unselected channel was opened only while fire was low.


10.7 Start-up at 3.6 V at the crossed corners
---------------------------------------------

Scratch start-up runs of this release's netlists (schematic, signoff sim on a
copy of the start-up bench, 0.2 mA, gmin 1e-10) settled at tt, ss_cold and
ff_hot, at ss with 1.20 V and 27 C and with 1.08 V and 100 C at 2.4 V, and
at ss with 1.20 V and 27 C at 3.6 V (1.52 to 2.50 us). Three crossings at
3.6 V did not: at ss, 1.08 V and 100 C the run stopped in the solver at
1.28 us at n2b, with the bottom plates of C1 and C2 driven below vss (n1b at
-0.11 V) by the overlap at the switches; at ff, 1.20 V and 27 C it stopped at
1.215 us in XDR1 even at gmin 1e-10; at ff, 1.08 V and 100 C Vout held at
0.985 V with pulses on about two of three clocks at 0.2 mA, boost toggling
and vdbl wandering between 1.92 and 2.01 V, so it gave no settling time. Not
fixed in this release; each stands in the pending list.

10.8 Ground switch still closed at ff, 1.08 V and 100 C
-------------------------------------------------------

With this release's driver, the start-up at ff, 1.08 V, 100 C and 2.4 V
(row startup_ff_low_vdd_final) held Vout at 0.862 V with a pulse on every
clock and the phase alternating. A scratch copy of the run with the gates
saved shows why: g3 starts to fall at the clock edge and reaches only
0.24 V when g1 rises 3 ns later, and the rise of n1b kicks it back to
0.40 V, so the thin-oxide S3 still conducts while S1 closes, and n1b is held
near 0.92 V in phase 1 instead of riding on Vout plus the charge of C1.
g3's pull-down is a 1 by 0.4 um NMOS, weak on purpose so that S3 opens after
the floating switches of its own phase, and at ff and 100 C the next phase's
floating switches close before it has finished. In a scratch run with the
last release's driver and this release's doubler the same crossing settled
in 1.35 us; its full pulse at tt was 8.78 ns against 8.42 ns now. Not fixed in
this release: the phases must start from the switch that opens last, the
open rows nonoverlap_gap and nonoverlap_pattern_change. The row stands in
the pending list with 0.862 V.

10.9 vtri below vdbl while disabled
-----------------------------------

Nothing held vtri while the pump was idle. Its reservoir sits between vtri
and vdbl, so in the converter's DC state with en low vtri leaked below vdbl,
which its hold keeps at vdd, and the box of the vtri stage's NMOS (p-well on
vdbl, deep n-well on vtri) was forward-biased until the pump ran. No bench
started from that state: the converter bench starts pre-charged, and the
start-up bench from empty capacitors with vtri preset to vdbl. The idle
bench (operating point with en low, schematic, before the mend) gave vtri
minus vdbl of -0.484, -0.586 and -0.463 V at tt, ss_cold and ff_hot. From
that state (dcstart bench, the project's sources, before the mend) the
converter regulated at ff with 1.32 V and 27 C and at ss with 1.20 V and
27 C, both at 2.4 V (1.002 and 1.004 V), and at ff_hot and 2.8 V it
regulated from 1.0 us and stopped in the solver at 1.705 us in XDR1. The
finding's stops at 317 to 347 ns, made with other sources (100 nF at vin,
vdd through 1 ohm, vref through 500 ohm), did not recur in a scratch copy of
the dcstart bench with those sources at ff, 1.32 V and 27 C, which ran to
0.7 us before and after the mend.

Fix: MT, a 10 um sg13_hv PMOS, holds vtri at vdd while the pump is idle, and
the vdbl hold M9 is fed from vtri instead of vdd, so vdbl cannot sit above
vtri while held. MB lifts their gate node to vtri once vtri is a threshold
above vdd. MD, a 2 um long NMOS under a cascode, pulls that node low while
en is low, weakly, so that after en falls the holds close only once vtri has
fallen. After the mend the idle bench gives +63 uV, +82 uV and +6.7 mV, and
the run at ff_hot and 2.8 V regulated from 1.0 us and stopped in XDR1 at
3.805 us, as the runs of note 10.5.

The operating point with en low found no solution at all until every node
had 10 Gohm to ground, because the flying capacitors, bootstrap rails and
pump plates have no DC path. At ss_cold it also needs a nodeset of vtri and
vdbl at vdd. Without it the solver, after the mend, landed on vtri at 0 V with MT
carrying 0.39 mA into it, a point that is no DC state: a transient from it
threw vtri to -0.71 V within 2 ps. The nodeset is let go before the
solution, and the circuit before the mend still settles with vtri 0.46 to
0.59 V below vdbl under it.

The mend moved the solver stops of note 10.5. In the sign-off run of this
release the converter at tt and 3.4 V and at ss_cold and 2.4 V, the
start-up at ss_cold and the start-up at ff, 1.20 V and 27 C ran to their
ends, and new stops came in the converter at ss_cold and 2.0 V (5.246 us),
at ff_hot and 3.4 V (0.145 us), in mismatch sample 3 at tt and 2.4 V
(1.085 us) and in the walk at ss_cold (86 ns), all in XDR1 a few
picoseconds after a clock edge. So vout_light_mismatch, vout_full_mismatch
and vinstep_input_spike, met in the last release, give no figure, nor does
the efficiency at ss_cold and 2.0 V and at ff_hot and 3.4 V (52.9 and
55.7 % in the last release). In scratch copies of the walk at ss_cold, 0.1 us long, the stop
stayed at 85.98 ns, while the Vout comparator regenerates, with the logic's
input bridges at 50 ps or with a threshold band of 0.4 to 0.6 vdd, its
model delay at 100 ps, its output bridges at 200 ps, gmin at 1e-12, the
kit's box diodes without their series resistance, and XDR1 left out (then
named in XDR2). It passed with the sparse solver, with vntol at 1e-6 alone
and with abstol at 1e-12 alone, settings that the last release found only
move the stops. By ngspice's diode convergence test, a reverse-biased box
diode at gmin 1e-10 and abstol 1e-9 fails only if its voltage moves by some
10 V between iterations, so the name most likely marks a diverging Newton
step rather than the box (not traced further). In scratch copies
of sample 3 the stop stayed at the same instant with itl4 at 100, and chgtol
at 1e-16 passed it; at ff_hot and 2.8 V chgtol at 1e-16 took 2.6 times the
time points over 0.6 us, a cost the benches do not take.

10.10 No power-on reset in the ratio logic
------------------------------------------

The ratio logic has no power-on reset. Its hold output is high while live is
low or the wanted ratio differs from the applied one, and outside the scan
live is set only when the decided ratio differs from the applied one. A part
powered up with en already high and its registers at 0 therefore holds hold
high, and fires no pulse, for as long as Vin stays in the 2/3 band. At
ss_cold and 1.8 V, with both supplies ramped in 10 ns and en tied to vdd,
Vout stayed at the follower's 0.526 V for 5 us; with en raised 20 ns after
the ramp the converter started in 2.09 us (runs of the finding, not repeated
here). Not fixed in the circuit: the pin table states that en must be held
low while vdd comes up.

