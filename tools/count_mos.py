# ----------------------------------------------------------------------------
# count_mos.py   MOS instances of a bench, kit cells included
# ----------------------------------------------------------------------------
"""Counts the MOS instances that one ngspice run of a bench simulates.

    python3 tools/count_mos.py TOP NETLIST [NETLIST ...]

TOP is the subcircuit of the bench's device under test (etagear). Every
subcircuit call is expanded through the given netlists, so the transistors
inside kit standard cells count too. An instance with m or ng counts once,
as ngspice simulates it once. A subcircuit that no file defines fails.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE_MODELS = {"cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic", "rhigh", "rppd", "rsil",
                  "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "isolbox", "ntap1", "ptap1",
                  "sg13_hv_svaricap"}


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        name = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1].lower()
                subcircuits[name] = []
            elif keyword == ".ends":
                name = None
            elif name is not None and keyword.startswith("x"):
                nodes = [field for field in fields[1:] if "=" not in field]
                subcircuits[name].append(nodes[-1].lower())
    return subcircuits


def count(subcircuits, name, memo):
    if name in MOS_MODELS:
        return 1
    if name in PASSIVE_MODELS:
        return 0
    if name not in subcircuits:
        raise KeyError(f"no definition of subcircuit {name}")
    if name not in memo:
        memo[name] = sum(count(subcircuits, child, memo) for child in subcircuits[name])
    return memo[name]


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    subcircuits = read_subcircuits(argv[2:])
    memo = {}
    try:
        total = count(subcircuits, argv[1].lower(), memo)
    except KeyError as error:
        print(f"count_mos: {error}", file=sys.stderr)
        return 1
    for child in sorted(set(subcircuits[argv[1].lower()])):
        print(f"{child:24s} {count(subcircuits, child, memo):5d} each")
    print(f"total = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
