.. ----------------------------------------------------------------------------
.. failures.rst   design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

========================
etagear design failures
========================

Each entry names what failed, its cause and the fix.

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

1.3 Scrambled logic inputs
--------------------------

The first converter run picked 2/5 and then 1/3 at 2.4 V. The Verilator
build of d_cosim maps the first node of the input vector to bit 0, while the
output vector starts at its most significant bit, so the logic was clocked by
nomiss and reset by the Vin comparator. The input nodes are now listed from
bit 0 up, which a test module echoing its inputs confirmed.
