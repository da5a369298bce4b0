#!/usr/bin/env python3
"""RF gate input and carrier shift ratio of one quad device per L and W, printed as RF_INPUT."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import gmid, sizing  # noqa: E402

BUILD = ROOT / "build" / "study" / "rf_input"
KIT = "ihp-sg13g2"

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


def device_line(name, drain, gate, width, length):
    fingers = int(round(width / sizing.FINGER_UM))
    return (f"{name} {drain} {gate} s 0 {sizing.QUAD_DEVICE} w={width:g}u l={length:g}u ng={fingers} m=1 "
            "rfmode=1")


def bias_deck(sizes):
    lines = ["rf_input bias: drain current against gate voltage of every size", "",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".options reltol=1e-7", "",
             f"Vg g 0 {VSB + 0.2:g}", f"Vs s 0 {VSB:g}"]
    for index, (width, length) in enumerate(sizes):
        lines += [device_line(f"X{index}", f"d{index}", "g", width, length), f"Vd{index} d{index} 0 {VSB + VDS:g}"]
    currents = [f"i{index}" for index in range(len(sizes))]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg {VSB:g} {VSB + 0.7:g} 0.5m", "let vg = v(g)"]
    lines += [f"let i{index} = -i(vd{index})" for index in range(len(sizes))]
    lines += [f"wrdata bias.txt vg {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(width, length, gate):
    lines = [f"rf_input: one {sizing.QUAD_DEVICE} of {width:g} x {length:g} um at {CURRENT * 1e6:g} uA", "",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".options reltol=1e-6 method=trap", "",
             ".param amp=0 freq=1e8",
             f"Vg g 0 dc {gate:.9g} ac 1 sin({gate:.9g} {{amp}} {{freq}})",
             f"Vs s 0 {VSB:g}", f"Vd d 0 {VSB + VDS:g}", device_line("X1", "d", "g", width, length), "",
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
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"{folder / 'run.log'}: ngspice exited with {done.returncode}")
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


def literal(results):
    lines = ["RF_INPUT = {"]
    for length in sorted(results):
        lines.append(f"    {length!r}: {{")
        for width in sorted(results[length]):
            cells = ", ".join(f"{freq / 1e9:g}e9: ({ratio:.3f}, {tau * 1e12:.1f}e-12, {shift:.3f})"
                              for freq, (ratio, tau, shift) in results[length][width].items())
            lines.append(f"        {width:g}: {{{cells}}},")
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines)


def comparison(results):
    """Largest difference of each figure from RF_INPUT in cupel/sizing.py, over the sizes in both."""
    worst = [0.0, 0.0, 0.0]
    compared = 0
    for length, rows in results.items():
        for width, row in rows.items():
            committed = sizing.RF_INPUT.get(length, {}).get(width)
            if committed is None:
                continue
            for freq, measured in row.items():
                worst = [max(old, abs(a - b)) for old, a, b in zip(worst, measured, committed[freq])]
                compared += 1
    if not compared:
        return "# no size in common with RF_INPUT in cupel/sizing.py"
    return (f"# against RF_INPUT in cupel/sizing.py, {compared} entries: Cin/Cgg within {worst[0]:.4f}, "
            f"Rin Cin within {worst[1] * 1e12:.3f} ps, shift ratio within {worst[2]:.4f}")


def numbers(text, kind=float):
    return [kind(value) for value in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lengths", type=numbers, default=sorted(sizing.RF_INPUT), help="um, comma separated")
    parser.add_argument("--widths", type=numbers, help="um, comma separated (default: those of RF_INPUT)")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, at most 3")
    args = parser.parse_args()

    sizes = [(width, length) for length in args.lengths
             for width in (args.widths or sorted(sizing.RF_INPUT.get(length, {})))]
    if not sizes:
        parser.error("no sizes to run")
    table = sizing.read_gmid()
    started = time.monotonic()

    # gate bias of every size
    folder = run("bias", bias_deck(sizes), args.build)
    rows = gmid.read_wrdata(folder / "bias.txt", ["vg"] + [f"i{index}" for index in range(len(sizes))])
    jobs = [(f"W{width:g}_L{length:g}", device_deck(width, length, gate_bias(rows, index)), args.build)
            for index, (width, length) in enumerate(sizes)]

    # device runs
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        folders = list(pool.map(lambda job: run(*job), jobs))

    results = {}
    for (width, length), folder in zip(sizes, folders):
        results.setdefault(length, {})[width] = figures(folder, width, length, table)
    print(literal(results))
    print()
    print(comparison(results))
    print(f"# {len(jobs) + 1} ngspice runs in {time.monotonic() - started:.0f} s, under {args.build}")


if __name__ == "__main__":
    main()
