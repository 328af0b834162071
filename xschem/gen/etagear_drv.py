# ----------------------------------------------------------------------------
# etagear_drv.py   pulse latch, non-overlap and switch drivers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from schematic import Cell

SWITCHES = range(1, 13)

ports = [(name, "in") for name in ("clk", "en", "run", "dp", "dn", "half", "chg")]
ports += [(f"p1_{k}", "in") for k in SWITCHES]
ports += [(f"p2_{k}", "in") for k in SWITCHES]
ports += [(f"g{k}", "out") for k in SWITCHES]
ports += [(name, "out") for name in ("clkc", "clk16", "vclk", "nomiss")]
ports += [(name, "inout") for name in ("vdd", "vdbl", "vss")]

cell = Cell("etagear_drv", ports, "pulse latch, non-overlap and switch drivers")

N = dict(w="0.3u", l="0.13u")
P = dict(w="0.6u", l="0.13u")

# sizes
BLANK_L = "0.75u"
GATE_WN = "1.2u"
REPLICA_LOAD = "100f"

# Driver size. Every channel drives one or two capacitively coupled level
# shifters in the power train (0.35 to 0.7 pF), whose kick needs a full vdbl
# step in about 0.3 ns, so all twelve channels are alike.
CHANNEL = dict(na="8u", nb="4u", pa="2u", pa_l="0.4u", pb="0.3u", pb_l="1u", gate_p="1.2u",
               pre_n="3u", pre_ln="0.45u", pre_p="8u", pre_lp="0.4u",
               out_n="20u", ng_n=4, out_p="56u", ng_p=8,
               why_pa="fast rise of v into the first stage",
               why_pre="drives the 130 fF final-stage gate",
               why_out="0.7 pF of level-shifter kick, 0.3 ns edges at tt")


# ----------------------------------------------------------------------------
# Gate builders
# ----------------------------------------------------------------------------

def inverter(name, a, y, n=N, p=P, supply="vdd", hv=False, why=""):
    cell.nmos(f"{name}N", y, a, "vss", "vss", hv=hv, why=why, **n)
    cell.pmos(f"{name}P", y, a, supply, supply, hv=hv, why=why, **p)


def nand(name, inputs, y, n=N, p=P, why=""):
    node = "vss"
    for index, a in enumerate(inputs):
        drain = y if index == len(inputs) - 1 else f"{name}_s{index}"
        cell.nmos(f"{name}N{index}", drain, a, node, "vss", why=why, **n)
        node = drain
    for index, a in enumerate(inputs):
        cell.pmos(f"{name}P{index}", y, a, "vdd", "vdd", why=why, **p)


def nor(name, inputs, y, n=N, p=P, why=""):
    node = "vdd"
    for index, a in enumerate(inputs):
        drain = y if index == len(inputs) - 1 else f"{name}_s{index}"
        cell.pmos(f"{name}P{index}", drain, a, node, "vdd", why=why, **p)
        node = drain
    for index, a in enumerate(inputs):
        cell.nmos(f"{name}N{index}", y, a, "vss", "vss", why=why, **n)


def toggle(name, clock, out_n, why=""):
    """Single-phase (TSPC) divide-by-two on the rising edge of clock."""
    first, second = f"{name}_n1", f"{name}_n2"
    cell.pmos(f"{name}P1", f"{name}_x1", out_n, "vdd", "vdd", why=why, **P)
    cell.pmos(f"{name}P2", first, clock, f"{name}_x1", "vdd", why=why, **P)
    cell.nmos(f"{name}N3", first, out_n, "vss", "vss", why=why, **N)
    cell.pmos(f"{name}P4", second, clock, "vdd", "vdd", why=why, w="0.3u", l="0.13u")
    cell.nmos(f"{name}N5", second, first, f"{name}_x2", "vss", why=why, **N)
    cell.nmos(f"{name}N6", f"{name}_x2", clock, "vss", "vss", why=why, **N)
    cell.pmos(f"{name}P7", out_n, second, "vdd", "vdd", why=why, **P)
    cell.nmos(f"{name}N8", out_n, clock, f"{name}_x3", "vss", why=why, **N)
    cell.nmos(f"{name}N9", f"{name}_x3", second, "vss", "vss", why=why, **N)


