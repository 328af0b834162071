# ----------------------------------------------------------------------------
# quiescent.py   zero-load current of the converter and its logic
# ----------------------------------------------------------------------------
"""Runs the two decks of the quiescent figure and prints it.

    python3 -m etagear.quiescent

The converter deck (benches/quiescent.sp) carries the co-simulated logic, so
it stays within the converter benches' device budget. The logic's own supply
current comes from its gate-level netlist in a second deck
(benches/logic_current.sp), clocked as in the converter, and is added. Both
decks start from signoff's header and cell netlist ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST) and run in $SIGNOFF_DIR.
"""

import os
import subprocess
import sys
from pathlib import Path

from etagear import measure, post

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def deck_text(source, header, netlist, root, kit_cells):
    """A bench deck with signoff's header and netlist in place of its title."""
    lines = Path(source).read_text().replace("$ROOT", str(root)).splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    return "\n".join(head + lines[1:]) + "\n"


def run_deck(folder, name, text):
    (folder / name).write_text(text)
    log = folder / name.replace(".sp", ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    return log.read_text()


def logic_current(log):
    """The logic deck's 'logic_ua = value' line."""
    for line in log.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[0] == "logic_ua" and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                break
    raise measure.MeasureError("the logic deck printed no logic_ua")


def run_folder():
    """The run folder, signoff's header and netlist and the kit's cell SPICE.

    The kit's .spiceinit is copied into the folder, so the decks run there
    load the kit's device models. A missing variable raises KeyError.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kit_cells = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    spiceinit = kit_cells.parents[3] / "libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    return folder, header, netlist, kit_cells


def main():
    try:
        folder, header, netlist, kit_cells = run_folder()
    except KeyError as error:
        print(f"quiescent: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        run_deck(folder, "quiescent.sp", deck_text(root / "benches/quiescent.sp", header, netlist, root, kit_cells))
        figures = post.quiescent(post.read_record(folder / "quiescent.txt"))
        log = run_deck(folder, "logic_current.sp",
                       deck_text(root / "benches/logic_current.sp", header, netlist, root, kit_cells))
        logic = logic_current(log)
    except measure.MeasureError as error:
        print(f"quiescent: {error}", file=sys.stderr)
        return 1
    figures["converter_ua"] = figures.pop("iq_ua")
    figures["logic_ua"] = logic
    figures["iq_ua"] = figures["converter_ua"] + logic
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
