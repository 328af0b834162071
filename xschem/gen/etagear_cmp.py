# ----------------------------------------------------------------------------
# etagear_cmp.py   StrongARM comparator with threshold trim
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schematic import Cell

cell = Cell("etagear_cmp",
            [("inp", "in"), ("inn", "in"), ("clk", "in"),
             ("trim3", "in"), ("trim2", "in"), ("trim1", "in"), ("trim0", "in"),
             ("q", "out"), ("qb", "out"), ("dp", "out"), ("dn", "out"),
             ("vdd", "inout"), ("vss", "inout")],
            "StrongARM comparator with threshold trim")

UNIT_W = "0.15u"
UNIT_L = "0.13u"

# input pair and tail
cell.nmos("M0", "tail", "clk", "vss", "vss", w="1.0u", l="0.13u",
          why="tail switch, 0.62 ns decision at 5 mV")
cell.nmos("M1", "p", "inp", "tail", "vss", w="1.5u", l="0.6u",
          why="0.9 um2, 6 mV of the 11 mV offset sigma")
cell.nmos("M2", "n", "inn", "tail", "vss", w="1.5u", l="0.6u",
          why="matches M1, separate draw")

# regenerative latch
cell.nmos("M3", "xp", "xn", "p", "vss", w="0.8u", l="0.5u",
          why="0.4 um2, 7 mV of the offset sigma")
cell.nmos("M4", "xn", "xp", "n", "vss", w="0.8u", l="0.5u",
          why="matches M3")
cell.pmos("M5", "xp", "xn", "vdd", "vdd", w="0.5u", l="0.2u",
          why="0.1 um2, under 2 mV of the offset sigma")
cell.pmos("M6", "xn", "xp", "vdd", "vdd", w="0.5u", l="0.2u",
          why="matches M5")

# precharge
cell.pmos("M7", "xp", "clk", "vdd", "vdd", w="0.3u", l="0.52u",
          why="long, so its release skew adds under 4 mV of offset sigma")
cell.pmos("M8", "xn", "clk", "vdd", "vdd", w="0.3u", l="0.52u",
          why="matches M7")
cell.pmos("M9", "p", "clk", "vdd", "vdd", w="0.3u", l="0.52u",
          why="resets p so no memory carries to the next decision")
cell.pmos("M10", "n", "clk", "vdd", "vdd", w="0.3u", l="0.52u",
          why="matches M9")

# trim drivers
for bit in range(4):
    units = 2 ** bit
    cell.nmos(f"MI{bit}N", f"tb{bit}", f"trim{bit}", "vss", "vss", w="0.15u", l="0.13u", m=units,
              why="per unit, so every varactor sees the same source")
    cell.pmos(f"MI{bit}P", f"tb{bit}", f"trim{bit}", "vdd", "vdd", w="0.3u", l="0.13u", m=units,
              why="per unit")
    cell.nmos(f"MK{bit}N", f"tk{bit}", f"tb{bit}", "vss", "vss", w="0.15u", l="0.13u", m=units,
              why="per unit")
    cell.pmos(f"MK{bit}P", f"tk{bit}", f"tb{bit}", "vdd", "vdd", w="0.3u", l="0.13u", m=units,
              why="per unit")

# trim varactors
# A varactor holds its channel while its source and drain sit low, and loses
# it when they sit at vdd. Each bit moves its units from n to p, so the sum of
# the two loads, and with it the step, stays the same over the code.
for bit in range(4):
    units = 2 ** bit
    cell.nmos(f"MV{bit}N", f"tk{bit}", "n", f"tk{bit}", "vss", w=UNIT_W, l=UNIT_L, m=units,
              why=f"{units} unit(s) on n while trim{bit} is low")
    cell.nmos(f"MV{bit}P", f"tb{bit}", "p", f"tb{bit}", "vss", w=UNIT_W, l=UNIT_L, m=units,
              why=f"{units} unit(s) on p while trim{bit} is high")
cell.nmos("MV8N", "vss", "n", "vss", "vss", w=UNIT_W, l=UNIT_L,
          why="one unit on, centres the threshold on code 8")
cell.nmos("MV8P", "vdd", "p", "vdd", "vss", w=UNIT_W, l=UNIT_L,
          why="one unit off, balances MV8N")

# output buffers
cell.nmos("M11", "dp", "xp", "vss", "vss", w="0.45u", l="0.13u",
          why="low threshold, no glitch from the losing side")
cell.pmos("M12", "dp", "xp", "vdd", "vdd", w="0.5u", l="0.13u",
          why="20 fF in 0.2 ns")
cell.nmos("M13", "dn", "xn", "vss", "vss", w="0.45u", l="0.13u",
          why="matches M11")
cell.pmos("M14", "dn", "xn", "vdd", "vdd", w="0.5u", l="0.13u",
          why="matches M12")

# SR latch, two NOR gates
cell.nmos("M15", "qb", "dp", "vss", "vss", w="0.3u", l="0.13u", why="set")
cell.nmos("M16", "qb", "q", "vss", "vss", w="0.3u", l="0.13u", why="hold")
cell.pmos("M17", "qbs", "dp", "vdd", "vdd", w="0.6u", l="0.13u", why="series pair")
cell.pmos("M18", "qb", "q", "qbs", "vdd", w="0.6u", l="0.13u", why="series pair")
cell.nmos("M19", "q", "dn", "vss", "vss", w="0.3u", l="0.13u", why="reset")
cell.nmos("M20", "q", "qb", "vss", "vss", w="0.3u", l="0.13u", why="hold")
cell.pmos("M21", "qs", "dn", "vdd", "vdd", w="0.6u", l="0.13u", why="series pair")
cell.pmos("M22", "q", "qb", "qs", "vdd", w="0.6u", l="0.13u", why="series pair")

# wiring
cell.wire_load("CW1", "xp", 0.5e-15, why="latch to buffer, both sides equal")
cell.wire_load("CW2", "xn", 0.5e-15, why="latch to buffer, both sides equal")

cell.write("xschem/gen/etagear_cmp.py")
