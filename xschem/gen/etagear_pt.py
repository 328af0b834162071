# ----------------------------------------------------------------------------
# etagear_pt.py   folding Dickson power train with bootstrap drive
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schematic import Cell, ROW_PITCH, COLUMNS

MIM_DENSITY = 1.5e-15        # F per um2
PLATE_FRACTION = 0.005       # bottom plate to vss, share of the MIM capacitance
FINGER_PITCH = 1.4           # um per finger of an hv NMOS, contacts included
WELL_MARGIN = 3.0            # um of deep n-well around the p-well, each side
LOGIC_STRIP = 12.0           # um added to a box for its domain's latch and drivers


class PowerTrain(Cell):
    """Cell with free text placed under the device grid."""

    def __init__(self, name, ports, title):
        super().__init__(name, ports, title)
        self.notes = []

    def note(self, text):
        self.notes.append(text)

    def schematic_text(self, generator):
        text = super().schematic_text(generator)
        rows = (len(self.devices) + COLUMNS - 1) // COLUMNS
        y = rows * ROW_PITCH + 200
        for block in self.notes:
            text += f"T {{{block}}} 0 {y} 0 0 0.25 0.25 {{font=monospace}}\n"
            y += (block.count("\n") + 3) * 20
        return text

    def symbol_text(self):
        """Pins listed in port order, so the subcircuit keeps that order."""
        lines = super().symbol_text().splitlines()
        head = [line for line in lines if not line.startswith(("B 5", "L 4", "T {")) or "@symname" in line]
        pins = {}
        for index, line in enumerate(lines):
            if line.startswith("B 5"):
                port = line.split("name=")[1].split()[0]
                pins[port] = lines[index:index + 3]
        body = [line for port, _ in self.ports for line in pins[port]]
        return "\n".join(head + body) + "\n"


ports = [("vin", "inout"), ("vout", "inout"), ("vdbl", "inout"), ("vtri", "inout"),
         ("vss", "inout")] + [(f"g{k}", "in") for k in range(1, 13)]
cell = PowerTrain("etagear_pt", ports, "folding Dickson power train with bootstrap drive")


def capacitor(name, top, bottom, farads, unit, why):
    """cap_cmim as m square units, with its bottom-plate load to vss."""
    count = round(farads / (unit * unit * MIM_DENSITY))
    cell.mim(name, top, bottom, w=f"{unit}u", l=f"{unit}u", m=count, why=why)
    cell.wire_load(f"CP{name[1:]}", bottom, f"{farads * PLATE_FRACTION:.3g}",
                   why="bottom plate, 0.5 % of the MIM")


def box(name, node, width, fingers, extra=0.0):
    """Isolation box for one switch, sized from its finger layout."""
    across = fingers * FINGER_PITCH + 2 * WELL_MARGIN + extra
    along = width / fingers + 2 * WELL_MARGIN
    cell.isolation(name, node, node, w=f"{across:.1f}u", l=f"{along:.1f}u",
                   why=f"{across:.0f} x {along:.0f} um, p-well and deep n-well on {node}")


# ----------------------------------------------------------------------------
# Flying capacitors
# ----------------------------------------------------------------------------
# C1 carries the charge of C2 and C3 together in 1/3 and 2/5, and C2 and C3
# each carry half of it, so 400/200/200 pF gives equal charge per farad there
# and in 1/2.
capacitor("C1", "n1t", "n1b", 400e-12, 70,
          "400 pF, carries the charge of C2 and C3")
capacitor("C2", "n2t", "n2b", 200e-12, 70,
          "200 pF, half of the C1 charge in 2/5")
capacitor("C3", "n3t", "n3b", 200e-12, 70,
          "200 pF, equal to C2 so both halve in 2/5")

for node, farads in (("n1t", "0.4p"), ("n1b", "0.4p"), ("n2t", "0.5p"), ("n2b", "0.5p"),
                     ("n3t", "0.3p"), ("n3b", "0.3p")):
    cell.wire_load(f"CW_{node}", node, farads, why="power wiring across the capacitor array")


# ----------------------------------------------------------------------------
# Power switches
# ----------------------------------------------------------------------------
SWITCH_WIDTH = 600
SUB_WIDTH = 400
FINGERS = 20

