# ----------------------------------------------------------------------------
# etagear_vdiv.py   rhigh divider on vin with select switches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schematic import Cell

# Every pin is inout because the symbol lists inputs first, and the
# subcircuit must keep vin and sense ahead of the selects.
cell = Cell("etagear_vdiv",
            [(pin, "inout") for pin in
             ("vin", "sense", "sel7", "sel6", "sel5", "sel4", "sel3", "sel2", "sel1", "vss")],
            "rhigh divider on vin with select switches")

# Every segment is a meander of the same 0.5 x 1.25 um straight, b bends for
# b + 1 straights, so sheet-resistance spread cancels in every ratio. The
# counts come from the kit's rhigh equation, bends and heads included, and
# put every threshold within 3.5 mV of its target at nominal.
UNIT_W = "0.5u"
UNIT_L = "1.25u"

# upper leg
cell.rhigh("R8", "vin", "sense", w=UNIT_W, l=UNIT_L, b=252,
           why="253 straights, 1.44 Mohm, 0.9 uA at 2.4 V")

# lower leg, sense down to vss
segments = [("R7", "sense", "j7", 110, "3.300 V with sel7"),
            ("R6", "j7", "j6", 2, "3.270 V with sel6"),
            ("R5", "j6", "j5", 8, "3.125 V with sel5"),
            ("R4", "j5", "j4", 25, "2.755 V with sel4"),
            ("R3", "j4", "j3", 3, "2.725 V with sel3"),
            ("R2", "j3", "j2", 22, "2.500 V with sel2"),
            ("R1", "j2", "j1", 41, "2.210 V with sel1"),
            ("R0", "j1", "vss", 6, "2.180 V with none")]
for name, top, bottom, straights, reason in segments:
    cell.rhigh(name, top, bottom, w=UNIT_W, l=UNIT_L, b=straights - 1,
               why=f"{straights} straights, {reason}")

# select switches
for index in range(1, 8):
    cell.nmos(f"MS{index}", f"j{index}", f"sel{index}", "vss", "vss", w="4u", l="0.13u", ng=2,
              why="about 200 ohm at 1.08 V drive, under 0.1% of the leg left")

# wiring
cell.wire_load("CW1", "sense", 10e-15, why="route to the comparator across the controller")

cell.write("xschem/gen/etagear_vdiv.py")
