# ----------------------------------------------------------------------------
# etagear_dbl.py   gate-drive rails vdbl and vtri from vout
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schematic import Cell

# clk and en are inputs, declared inout only so that the symbol keeps the
# subcircuit's pin order
cell = Cell("etagear_dbl",
            [("vout", "inout"), ("vdbl", "inout"), ("vtri", "inout"),
             ("clk", "inout"), ("en", "inout"), ("vdd", "inout"), ("vss", "inout")],
            "gate-drive rails vdbl and vtri from vout")

# sizes
FLY_DBL = 2             # 15 pF cells per vdbl flying capacitor
FLY_TRI = 2             # 15 pF cells per vtri flying capacitor
RESERVOIR = 7           # 15 pF cells per reservoir
PLATE = 0.005           # bottom-plate parasitic, fraction of the MIM value
CELL_PF = 15


def inverter(name, a, y, wn, wp, supply="vdd", l="0.13u", hv=False, why=""):
    cell.nmos(f"{name}N", y, a, "vss", "vss", w=wn, l=l, hv=hv, why=why)
    cell.pmos(f"{name}P", y, a, supply, supply, w=wp, l=l if not hv else "0.4u", hv=hv, why=why)


# ----------------------------------------------------------------------------
# Clock and plate drivers
# ----------------------------------------------------------------------------
# The vdbl stage's plates swing vdd, so its top plates swing from vout to
# vout + vdd and every switch gets vdd of gate drive whatever vout is. vdbl
# is then vout + vdd (2.08 to 2.32 V over the corners). The vtri stage's
# plates swing vout. Its drivers take vdd-level inputs, and their PMOS stays
# off with the gate at vdd because vdd is above vout.

cell.nmos("XC1N0", "gated_n", "clk", "xc1", "vss", w="2u", l="0.13u", why="clock gate, 40 fF load")
cell.nmos("XC1N1", "xc1", "en", "vss", "vss", w="2u", l="0.13u", why="clock gate, 40 fF load")
cell.pmos("XC1P0", "gated_n", "clk", "vdd", "vdd", w="2u", l="0.13u", why="clock gate, 40 fF load")
cell.pmos("XC1P1", "gated_n", "en", "vdd", "vdd", w="2u", l="0.13u", why="clock gate, 40 fF load")
inverter("XC2", "gated_n", "phase_a", "8u", "16u", why="two plate drivers and XC3, 400 fF")
inverter("XC3", "phase_a", "phase_b", "8u", "16u", why="two plate drivers, 350 fF")
cell.nmos("XC4N", "plate_a", "phase_a", "vss", "vss", w="32u", l="0.13u", ng=8, why="15 ohm, settles 30 pF in 2 ns")
cell.pmos("XC4P", "plate_a", "phase_a", "vdd", "vdd", w="80u", l="0.13u", ng=16, why="15 ohm, settles 30 pF in 2 ns")
cell.nmos("XC5N", "plate_b", "phase_b", "vss", "vss", w="32u", l="0.13u", ng=8, why="as XC4N")
cell.pmos("XC5P", "plate_b", "phase_b", "vdd", "vdd", w="80u", l="0.13u", ng=16, why="as XC4P")
cell.nmos("XC6N", "plate_c", "phase_a", "vss", "vss", w="24u", l="0.13u", ng=6, why="20 ohm, settles 30 pF in 2 ns")
cell.pmos("XC6P", "plate_c", "phase_a", "vout", "vout", w="64u", l="0.13u", ng=16, why="20 ohm at 1.0 V, settles 30 pF in 2 ns")
cell.nmos("XC7N", "plate_d", "phase_b", "vss", "vss", w="24u", l="0.13u", ng=6, why="as XC6N")
cell.pmos("XC7P", "plate_d", "phase_b", "vout", "vout", w="64u", l="0.13u", ng=16, why="as XC6P")
for plate, cells in (("a", FLY_DBL), ("b", FLY_DBL), ("c", FLY_TRI), ("d", FLY_TRI)):
    cell.wire_load(f"CW{plate.upper()}", f"plate_{plate}", f"{cells * CELL_PF * PLATE * 1e3:g}f",
                   why="bottom plate, 0.5 % of the flying capacitor")

# ----------------------------------------------------------------------------
# Doubler, vout to vdbl
# ----------------------------------------------------------------------------
# Every switch sees at most vdd across any pair of its terminals, so thin
# oxide is used. The NMOS pair sits in its own p-well at vout. Its gates come
# from a small cross-coupled pair (C7, C8) with no output switch, because the
# main top plates are held near vdbl by M3 and M4 while vdbl is still low, and
# would give the NMOS almost no gate drive after a fast rise of vout.