def driver(name, gate_n, out, size, replica=False):
    """Level shifter to vdbl and output stages. The right input is source
    driven from gate_n, so one polarity of the gating output serves both
    sides. The v side is the faster one and feeds the output stages."""
    u, v, drive_n = f"{name}_u", f"{name}_v", f"{name}_drive_n"
    cell.nmos(f"{name}NA", v, gate_n, "vss", "vss", hv=True, w=size["na"], l="0.45u",
              why="beats the v-side PMOS by 3 at ss_cold")
    cell.nmos(f"{name}NB", u, "vdd", gate_n, "vss", hv=True, w=size["nb"], l="0.45u",
              why="source driven, on while gate_n is low")
    cell.pmos(f"{name}PA", v, u, "vdbl", "vdbl", hv=True, w=size["pa"], l=size["pa_l"],
              why=size["why_pa"])
    cell.pmos(f"{name}PB", u, v, "vdbl", "vdbl", hv=True, w=size["pb"], l=size["pb_l"],
              why="weak, so NB pulls u low at 1.08 V of gate drive")
    inverter(f"{name}A", v, drive_n, n=dict(w=size["pre_n"], l=size["pre_ln"]),
             p=dict(w=size["pre_p"], l=size["pre_lp"]), supply="vdbl", hv=True, why=size["why_pre"])
    if replica:
        return drive_n
    cell.nmos(f"{name}BN", out, drive_n, "vss", "vss", hv=True, w=size["out_n"], l="0.45u",
              ng=size["ng_n"], why=size["why_out"])
    cell.pmos(f"{name}BP", out, drive_n, "vdbl", "vdbl", hv=True, w=size["out_p"], l="0.4u",
              ng=size["ng_p"], why=size["why_out"])


# ----------------------------------------------------------------------------
# Clock buffers
# ----------------------------------------------------------------------------

inverter("XCK1", "clk", "clk_n", n=dict(w="0.6u", l="0.13u"), p=dict(w="1.2u", l="0.13u"),
         why="one 50 ohm source load, drives 12 fF")
inverter("XCK2", "clk_n", "clk_buf", n=dict(w="0.8u", l="0.13u"), p=dict(w="1.6u", l="0.13u"),
         why="internal clock, 15 fF in 60 ps")
inverter("XCK3", "clk_n", "clkc", n=dict(w="0.8u", l="0.13u"), p=dict(w="1.6u", l="0.13u"),
         why="15 fF comparator clock in 60 ps")
cell.wire_load("CW1", "clk_buf", "8f", why="runs to blank, set gate and delay line")

# ----------------------------------------------------------------------------
# Divider by 16
# ----------------------------------------------------------------------------
# A ripple counter on falling clk edges. Each stage toggles when the stage
# before it falls, so count3_n rises on the falling edge that ends state 0111.

clock = "clk_n"
for stage in range(4):
    toggle(f"XD{stage}", clock, f"count{stage}_n", why="minimum TSPC stage, 0.2 uA at 100 MHz")
    clock = f"count{stage}_n"
inverter("XD4", "count3_n", "clk16", why="5 fF logic clock")
inverter("XD5", "clk16", "vclk", n=dict(w="0.6u", l="0.13u"), p=dict(w="1.2u", l="0.13u"),
         why="15 fF Vin comparator clock")

# ----------------------------------------------------------------------------
# Pattern change inhibit
# ----------------------------------------------------------------------------
# State 0111 lasts from the falling edge before the rising edge that starts
# the inhibited cycle to the falling edge where clk16 rises, so it covers the
# whole high half in which dp can set the latch.

nor("XI1", ["count0_n", "count1_n", "count2_n"], "ones", why="static decode, not timing critical")
nand("XI2", ["chg", "count3_n", "ones"], "inhibit_n", why="static decode, not timing critical")

# ----------------------------------------------------------------------------
# Blank
# ----------------------------------------------------------------------------