switches = [
    # name  drain   source  gate    width        why
    ("S1",  "vin",  "n1t",  "gs1",  SWITCH_WIDTH, "3.5 ohm at 2 V, input of every loop"),
    ("S2",  "vout", "n1b",  "gs2",  SWITCH_WIDTH, "3.5 ohm at 2 V, C1 to the output"),
    ("S3",  "n1b",  "vss",  "gs3",  SWITCH_WIDTH, "3.5 ohm at 2 V, C1 to ground"),
    ("S4",  "n1t",  "n2t",  "gs4",  SWITCH_WIDTH, "3.5 ohm at 2 V, stage link"),
    ("S5",  "n2t",  "vout", "gs5",  SWITCH_WIDTH, "3.5 ohm at 2 V, C2 top to the output"),
    ("S6",  "n2b",  "vss",  "gs6",  SWITCH_WIDTH, "3.5 ohm at 2 V, C2 to ground"),
    ("S7",  "vout", "n2b",  "gs7",  SWITCH_WIDTH, "3.5 ohm at 2 V, C2 bottom to the output"),
    ("S8",  "n2t",  "n3t",  "gs8",  SUB_WIDTH,    "5.2 ohm at 2 V, C3 takes half in 2/5"),
    ("S9",  "n2b",  "n3b",  "gs9",  SUB_WIDTH,    "5.2 ohm at 2 V, C3 takes half in 2/5"),
    ("S10", "n3t",  "n2b",  "gs10", SWITCH_WIDTH, "3.5 ohm at 2 V, full current in 2/3"),
    ("S11", "n3b",  "vss",  "gs11", SWITCH_WIDTH, "3.5 ohm at 2 V, full current in 2/3"),
    ("S12", "n1b",  "n2b",  "gs12", SWITCH_WIDTH, "5.2 ohm at 1.5 V, C1 link in 2/3 only"),
]
for name, drain, source, gate, width, why in switches:
    body = "vss" if source == "vss" or name == "S12" else source
    cell.nmos(name, drain, gate, source, body, w=f"{width}u", l="0.45u", ng=FINGERS,
              hv=True, why=why)

box("DI1", "n1t", SWITCH_WIDTH, FINGERS, LOGIC_STRIP)
box("DI2", "n1b", SWITCH_WIDTH, FINGERS, LOGIC_STRIP)
box("DI4", "n2t", SWITCH_WIDTH, FINGERS, LOGIC_STRIP)
box("DI5", "vout", SWITCH_WIDTH, FINGERS, LOGIC_STRIP)
box("DI7", "n2b", SWITCH_WIDTH, FINGERS, LOGIC_STRIP)
box("DI8", "n3t", SUB_WIDTH, FINGERS, LOGIC_STRIP)
box("DI9", "n3b", SUB_WIDTH, FINGERS, LOGIC_STRIP)
box("DI10", "n2b", SWITCH_WIDTH, FINGERS)


# ----------------------------------------------------------------------------
# Bootstrap rails
# ----------------------------------------------------------------------------
# One 600 um switch turn-on takes about 2.3 pC from its rail with its driver,
# so 16 pF keeps the droop near 0.15 V. b2t also refills b1t and b3t, and b2b
# refills b3b.
capacitor("CB1T", "b1t", "n1t", 16e-12, 40,
          "16 pF, S1 turn-on droops it 8 %")
capacitor("CB1B", "b1b", "n1b", 16e-12, 40,
          "16 pF, S2 turn-on droops it 8 %")
capacitor("CB2T", "b2t", "n2t", 48e-12, 40,
          "48 pF, S4 and the refill of b1t and b3t")
capacitor("CB2B", "b2b", "n2b", 40e-12, 40,
          "40 pF, S7 and S10 and the refill of b3b")
capacitor("CB3T", "b3t", "n3t", 12e-12, 40,
          "12 pF, S8 turn-on droops it 8 %")
capacitor("CB3B", "b3b", "n3b", 12e-12, 40,
          "12 pF, S9 turn-on droops it 8 %")
capacitor("CTRI", "vtri", "vout", 20e-12, 40,
          "20 pF, local charge for S5 and the vtri refills")

