#!/usr/bin/env python3
"""RF gate input and carrier shift ratio of one quad device per L, finger and W, printed as RF_INPUT and RF_FINGERS."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import gmid, sizing  # noqa: E402
from kit_ngspice import run_deck  # noqa: E402

BUILD = ROOT / "build" / "study" / "rf_input"

# operating point
CURRENT = 20e-6
VSB = 0.3
VDS = 0.6
AMPLITUDE = 12e-3
CARRIERS = (3.1e9, 4.2e9, 5.3e9)

# transient grid
POINTS = 400
SETTLE = 10e-9
WINDOW = 10e-9

# Widths per finger width. Every one is a whole number of fingers, and W = 2 x finger
# is a node wherever the grid can reach it, because the card's dlq steps below three fingers.
WIDTHS = {
    2.0: (8, 16, 32, 64, 120),
    4.0: (8, 16, 32, 64, 120),
    5.0: (10, 20, 40, 80, 120),
    10.0: (20, 40, 80, 120),
}

# one card of ng fingers (the schematic), or ng cards of one finger (both extractors)
LAYOUTS = ("device", "fingers")


def fingers_of(width, finger):
    count = round(width / finger)
    if count < 1 or abs(count * finger - width) > 1e-6:
        raise ValueError(f"W = {width:g} um is not a whole number of {finger:g} um fingers")
    return count


def device_lines(name, drain, gate, width, length, finger, layout):
    count = fingers_of(width, finger)
    if layout == "device":
        return [f"{name} {drain} {gate} s 0 {sizing.QUAD_DEVICE} w={width:g}u l={length:g}u ng={count} m=1 "
                "rfmode=1"]
    return [f"{name}_{index} {drain} {gate} s 0 {sizing.QUAD_DEVICE} w={finger:g}u l={length:g}u ng=1 m=1 rfmode=1"
            for index in range(1, count + 1)]


def solver(klu):
    return " klu" if klu else ""


def bias_deck(sizes, klu):
    lines = ["rf_input bias: drain current against gate voltage of every size", "",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".options reltol=1e-7{solver(klu)}", "",
             f"Vg g 0 {VSB + 0.2:g}", f"Vs s 0 {VSB:g}"]
    for index, size in enumerate(sizes):
        lines += device_lines(f"X{index}", f"d{index}", "g", *size) + [f"Vd{index} d{index} 0 {VSB + VDS:g}"]
    currents = [f"i{index}" for index in range(len(sizes))]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg {VSB:g} {VSB + 0.7:g} 0.5m", "let vg = v(g)"]
    lines += [f"let i{index} = -i(vd{index})" for index in range(len(sizes))]
    lines += [f"wrdata bias.txt vg {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(size, gate, klu):
    width, length, finger, layout = size
    written = "one card" if layout == "device" else "one card a finger"
    lines = [f"rf_input: one {sizing.QUAD_DEVICE} of {width:g} x {length:g} um in {finger:g} um fingers, {written}, "
             f"at {CURRENT * 1e6:g} uA", "",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".options reltol=1e-6 method=trap{solver(klu)}", "",
             ".param amp=0 freq=1e8",
             f"Vg g 0 dc {gate:.9g} ac 1 sin({gate:.9g} {{amp}} {{freq}})",
             f"Vs s 0 {VSB:g}", f"Vd d 0 {VSB + VDS:g}"] + device_lines("X1", "d", "g", *size) + ["",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", "let idc = -i(vd)", 'echo "idc $&idc"']

    # gate input as a series R and C
    for freq in CARRIERS:
        lines += [f"ac lin 1 {freq:g} {freq:g}", "let z = -1/i(vg)", "let rin = real(z)",
                  f"let cin = -1/(2*pi*{freq:g}*imag(z))", f'echo "input {freq:g} $&rin $&cin"', "destroy"]

    # quasi-static curve around the bias
    span = 1.5 * AMPLITUDE
    lines += [f"dc vg {gate - span:.9g} {gate + span:.9g} 0.05m", "let vg = v(g)", "let id = -i(vd)",
              "wrdata quasi.txt vg id"]

    # Every carrier runs once without drive, so the shift is read against the same
    # time grid and any numerical drift of the mean cancels.
    for freq in CARRIERS:
        step = 1 / (POINTS * freq)
        for amplitude, label in ((0, "still"), (AMPLITUDE, "driven")):
            lines += [f"alterparam amp={amplitude:g}", f"alterparam freq={freq:g}", "reset",
                      f"tran {step:.6g} {SETTLE + WINDOW:.6g} {SETTLE:.6g} {step:.6g}", "let id = -i(vd)",
                      f"wrdata {label}_{freq:g}.txt id"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, deck, build):
    folder = build / name
    code, _ = run_deck(folder, deck)
    if code != 0:
        raise RuntimeError(f"{folder / 'run.log'}: ngspice exited with {code}")
    return folder


def gate_bias(rows, index):
    """Gate voltage for CURRENT, interpolated in log ID between sweep points."""
    name = f"i{index}"
    above = next(k for k in range(1, len(rows)) if rows[k][name] >= CURRENT)
    low, high = rows[above - 1], rows[above]
    fraction = numpy.log(CURRENT / low[name]) / numpy.log(high[name] / low[name])
    return low["vg"] + fraction * (high["vg"] - low["vg"])


def window_mean(path):
    rows = gmid.read_wrdata(path, ("time", "id"))
    times = numpy.array([row["time"] for row in rows])
    currents = numpy.array([row["id"] for row in rows])
    return numpy.trapezoid(currents, times) / (times[-1] - times[0])


def quasi_static_shift(path):
    """Mean current over one sine period on the DC curve, less the current at its centre."""
    rows = gmid.read_wrdata(path, ("vg", "id"))
    gates = numpy.array([row["vg"] for row in rows])
    currents = numpy.array([row["id"] for row in rows])
    centre = len(gates) // 2
    count = 2000
    phases = 2 * numpy.pi * (numpy.arange(count) + 0.5) / count
    swing = gates[centre] + AMPLITUDE * numpy.sin(phases)
    return numpy.interp(swing, gates, currents).mean() - currents[centre]


def figures(folder, width, length, table):
    log = (folder / "run.log").read_text()
    drain = float(re.search(r"^idc (\S+)", log, re.M).group(1))
    inputs = {float(freq): (float(rin), float(cin))
              for freq, rin, cin in re.findall(r"^input (\S+) (\S+) (\S+)", log, re.M)}
    if len(inputs) != len(CARRIERS):
        raise RuntimeError(f"{folder / 'run.log'}: ngspice stopped before the end of the deck")

    # The ratio is taken to the table's Cgg at the same current density, not to the
    # device's own, because the sizing multiplies it by the table's figure.
    cgg = table.at_density(sizing.QUAD_DEVICE, 1, "tt", 27, length, drain / width)["cgg_per_w"] * width
    reference = quasi_static_shift(folder / "quasi.txt")
    row = {}
    for freq in CARRIERS:
        rin, cin = inputs[freq]
        shift = window_mean(folder / f"driven_{freq:g}.txt") - window_mean(folder / f"still_{freq:g}.txt")
        row[freq] = (cin / cgg, rin * cin, shift / reference)
    return row


def literal(name, results):
    lines = [f"{name} = {{"]
    for length in sorted(results):
        lines.append(f"    {length!r}: {{")
        for finger in sorted(results[length]):
            lines.append(f"        {finger!r}: {{")
            for width in sorted(results[length][finger]):
                cells = ", ".join(f"{freq / 1e9:g}e9: ({ratio:.3f}, {tau * 1e12:.1f}e-12, {shift:.3f})"
                                  for freq, (ratio, tau, shift) in results[length][finger][width].items())
                lines.append(f"            {width:g}: {{{cells}}},")
            lines.append("        },")
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines)


def comparison(name, results, committed):
    """Largest difference of each figure from the code's table, over the sizes in both."""
    worst = [0.0, 0.0, 0.0]
    compared = 0
    for length, fingers in results.items():
        for finger, rows in fingers.items():
            for width, row in rows.items():
                entry = committed.get(length, {}).get(finger, {}).get(width)
                if entry is None:
                    continue
                for freq, measured in row.items():
                    worst = [max(old, abs(a - b)) for old, a, b in zip(worst, measured, entry[freq])]
                    compared += 1
    if not compared:
        return f"# no size in common with {name} in cupel/sizing.py"
    return (f"# against {name} in cupel/sizing.py, {compared} entries: Cin/Cgg within {worst[0]:.4f}, "
            f"Rin Cin within {worst[1] * 1e12:.3f} ps, shift ratio within {worst[2]:.4f}")