LATE_N = dict(w="0.15u", l=BLANK_L)
LATE_P = dict(w="0.3u", l=BLANK_L)
inverter("XB1", "clk_buf", "late1", n=LATE_N, p=LATE_P, why="blank width, three slow stages")
inverter("XB2", "late1", "late2", n=LATE_N, p=LATE_P, why="blank width")
inverter("XB3", "late2", "clk_late_n", n=LATE_N, p=LATE_P, why="blank width")
nand("XB4", ["clk_buf", "clk_late_n"], "blank_rise_n", why="blank after each rising edge")
nand("XB5", ["half", "clk_n"], "blank_fall_n", why="half pulses end with clk high")
nand("XB6", ["en", "blank_rise_n", "blank_fall_n"], "reset",
     n=dict(w="0.6u", l="0.13u"), p=dict(w="0.6u", l="0.13u"), why="fast reset of the latch")

# ----------------------------------------------------------------------------
# Fire latch
# ----------------------------------------------------------------------------
# fire = not(reset or (set_n and fire_n)), so reset wins over set.

nand("XS1", ["dp", "clk_buf", "run", "inhibit_n"], "set_n",
     n=dict(w="0.6u", l="0.13u"), p=dict(w="0.4u", l="0.13u"), why="four-high stack, 60 ps fall")
cell.nmos("XL1N0", "fire", "reset", "vss", "vss", w="0.6u", l="0.13u", why="reset wins over set")
cell.nmos("XL1N1", "fire", "set_n", "fire_s", "vss", w="0.3u", l="0.13u", why="hold low")
cell.nmos("XL1N2", "fire_s", "fire_n", "vss", "vss", w="0.3u", l="0.13u", why="hold low")
cell.pmos("XL1P0", "fire_p", "reset", "vdd", "vdd", w="1.2u", l="0.13u", why="set in 60 ps")
cell.pmos("XL1P1", "fire", "set_n", "fire_p", "vdd", w="1.2u", l="0.13u", why="set in 60 ps")
cell.pmos("XL1P2", "fire", "fire_n", "fire_p", "vdd", w="0.3u", l="0.13u", why="hold high")
inverter("XL2", "fire", "fire_n", why="feedback and phase latch clock")

# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------
# next2 is set during a phase 1 pulse and cleared during a phase 2 pulse.
# phase2 follows next2 only while fire is low, so it flips at the end of the
# pulse and never during one.

nor("XP1", ["fire2", "next2_n"], "next2", p=dict(w="1.2u", l="0.13u"), why="overrides the keeper at ss_cold")
nor("XP2", ["fire1", "next2"], "next2_n", why="minimum SR latch")
cell.nmos("XP3N", "next2", "fire_n", "phase2", "vss", w="0.6u", l="0.13u", why="transparent while fire is low")
cell.pmos("XP3P", "next2", "fire", "phase2", "vdd", w="0.6u", l="0.13u", why="transparent while fire is low")
inverter("XP4", "phase2", "phase1", why="drives two gates")
inverter("XP5", "phase1", "phase2", n=dict(w="0.15u", l="2u"), p=dict(w="0.15u", l="2u"),
         why="weak keeper, a fifth of the pass path at ss_cold")

# ----------------------------------------------------------------------------
# Non-overlap
# ----------------------------------------------------------------------------
# Each phase has a replica of a channel driver up to its final stage.
# The replica's drive_n node is at vdbl while that phase is off, and it
# enables the other phase through an hv pair inside that phase's NAND.

