#!/usr/bin/env python3
"""Resistance and capacitance of the squarer's output nodes in a burst run, and 2.2 R C from them."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

FREQ = 10e6


def deck(run):
    """The run's deck up to its control block, with a differential AC current into OUTP and OUTN."""
    text = (run / "run.sp").read_text()
    head = text.split("\n.control", 1)[0]
    return head + f"""
IOUTP 0 OUTP dc 0 ac 1
IOUTN OUTN 0 dc 0 ac 1
.control
ac lin 1 {FREQ:g} {FREQ:g}
let y = 2 / (v(outp) - v(outn))
print real(y) imag(y)
.endc
.end
"""


def measure(run, build):
    build.mkdir(parents=True, exist_ok=True)
    (build / "run.sp").write_text(deck(run))
    (build / "cells.spice").write_text((run / "cells.spice").read_text())
    # the kit's OSDI models load through the sign-off run's init file
    (build / ".spiceinit").write_text((run.parents[2] / "spice" / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=build, capture_output=True, text=True)
    values = {}
    for name in ("real", "imag"):
        match = re.search(rf"^{name}\(y\)\s*=\s*(\S+)", result.stdout, re.M)
        if result.returncode != 0 or not match:
            raise RuntimeError(f"ngspice gave no {name}(y) in {build}:\n{result.stdout[-2000:]}{result.stderr}")
        values[name] = float(match.group(1))
    resistance = 1 / values["real"]
    capacitance = values["imag"] / (2 * math.pi * FREQ)
    return resistance, capacitance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="burst run folders of a sign-off run")
    parser.add_argument("--build", type=Path, default=Path("build/scratch/output_node"))
    args = parser.parse_args()
    print(f"{'run':24s} {'R kohm':>8s} {'C pF':>8s} {'2.2 R C ns':>11s}")
    for run in args.runs:
        resistance, capacitance = measure(run, args.build / run.name)
        print(f"{run.name:24s} {resistance / 1e3:8.3f} {capacitance * 1e12:8.4f} "
              f"{2.2 * resistance * capacitance * 1e9:11.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