cell.mim("C1", "top_a", "plate_a", w="100u", l="100u", m=FLY_DBL, why="30 pF, 80 mV drop at 250 uA and 100 MHz")
cell.mim("C2", "top_b", "plate_b", w="100u", l="100u", m=FLY_DBL, why="as C1")
cell.nmos("M1", "top_a", "boost_b", "vout", "vout", w="48u", l="0.13u", ng=12, why="12 ohm at vdd of gate drive")
cell.nmos("M2", "top_b", "boost_a", "vout", "vout", w="48u", l="0.13u", ng=12, why="as M1")
cell.pmos("M3", "top_a", "top_b", "vdbl", "vdbl", w="96u", l="0.13u", ng=24, why="15 ohm at vdd of gate drive")
cell.pmos("M4", "top_b", "top_a", "vdbl", "vdbl", w="96u", l="0.13u", ng=24, why="as M3")
cell.mim("C7", "boost_a", "plate_a", w="45u", l="45u", why="3 pF, 25 times the gate of M2")
cell.mim("C8", "boost_b", "plate_b", w="45u", l="45u", why="as C7")
cell.nmos("M9", "boost_a", "boost_b", "vout", "vout", w="3u", l="0.13u", why="recharges C7 to vout each cycle")
cell.nmos("M10", "boost_b", "boost_a", "vout", "vout", w="3u", l="0.13u", why="as M9")
cell.isolation("ISO1", "vout", "vdbl", w="20u", l="30u", why="p-well of M1 and M2 at vout")
cell.mim("C5", "vdbl", "vss", w="100u", l="100u", m=RESERVOIR, why="105 pF, 40 mV for a 4 pC burst")

# ----------------------------------------------------------------------------
# Stacked stage, vdbl to vtri
# ----------------------------------------------------------------------------

cell.mim("C3", "top_c", "plate_c", w="100u", l="100u", m=FLY_TRI, why="30 pF, 50 mV drop at 150 uA")
cell.mim("C4", "top_d", "plate_d", w="100u", l="100u", m=FLY_TRI, why="as C3")
cell.nmos("M5", "top_c", "boost_d", "vdbl", "vdbl", w="40u", l="0.13u", ng=10, why="18 ohm at 1.0 V gate drive")
cell.nmos("M6", "top_d", "boost_c", "vdbl", "vdbl", w="40u", l="0.13u", ng=10, why="as M5")
cell.pmos("M7", "top_c", "top_d", "vtri", "vtri", w="80u", l="0.13u", ng=20, why="20 ohm at 1.0 V gate drive")
cell.pmos("M8", "top_d", "top_c", "vtri", "vtri", w="80u", l="0.13u", ng=20, why="as M7")
cell.mim("C9", "boost_c", "plate_c", w="40u", l="40u", why="2.4 pF, 25 times the gate of M6")
cell.mim("C10", "boost_d", "plate_d", w="40u", l="40u", why="as C9")
cell.nmos("M11", "boost_c", "boost_d", "vdbl", "vdbl", w="3u", l="0.13u", why="recharges C9 to vdbl each cycle")
cell.nmos("M12", "boost_d", "boost_c", "vdbl", "vdbl", w="3u", l="0.13u", why="as M11")
cell.isolation("ISO2", "vdbl", "vtri", w="20u", l="25u", why="p-well of M5 and M6 at vdbl")
cell.mim("C6", "vtri", "vss", w="100u", l="100u", m=RESERVOIR, why="105 pF, 60 mV for a 6 pC burst")

# ----------------------------------------------------------------------------
# Feed from vdd
# ----------------------------------------------------------------------------
# The feed holds vdbl at vdd while en is low and until vout passes about
# 0.6 V, where the doubler alone keeps vdbl above vdd. Its gate is then
# lifted to vdbl so it cannot conduct back into vdd.

cell.nmos("XF1N0", "vout_low", "vout", "xf1", "vss", w="0.3u", l="0.5u", why="trips near 0.6 V of vout")
cell.nmos("XF1N1", "xf1", "en", "vss", "vss", w="0.3u", l="0.13u", why="minimum")
cell.pmos("XF1P0", "vout_low", "vout", "vdd", "vdd", w="0.15u", l="2u", why="weak, 0.2 V of gate drive at vout 1.0 V")
cell.pmos("XF1P1", "vout_low", "en", "vdd", "vdd", w="0.3u", l="0.13u", why="minimum")
inverter("XF2", "vout_low", "feed_gate", "0.5u", "0.5u", supply="vdbl", l="0.45u", hv=True,
         why="swings to vdbl, its PMOS is off while the feed holds vdbl at vdd")
cell.pmos("MF", "vdbl", "feed_gate", "vdd", "vdbl", w="20u", l="0.4u", ng=4, hv=True,
          why="carries the start-up load from vdd with no diode drop")

cell.write("xschem/gen/etagear_dbl.py")