for phase, other in ((1, 2), (2, 1)):
    cell.nmos(f"XF{phase}N0", f"fire{phase}_n", f"XR{other}_drive_n", f"fire{phase}_s0", "vss", hv=True,
              w="2u", l="0.45u", why="hv, its gate swings to vdbl")
    cell.nmos(f"XF{phase}N1", f"fire{phase}_s0", f"phase{phase}", f"fire{phase}_s1", "vss",
              w="1.2u", l="0.13u", why="three-high stack")
    cell.nmos(f"XF{phase}N2", f"fire{phase}_s1", "fire", "vss", "vss",
              w="1.2u", l="0.13u", why="three-high stack")
    cell.pmos(f"XF{phase}P0", f"fire{phase}_n", f"XR{other}_drive_n", "vdd", "vdd", hv=True,
              w="0.5u", l="0.4u", why="hv, its gate swings to vdbl")
    cell.pmos(f"XF{phase}P1", f"fire{phase}_n", f"phase{phase}", "vdd", "vdd", **P, why="minimum, fire_n rise is not critical")
    cell.pmos(f"XF{phase}P2", f"fire{phase}_n", "fire", "vdd", "vdd", **P, why="minimum, fire_n rise is not critical")
    inverter(f"XF{phase}B", f"fire{phase}_n", f"fire{phase}",
             n=dict(w="3u", l="0.13u"), p=dict(w="6u", l="0.13u"), why="12 gating gates and wire, 60 fF")
    cell.wire_load(f"CF{phase}", f"fire{phase}", "20f", why="runs past all 12 channels")

    # replica driver of this phase
    inverter(f"XR{phase}I", f"fire{phase}", f"replica{phase}_n", n=dict(w=GATE_WN, l="0.13u"),
             p=dict(w="0.6u", l="0.13u"), why="as the channel gating gate")
    free = driver(f"XR{phase}", f"replica{phase}_n", None, CHANNEL, replica=True)
    cell.wire_load(f"CR{phase}", free, REPLICA_LOAD, why="part of a final-stage gate, gap 1.1 ns at tt")

# ----------------------------------------------------------------------------
# Miss latch
# ----------------------------------------------------------------------------
# clear is a pulse from about 0.6 to 1.8 ns after clk16 rises. dn is low then
# because clk is low, and the logic has sampled nomiss on the edge itself.

inverter("XM1", "clk16", "clk16_late_n", n=dict(w="0.15u", l="2u"), p=dict(w="0.15u", l="2u"),
         why="0.6 ns hold after clk16")
inverter("XM2", "clk16_late_n", "clk16_late", n=dict(w="0.15u", l="2u"), p=dict(w="0.15u", l="1u"),
         why="clear width")
nor("XM3", ["clk16_late_n", "clk16_late"], "clear", why="edge pulse")
nor("XM4", ["clear", "nomiss"], "missed", why="minimum SR latch")
nor("XM5", ["dn", "missed"], "nomiss", why="5 fF logic input")

# ----------------------------------------------------------------------------
# Switch channels
# ----------------------------------------------------------------------------
# g = (p1 and p2) or (fire1 and p1) or (fire2 and p2), which is
# (p1 or fire2) and (p2 or fire1) because fire1 and fire2 are never both high.

for k in SWITCHES:
    size = CHANNEL
    gate_n = f"gate{k}_n"
    cell.nmos(f"XG{k}N0", gate_n, f"p1_{k}", f"gate{k}_a", "vss", w=GATE_WN, l="0.13u", why="sinks the level shifter")
    cell.nmos(f"XG{k}N1", gate_n, "fire2", f"gate{k}_a", "vss", w=GATE_WN, l="0.13u", why="sinks the level shifter")
    cell.nmos(f"XG{k}N2", f"gate{k}_a", f"p2_{k}", "vss", "vss", w=GATE_WN, l="0.13u", why="sinks the level shifter")
    cell.nmos(f"XG{k}N3", f"gate{k}_a", "fire1", "vss", "vss", w=GATE_WN, l="0.13u", why="sinks the level shifter")
    cell.pmos(f"XG{k}P0", f"gate{k}_b", f"p1_{k}", "vdd", "vdd", w=size["gate_p"], l="0.13u", why="two-high, 0.2 ns rise is enough")
    cell.pmos(f"XG{k}P1", gate_n, "fire2", f"gate{k}_b", "vdd", w=size["gate_p"], l="0.13u", why="two-high, 0.2 ns rise is enough")
    cell.pmos(f"XG{k}P2", f"gate{k}_c", f"p2_{k}", "vdd", "vdd", w=size["gate_p"], l="0.13u", why="two-high, 0.2 ns rise is enough")
    cell.pmos(f"XG{k}P3", gate_n, "fire1", f"gate{k}_c", "vdd", w=size["gate_p"], l="0.13u", why="two-high, 0.2 ns rise is enough")

    driver(f"XLS{k}", gate_n, f"g{k}", size)

cell.write("xschem/gen/etagear_drv.py")
