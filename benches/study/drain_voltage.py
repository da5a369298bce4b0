#!/usr/bin/env python3
"""How ID'', gds/ID and the carrier input capacitance of one quad device move with VDS, printed as DRAIN_SLOPES."""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import sizing  # noqa: E402
from kit_ngspice import run_deck  # noqa: E402

BUILD = ROOT / "build" / "study" / "drain_voltage"

# operating point, as in rf_input.py
CURRENT = 20e-6
VSB = 0.3
DRAIN_VOLTAGES = [round(0.55 + 0.05 * step, 2) for step in range(11)]
CARRIER = 4.2e9
SWEEP_STEP = 0.5e-3
FIT_POINTS = 12


def device_line(name, drain, gate, args):
    fingers = sizing.quad_fingers(args.width, args.finger)
    return (f"{name} {drain} {gate} s 0 {sizing.QUAD_DEVICE} w={args.width:g}u l={args.length:g}u ng={fingers} "
            "m=1 rfmode=1")


def header(title, process, temp):
    return [title, "", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp:g}", ".options reltol=1e-7", "",
            f"Vs s 0 {VSB:g}"]


def sweep_deck(process, temp, args):
    lines = header(f"drain_voltage sweep: {sizing.QUAD_DEVICE} at {process}, {temp:g} C", process, temp)
    lines.append(f"Vg g 0 {VSB + 0.2:g}")
    for index, vds in enumerate(DRAIN_VOLTAGES):
        lines += [device_line(f"X{index}", f"d{index}", "g", args), f"Vd{index} d{index} 0 {VSB + vds:g}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale",
              f"dc vg {VSB + 0.05:g} {VSB + 0.45:g} {SWEEP_STEP:g}"]
    lines += [f"let i{index} = -i(vd{index})" for index in range(len(DRAIN_VOLTAGES))]
    lines += ["wrdata sweep.txt " + " ".join(f"i{index}" for index in range(len(DRAIN_VOLTAGES))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_deck(process, temp, gates, args):
    # Each device has its own gate source, so one AC run gives every input current.
    lines = header(f"drain_voltage point: {sizing.QUAD_DEVICE} at {process}, {temp:g} C", process, temp)
    for index, (vds, gate) in enumerate(zip(DRAIN_VOLTAGES, gates)):
        lines += [f"Vg{index} g{index} 0 dc {gate:.9g} ac 1", device_line(f"X{index}", f"d{index}", f"g{index}", args),
                  f"Vd{index} d{index} 0 {VSB + vds:g}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for index in range(len(DRAIN_VOLTAGES)):
        for quantity in ("ids", "gds"):
            lines.append(f"print @n.x{index}.nsg13_lv_nmos[{quantity}]")
    lines.append(f"ac lin 1 {CARRIER:g} {CARRIER:g}")
    for index in range(len(DRAIN_VOLTAGES)):
        lines += [f"let z{index} = -1/i(vg{index})", f"let cin{index} = -1/(2*pi*{CARRIER:g}*imag(z{index}))",
                  f'echo "cin {index} $&cin{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    code, log = run_deck(folder, text, name, fresh=False)
    if code != 0:
        raise RuntimeError(f"{folder / name}.log: ngspice failed")
    return log


def curvature(gates, current):
    """VGS and ID'' where the swept current crosses CURRENT, from a cubic in ln ID."""
    if not current[0] < CURRENT < current[-1]:
        raise RuntimeError(f"the sweep does not cross {CURRENT * 1e6:g} uA")
    index = int(numpy.searchsorted(current, CURRENT))
    window = slice(index - FIT_POINTS, index + FIT_POINTS)
    centre = gates[index]
    fit = numpy.polyfit(gates[window] - centre, numpy.log(current[window]), 3)
    roots = numpy.roots(numpy.polyadd(fit, [0, 0, 0, -math.log(CURRENT)]))
    offset = min((root.real for root in roots if abs(root.imag) < 1e-9), key=abs)
    slope = numpy.polyval(numpy.polyder(fit), offset)
    bend = numpy.polyval(numpy.polyder(fit, 2), offset)
    return centre + offset, CURRENT * (slope ** 2 + bend)


def corner_figures(process, temp, args):
    folder = args.build / f"{process}_{temp:g}"
    if folder.exists():
        shutil.rmtree(folder)
    run(sweep_deck(process, temp, args), folder, "sweep")
    data = numpy.loadtxt(folder / "sweep.txt")
    gates, bends = [], []
    for index in range(len(DRAIN_VOLTAGES)):
        gate, bend = curvature(data[:, 0], data[:, 1 + index])
        gates.append(gate)
        bends.append(bend)

    text = run(point_deck(process, temp, gates, args), folder, "point")
    op = {(int(index), quantity): float(value) for index, quantity, value in
          re.findall(r"^@n\.x(\d+)\.nsg13_lv_nmos\[(\w+)\]\s*=\s*(\S+)", text, re.M)}
    inputs = {int(index): float(value) for index, value in re.findall(r"^cin (\d+) (\S+)", text, re.M)}
    count = len(DRAIN_VOLTAGES)
    if len(op) != 2 * count or len(inputs) != count:
        raise RuntimeError(f"{folder / 'point.log'}: {len(op)} of {2 * count} operating values and "
                           f"{len(inputs)} of {count} input capacitances found")
    conductance = [op[(index, "gds")] / op[(index, "ids")] for index in range(count)]
    capacitance = [inputs[index] for index in range(count)]

    # straight line in ln of each figure against VDS
    fits = [numpy.polyfit(DRAIN_VOLTAGES, numpy.log(values), 1) for values in (bends, conductance, capacitance)]
    worst = max(float(numpy.max(numpy.abs(numpy.polyval(fit, DRAIN_VOLTAGES) - numpy.log(values))))
                for fit, values in zip(fits, (bends, conductance, capacitance)))
    return tuple(float(fit[0]) for fit in fits), worst, bends, conductance, capacitance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--width", type=float, default=120.0, help="um")
    parser.add_argument("--length", type=float, default=1.0, help="um")
    parser.add_argument("--finger", type=float, default=2.0, help="finger width in um, one card of ng fingers")
    parser.add_argument("--spec", type=Path, default=sizing.SPEC)
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args()

    pairs = sorted({(corner.process, corner.temp) for corner in sizing.read_spec(args.spec).corners})
    print(f"# {args.width:g} x {args.length:g} um at {CURRENT * 1e6:g} uA, VSB = {VSB:g} V, VDS "
          f"{DRAIN_VOLTAGES[0]:g} to {DRAIN_VOLTAGES[-1]:g} V")
    lines = ["DRAIN_SLOPES = {"]
    for process, temp in pairs:
        slopes, worst, bends, conductance, capacitance = corner_figures(process, temp, args)
        print(f"# {process} {temp:g} C: ID'' {bends[0] * 1e3:.3f} to {bends[-1] * 1e3:.3f} mA/V2, gds/ID "
              f"{conductance[0]:.3f} to {conductance[-1]:.3f} /V, Cin {capacitance[0] * 1e15:.1f} to "
              f"{capacitance[-1] * 1e15:.1f} fF, worst fit {worst * 100:.2f} %")
        lines.append(f'    ("{process}", {temp:g}): ({slopes[0]:.3f}, {slopes[1]:.3f}, {slopes[2]:.3f}),')
    lines.append("}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
