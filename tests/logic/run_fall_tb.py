#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_fall_tb.py   Icarus run of the ratio logic fall testbench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "ratio_sel.sv", ROOT / "tests" / "logic" / "ratio_sel_fall_tb.sv"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_tb"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "ratio_sel_fall_tb.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)])
    if build.returncode != 0:
        print("iverilog failed", file=sys.stderr)
        return 1

    # the testbench prints its tallies and the figure, and stops with a
    # non-zero status on any failure
    return subprocess.run(["vvp", "-n", str(image)]).returncode


if __name__ == "__main__":
    sys.exit(main())
