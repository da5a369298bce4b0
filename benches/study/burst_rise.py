#!/usr/bin/env python3
"""10-90 % rise of the squarer schematic's output for a 30 mV burst at 4.2 GHz, against the sizing."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from cell_point import BUILD as POINT_BUILD, NETLIST, chosen_design, corner_lines, run  # noqa: E402
from cupel import gmid, sizing  # noqa: E402

BUILD = POINT_BUILD.parent / "burst_rise"
CORNERS = ("tt_27c_1v20", "ff_85c_1v08_rcwcs")
CARRIER = 4.2e9
AMPLITUDE = 30e-3
POINTS = 20

# burst timing, ns
DELAY = 10
# the final value is the mean over the same window as the benches, after the burst starts
FINAL = (80, 100)


def deck(corner):
    # The sines start at their zero crossing when the delay ends.
    step = 1 / (POINTS * CARRIER)
    stop = DELAY + FINAL[1]
    lines = [f"burst_rise: squarer at {corner.name}"] + corner_lines(corner) + [
        f".include {NETLIST}",
        "xdut INP INN OUTP OUTN IBIAS VDD 0 squarer",
        f"VINP SP 0 sin(0 {AMPLITUDE / 2:g} {CARRIER:g} {DELAY}n)", "RINP SP INP 50",
        f"VINN SN 0 sin(0 {-AMPLITUDE / 2:g} {CARRIER:g} {DELAY}n)", "RINN SN INN 50",
        "COUTP OUTP 0 1p", "COUTN OUTN 0 1p", "VDD VDD 0 {vdd}", "VREF VREF 0 {vdd}", "IREF VREF IBIAS 10u",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.6g} {stop}n 0 {step:.6g}", "let vout = v(outp) - v(outn)", "wrdata burst.txt vout",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def rise(path):
    """10-90 % rise of the output averaged over one carrier period."""
    rows = gmid.read_wrdata(path, ("time", "vout"))
    times = numpy.array([row["time"] for row in rows])
    values = numpy.array([row["vout"] for row in rows])
    period = 1 / CARRIER
    grid = numpy.arange(times[0], times[-1], period / POINTS)
    wave = numpy.interp(grid, times, values)
    count = POINTS
    average = numpy.convolve(wave, numpy.ones(count) / count, mode="valid")
    centres = grid[: len(average)] + period / 2

    before = average[centres < DELAY * 1e-9].mean()
    final = average[(centres >= (DELAY + FINAL[0]) * 1e-9) & (centres <= (DELAY + FINAL[1]) * 1e-9)].mean()
    span = final - before

    def crossing(level):
        target = before + level * span
        reached = (average - target) * numpy.sign(span) >= 0
        if not reached.any() or reached[0]:
            raise RuntimeError(f"{path}: the output does not cross {level:.0%} of its step")
        index = int(numpy.argmax(reached))
        low, high = average[index - 1], average[index]
        return centres[index - 1] + (target - low) / (high - low) * (centres[index] - centres[index - 1])

    return crossing(0.9) - crossing(0.1), span


def simulate(job):
    corner, build = job
    folder = build / corner.name
    run(folder, deck(corner))
    return corner, rise(folder / "burst.txt")


def predicted(design, table, spec, parasitic):
    saved = sizing.OUTPUT_PARASITIC
    sizing.OUTPUT_PARASITIC = parasitic
    try:
        return {item.corner.name: item.rise_ns for item in sizing.evaluate(design, table, spec).corners}
    finally:
        sizing.OUTPUT_PARASITIC = saved


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once, at most 2")
    args = parser.parse_args()
    if not NETLIST.is_file():
        parser.error(f"{NETLIST} not found, run make netlists first")

    spec = sizing.read_spec()
    table = sizing.read_gmid()
    design = chosen_design()
    bare = predicted(design, table, spec, 0.0)
    allowed = predicted(design, table, spec, sizing.OUTPUT_PARASITIC)
    corners = {corner.name: corner for corner in spec.corners}
    names = args.corners.split(",")
    unknown = [name for name in names if name not in corners]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = list(pool.map(simulate, [(corners[name], args.build) for name in names]))

    print(f"{'corner':20s} {'rise ns':>8s} {'step mV':>8s} {'predicted ns, bare / with allowance':>36s}")
    for corner, (time, span) in results:
        print(f"{corner.name:20s} {time * 1e9:8.2f} {span * 1e3:8.3f} "
              f"{bare[corner.name]:18.2f} / {allowed[corner.name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