# Each refill PMOS has its source and n-well on the rail that is higher while
# its switch is open, and its gate is driven in that rail's domain.
refills = [
    # name   source  drain   switch  why
    ("MR1B", "vtri", "b1b",  "g2",   "refills b1b while S2 holds n1b at vout"),
    ("MR2B", "vtri", "b2b",  "g7",   "refills b2b while S7 holds n2b at vout"),
    ("MR2T", "b2t",  "vtri", "g5",   "refills b2t while S5 holds n2t at vout"),
    ("MR1T", "b1t",  "b2t",  "g4",   "refills b1t while S4 joins n1t to n2t"),
    ("MR3T", "b2t",  "b3t",  "g8",   "refills b3t while S8 joins n3t to n2t"),
    ("MR3B", "b2b",  "b3b",  "g9",   "refills b3b while S9 joins n3b to n2b"),
]
for name, source, drain, switch, why in refills:
    cell.pmos(name, drain, f"r{name[2:].lower()}", source, source, w="60u", l="0.4u", ng=6,
              hv=True, why=f"120 ohm, {why}")


# ----------------------------------------------------------------------------
# Complements of the gate signals
# ----------------------------------------------------------------------------
for k in range(1, 13):
    cell.pmos(f"MI{k}P", f"g{k}b", f"g{k}", "vdbl", "vdbl", w="10u", l="0.4u", hv=True,
              why="drives two 290 fF kicks in 0.1 ns")
    cell.nmos(f"MI{k}N", f"g{k}b", f"g{k}", "vss", "vss", w="5u", l="0.45u", hv=True,
              why="matches the PMOS edge")
    cell.wire_load(f"CW_g{k}", f"g{k}", "30f", why="kick bottom plates and 200 um of wiring")
    cell.wire_load(f"CW_g{k}b", f"g{k}b", "30f", why="kick bottom plates and 200 um of wiring")


# ----------------------------------------------------------------------------
# Level shifters
# ----------------------------------------------------------------------------
def level_shifter(prefix, gate, low, high, out, switch):
    """Capacitive level shifter from gk into the domain low..high.

    For a switch, out drives its gate and follows gk. Otherwise out drives a
    refill PMOS gate and is low while the switch is closed.
    """
    x, xb = f"{prefix}_x", f"{prefix}_xb"
    cell.mim(f"C{prefix}P", x, gate, w="14u", l="14u", why="290 fF kick, x moves 1.7 V")
    cell.mim(f"C{prefix}N", xb, f"{gate}b", w="14u", l="14u", why="290 fF kick on the other side")

    # The x side pulls down harder, so the latch wakes up open.
    cell.nmos(f"M{prefix}1", x, xb, low, low, w="2u", l="0.45u", hv=True,
              why="twice M2, latch powers up with x low")
    cell.nmos(f"M{prefix}2", xb, x, low, low, w="1u", l="0.45u", hv=True,
              why="weak, the kick overrides it")
    cell.pmos(f"M{prefix}3", x, xb, high, high, w="1u", l="0.4u", hv=True,
              why="weak, the kick overrides it")
    cell.pmos(f"M{prefix}4", xb, x, high, high, w="2u", l="0.4u", hv=True,
              why="twice M3, latch powers up with xb high")

    if not switch:
        cell.pmos(f"M{prefix}5", out, x, high, high, w="3u", l="0.4u", hv=True,
                  why="refill gate up in 0.25 ns")
        cell.nmos(f"M{prefix}6", out, x, low, low, w="1.5u", l="0.45u", hv=True,
                  why="refill gate down in 0.2 ns")
        return

    # The driver input y is set by x against xb, so a domain step that drags
    # both latch nodes the same way does not reach the switch gate.
    y, z = f"{prefix}_y", f"{prefix}_z"
    cell.nmos(f"M{prefix}5", y, x, low, low, w="32u", l="0.45u", ng=4, hv=True,
              why="pulls the 300 fF driver input down in 0.15 ns")
    cell.nmos(f"M{prefix}6", z, xb, low, low, w="12u", l="0.45u", ng=2, hv=True,
              why="overrides M8 and lowers z in 0.1 ns")
    cell.pmos(f"M{prefix}7", y, z, high, high, w="24u", l="0.4u", ng=2, hv=True,
              why="raises the driver input in 0.25 ns, M5 overrides it")
    cell.pmos(f"M{prefix}8", z, y, high, high, w="6u", l="0.4u", hv=True,
              why="shuts M7 off early, so the M5 fight is short")
    # S8 and S9 keep the full driver, because a smaller one loads y less and
    # would move their edges away from the other switches.
    cell.pmos(f"M{prefix}9", out, y, high, high, w="80u", l="0.4u", ng=8, hv=True,
              why="90 ohm, closes the switch in 0.3 ns while its source moves")
    cell.nmos(f"M{prefix}10", out, y, low, low, w="40u", l="0.45u", ng=4, hv=True,
              why="50 ohm, opens the switch in 0.2 ns")


