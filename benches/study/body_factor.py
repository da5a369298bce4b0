#!/usr/bin/env python3
"""VGS rise of one quad device with its source above the bulk, and the body factor fitted to it."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import sizing  # noqa: E402
from kit_ngspice import run_deck  # noqa: E402

BUILD = ROOT / "build" / "study" / "body_factor"


def deck(args):
    # The reference device sits where the gm/ID table was swept (VSB = 0, VDS =
    # TABLE_VDS), so the rise is what the sizing adds to the table's VGS.
    fingers = sizing.quad_fingers(args.width, args.finger)
    device = f"{sizing.QUAD_DEVICE} w={args.width:g}u l={args.length:g}u ng={fingers} m=1 rfmode=1"
    lines = [f"body_factor: VGS of one {sizing.QUAD_DEVICE} at VSB = {args.vsb:g} V and at VSB = 0", "",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27", "",
             f"Vs s 0 {args.vsb:g}", f"Vd d s {args.vds:g}", "Vg g s 0.3", f"X1 d g s 0 {device}",
             f"Vd0 d0 0 {sizing.TABLE_VDS:g}", "Vg0 g0 0 0.3", f"X2 d0 g0 0 0 {device}", "",
             ".control", "set num_threads=1",
             "dc vg 0.05 0.6 0.2m", "let id = -i(vd)", f"meas dc vgs_raised when id={args.current:g}",
             "reset",
             "dc vg0 0.05 0.6 0.2m", "let id0 = -i(vd0)", f"meas dc vgs_table when id0={args.current:g}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder):
    code, text = run_deck(folder, text)
    values = dict(re.findall(r"^(vgs_raised|vgs_table)\s*=\s*(\S+)", text, re.M))
    if code != 0 or len(values) != 2:
        raise RuntimeError(f"{folder / 'run.log'}: no VGS found")
    return float(values["vgs_raised"]), float(values["vgs_table"])


def main():
    # The defaults are the quad of the sizing that set GAMMA (24 x 1 um at 21.6 uA,
    # 0.64 V from drain to source), so a rerun reproduces that fit.
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--width", type=float, default=24.0, help="um")
    parser.add_argument("--length", type=float, default=1.0, help="um")
    parser.add_argument("--finger", type=float, default=2.0, help="finger width in um, one card of ng fingers")
    parser.add_argument("--current", type=float, default=21.6e-6, help="A")
    parser.add_argument("--vsb", type=float, default=0.29, help="V")
    parser.add_argument("--vds", type=float, default=0.64, help="V, of the raised device")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args()

    name = f"W{args.width:g}_L{args.length:g}_vsb{args.vsb:g}"
    raised, reference = run(deck(args), args.build / name)
    rise = raised - reference
    gamma = rise / (math.sqrt(sizing.TWO_PHI_F + args.vsb) - math.sqrt(sizing.TWO_PHI_F))
    print(f"# VGS {raised:.4f} V at VSB = {args.vsb:g} V, VDS = {args.vds:g} V")
    print(f"# VGS {reference:.4f} V at VSB = 0, VDS = {sizing.TABLE_VDS:g} V")
    print(f"# rise {rise * 1e3:.1f} mV, fit {gamma:.4f} with TWO_PHI_F = {sizing.TWO_PHI_F:g}, "
          f"cupel/sizing.py has {sizing.GAMMA:g}")
    print(f"GAMMA = {gamma:.2f}")


if __name__ == "__main__":
    main()