def card_count(size):
    width, _, finger, layout = size
    return fingers_of(width, finger) if layout == "fingers" else 1


def numbers(text, kind=float):
    return [kind(value) for value in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lengths", type=numbers, default=[1.0, 2.0], help="um, comma separated")
    parser.add_argument("--fingers", type=numbers, default=sorted(WIDTHS), help="finger widths in um")
    parser.add_argument("--widths", type=numbers, help="um, comma separated (default: WIDTHS per finger)")
    parser.add_argument("--layouts", type=lambda text: text.split(","), default=list(LAYOUTS),
                        help="device (one card of ng fingers), fingers (ng cards of one finger), or both")
    parser.add_argument("--sparse", action="store_true", help="ngspice's sparse solver in place of KLU")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once, at most 2")
    args = parser.parse_args()

    unknown = [layout for layout in args.layouts if layout not in LAYOUTS]
    if unknown:
        parser.error(f"unknown layout {', '.join(unknown)}; use {' or '.join(LAYOUTS)}")
    sizes = []
    for layout in args.layouts:
        for length in args.lengths:
            for finger in args.fingers:
                widths = args.widths or WIDTHS.get(finger)
                if not widths:
                    parser.error(f"no widths for {finger:g} um fingers; give --widths")
                for width in widths:
                    try:
                        fingers_of(width, finger)
                    except ValueError as error:
                        parser.error(str(error))
                    sizes.append((float(width), length, finger, layout))
    if not sizes:
        parser.error("no sizes to run")
    table = sizing.read_gmid()
    klu = not args.sparse
    started = time.monotonic()

    # gate bias of every size
    folder = run("bias", bias_deck(sizes, klu), args.build)
    rows = gmid.read_wrdata(folder / "bias.txt", ["vg"] + [f"i{index}" for index in range(len(sizes))])
    jobs = []
    for index, (width, length, finger, layout) in enumerate(sizes):
        deck = device_deck(sizes[index], gate_bias(rows, index), klu)
        jobs.append((f"{layout}_F{finger:g}_W{width:g}_L{length:g}", deck, args.build))

    # device runs, the most cards first
    order = sorted(range(len(jobs)), key=lambda index: -card_count(sizes[index]))
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        done = dict(zip(order, pool.map(lambda index: run(*jobs[index]), order)))

    results = {layout: {} for layout in LAYOUTS}
    for index, (width, length, finger, layout) in enumerate(sizes):
        results[layout].setdefault(length, {}).setdefault(finger, {})[width] = figures(done[index], width, length,
                                                                                        table)
    for layout, name in zip(LAYOUTS, ("RF_INPUT", "RF_FINGERS")):
        if results[layout]:
            print(literal(name, results[layout]))
            print()
            print(comparison(name, results[layout], getattr(sizing, name, {})))
            print()
    solver_name = "sparse" if args.sparse else "KLU"
    print(f"# {len(jobs) + 1} ngspice runs ({solver_name}) in {time.monotonic() - started:.0f} s, under {args.build}")


if __name__ == "__main__":
    main()