# The ground switches get the same shifter on the static vss..vdbl domain, so
# their gates follow gk with the delay of the floating ones at every corner.
domains = {"n1t": "b1t", "n1b": "b1b", "n2t": "b2t", "n2b": "b2b",
           "n3t": "b3t", "n3b": "b3b", "vout": "vtri", "vss": "vdbl"}

drives = [
    # prefix  signal  domain   output   switch
    ("L1",    "g1",   "n1t",   "gs1",   True),
    ("L2",    "g2",   "n1b",   "gs2",   True),
    ("L3",    "g3",   "vss",   "gs3",   True),
    ("L4",    "g4",   "n2t",   "gs4",   True),
    ("L5",    "g5",   "vout",  "gs5",   True),
    ("L6",    "g6",   "vss",   "gs6",   True),
    ("L7",    "g7",   "n2b",   "gs7",   True),
    ("L8",    "g8",   "n3t",   "gs8",   True),
    ("L9",    "g9",   "n3b",   "gs9",   True),
    ("L10",   "g10",  "n2b",   "gs10",  True),
    ("L11",   "g11",  "vss",   "gs11",  True),
    ("L12",   "g12",  "vss",   "gs12",  True),
    ("R1B",   "g2",   "vout",  "r1b",   False),
    ("R2B",   "g7",   "vout",  "r2b",   False),
    ("R2T",   "g5",   "n2t",   "r2t",   False),
    ("R1T",   "g4",   "n1t",   "r1t",   False),
    ("R3T",   "g8",   "n2t",   "r3t",   False),
    ("R3B",   "g9",   "n2b",   "r3b",   False),
]
for prefix, signal, domain, out, switch in drives:
    level_shifter(prefix, signal, domain, domains[domain], out, switch)
    cell.wire_load(f"CW_{out}", out, "20f" if switch else "10f",
                   why="driver to gate, 100 um run" if switch else "driver to gate, 50 um run")


# ----------------------------------------------------------------------------
# Switch table
# ----------------------------------------------------------------------------
cell.note("""Switch table. Source level in Vout at phase 1 / phase 2 (- open, both numbers when closed in both phases).
Every gate is driven through the same level shifter, S3 S6 S11 S12 from the vss..vdbl domain.
Resistance at 2 V drive (S12 1.5 V), 50 mV across, from a DC run of the device alone at tt, ss_cold and ff_hot.

switch  between      source  1/3     1/2     2/5     2/3     drive rail   width   tt    ss_cold  ff_hot
S1      vin  - n1t   n1t     3 / -   2 / -   2.5/ -  1.5/ -  b1t          600 um  3.5   3.1      4.1 ohm
S2      n1b  - vout  n1b     1 / -   1 / -   1 / -   1 / -   b1b          600 um  3.5   3.1      4.1 ohm
S3      n1b  - vss   vss     - / 0   - / 0   - / 0   - / -   vdbl         600 um  3.5   3.1      4.1 ohm
S4      n1t  - n2t   n2t     - / 2   2 / 1   - / 1.5 1.5/ 1  b2t          600 um  3.5   3.1      4.1 ohm
S5      n2t  - vout  vout    1 / -   - / 1   1 / -   - / 1   vtri         600 um  3.5   3.1      4.1 ohm
S6      n2b  - vss   vss     0 / -   - / 0   - / -   - / -   vdbl         600 um  3.5   3.1      4.1 ohm
S7      n2b  - vout  n2b     - / 1   1 / -   - / 1   1 / -   b2b          600 um  3.5   3.1      4.1 ohm
S8      n3t  - n2t   n3t     1 / 2   2 / 1   - / 1.5 1.5/ -  b3t          400 um  5.2   4.7      6.2 ohm
S9      n3b  - n2b   n3b     0 / 1   1 / 0   - / 1   1 / -   b3b          400 um  5.2   4.7      6.2 ohm
S10     n2b  - n3t   n2b     - / -   - / -   0.5/ -  - / 0.5 b2b          600 um  3.5   3.1      4.1 ohm
S11     n3b  - vss   vss     - / -   - / -   0 / -   - / 0   vdbl         600 um  3.5   3.1      4.1 ohm
S12     n1b  - n2b   vss     - / -   - / -   - / -   - / 0.5 vdbl         600 um  5.2   5.0      5.9 ohm""")


cell.write(Path(__file__).resolve().relative_to(Path(__file__).resolve().parents[2]))
