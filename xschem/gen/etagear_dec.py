# ----------------------------------------------------------------------------
# etagear_dec.py   thick-oxide MOS decoupling on vout
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schematic import Cell

cell = Cell("etagear_dec", [("vout", "inout"), ("vss", "inout")],
            "output decoupling under the MIM array")

# Thick oxide, because 3 nF of thin oxide leaks 33 uA at 1.0 V and 27 C, most
# of the quiescent budget. At 4.1 fF/um2 it takes 0.73 mm2, which still fits
# under the flying and reservoir capacitors.
cell.nmos("MDEC", "vss", "vout", "vss", "vss", w="10u", l="10u", m=7300, hv=True,
          why="3.0 nF at 4.1 fF/um2, 10 x 10 um cells")

cell.write("xschem/gen/etagear_dec.py")
