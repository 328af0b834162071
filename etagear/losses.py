# ----------------------------------------------------------------------------
# losses.py   supply split of the converter at 2 mA
# ----------------------------------------------------------------------------
"""Runs benches/losses.sp on a probed copy of the top level and prints the split.

    python3 -m etagear.losses

Every block instance of the top level gets a zero-volt source in each of its
pins on vin, vdd, vdbl and vtri, so the deck records what each block draws
from each rail. The doubler's own outputs stay unprobed, because a node
joined only to sources cannot take the start state's .ic. The overhead is the power drawn from vin and vdd beyond the
ideal input power of the ratio in use (vin times the conversion ratio times
the load current), averaged over whole periods of the phase-1 pulses, and is
also given per pulse of either phase.
"""

import sys
from pathlib import Path

import numpy as np

from etagear import measure, post
from etagear.quiescent import deck_text, run_deck, run_folder

TOP = "spice/etagear.spice"
PROBED_NETS = ("vin", "vdd", "vdbl", "vtri")
RAIL_SOURCES = {"vdbl": "xdbl", "vtri": "xdbl"}
CONVERSION_RATIOS = {0: 2 / 3, 1: 1 / 2, 2: 2 / 5, 3: 1 / 3}
WINDOW = (0.9e-6, 2.08e-6)


# ----------------------------------------------------------------------------
# Probed top level
# ----------------------------------------------------------------------------

def instance_lines(lines):
    """Top-level lines with continuations joined, comments kept apart."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined and not joined[-1].startswith("*"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def probe_top(text):
    """The top level with each block's supply pins behind zero-volt sources.

    Returns the probed text and the names of the probe sources.
    """
    probes = []
    out = []
    for line in instance_lines(text.splitlines()):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "=" in line:
            out.append(line)
            continue
        instance = fields[0].lower()
        nodes = fields[1:-1]
        added = []
        for position, node in enumerate(nodes):
            if node in PROBED_NETS and RAIL_SOURCES.get(node) != instance:
                name = f"vp_{instance[1:]}_{node}"
                nodes[position] = f"{node}_{instance[1:]}"
                added.append(f"{name} {node} {nodes[position]} 0")
                probes.append(name)
        out.append(" ".join([fields[0]] + nodes + [fields[-1]]))
        out.extend(added)
    if not probes:
        raise measure.MeasureError("the top level has no block on vin, vdd, vdbl or vtri")
    return "\n".join(out) + "\n", probes


# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------

def split(record, probes):
    time = post.column(record, "time")
    vdd = measure.average(time, post.column(record, "v(vdd)"), time[0], time[-1])
    edges = measure.crossings(time, post.column(record, "v(xdut.g1)"), vdd, rising=True)
    edges = edges[(edges >= WINDOW[0]) & (edges <= WINDOW[1])]
    if edges.size < 3:
        raise measure.MeasureError("fewer than two whole pulse periods in the window")
    start, stop = float(edges[0]), float(edges[-1])
    span = stop - start
    code = post.ratio_code(record, time, start, stop, vdd)
    rails = {"vin": "v(vin)", "vdd": "v(vdd)", "vdbl": "v(xdut.vdbl)", "vtri": "v(xdut.vtri)"}

    fired = measure.crossings(time, post.column(record, "v(xdut.xdrv.fire)"), vdd / 2, rising=True)
    fired = fired[(fired >= start) & (fired < stop)]
    figures = {"pulses_per_us": fired.size / span * 1e-6, "ratio_code": code}
    for probe in probes:
        net = probe.split("_")[-1]
        current = post.column(record, f"i(v.xdut.{probe})")
        power = measure.average(time, post.column(record, rails[net]) * current, start, stop)
        figures[f"{probe[3:]}_ua"] = 1e6 * measure.average(time, current, start, stop)
        figures[f"{probe[3:]}_uw"] = 1e6 * power

    vin = post.column(record, "v(vin)")
    load = post.column(record, "i(vmload)")
    vout = post.column(record, "v(vout)")
    drawn = (measure.average(time, vin * post.column(record, "i(vmvin)"), start, stop)
             + measure.average(time, post.column(record, "v(vdd)") * post.column(record, "i(vmvdd)"), start, stop))
    ideal = CONVERSION_RATIOS[code] * measure.average(time, vin * load, start, stop)
    stored = 0.5 * post.OUTPUT_CAPACITANCE * float(np.diff(np.interp([start, stop], time, vout) ** 2)[0]) / span
    figures["load_uw"] = 1e6 * (measure.average(time, vout * load, start, stop) + stored)
    figures["headroom_uw"] = 1e6 * ideal - figures["load_uw"]
    figures["overhead_uw"] = 1e6 * (drawn - ideal)
    figures["pulse_energy_pj"] = figures["overhead_uw"] / figures["pulses_per_us"]
    return figures


def main():
    try:
        folder, header, netlist, kit_cells = run_folder()
    except KeyError as error:
        print(f"losses: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        probed, probes = probe_top((root / TOP).read_text())
        (folder / "etagear_probed.spice").write_text(probed)
        deck = deck_text(root / "benches/losses.sp", header, netlist, root, kit_cells)
        deck = deck.replace("PROBES", " ".join(f"i(v.xdut.{probe})" for probe in probes))
        run_deck(folder, "losses.sp", deck)
        figures = split(post.read_record(folder / "losses.txt"), probes)
    except measure.MeasureError as error:
        print(f"losses: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
