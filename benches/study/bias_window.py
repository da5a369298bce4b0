#!/usr/bin/env python3
"""Time constant of the bias node VG at one corner, and cw, law and supply rerun with a window seven of them late."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import post, variants  # noqa: E402

BUILD = ROOT / "build" / "study" / "bias_window"
CONFIG = "signoff/squarer.toml"
BENCHES = ("cw", "law", "supply")
WINDOW = " 60n 40n "
LENGTH_NS = 20
TIME_CONSTANTS = 7
LIMIT = 0.005

# coupling and replica capacitors in the cell netlist
COUPLING_UNITS = ("XCCP", "XCCN", "XCR")
LOW_FREQUENCY = 100e3


def signoff_run(bench, corner):
    """Run the bench at the corner through signoff sim and return its run folder."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"squarer-ci.sim.{bench}" / "spec" / bench / corner
    if done.returncode != 0 or not (folder / "run.sp").is_file():
        raise RuntimeError(f"signoff sim {bench} --corner {corner} failed:\n{done.stdout}{done.stderr}")
    return folder


def header(deck):
    """Corner, model and cell lines of a sign-off deck, up to its first instance."""
    lines = []
    for line in deck.splitlines():
        if line.lower().startswith("xdut"):
            return lines
        lines.append(line)
    raise RuntimeError("the sign-off deck has no xdut line")


def unit_line(cells):
    """One cap_cmim line of the coupling array, for a lone unit on its own nodes."""
    match = re.search(r"^XCCP1 \S+ \S+ (cap_cmim .*)$", cells, re.M)
    if match is None:
        raise RuntimeError("no XCCP1 cap_cmim in the cell netlist")
    return match.group(1)


def count_units(cells):
    return sum(1 for line in cells.splitlines() if line.split() and line.split()[0].startswith(COUPLING_UNITS)
               and "cap_cmim" in line)


def bias_deck(source):
    # The RF sources are shorted, so CCP and CCN hang on VG through 50 ohm, as they
    # do in the benches at the time scale of VG.
    deck = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    lines = ["bias_window: impedance of the bias node VG"] + header(deck)[1:] + [
        "xdut INP INN OUTP OUTN IBIAS VDD 0 squarer",
        "RINP INP 0 50", "RINN INN 0 50", "COUTP OUTP 0 1p", "COUTN OUTN 0 1p",
        "VDD VDD 0 {vdd}", "VREF VREF 0 {vdd}", "IREF VREF IBIAS dc 10u ac 1",
        f"XCT ct 0 {unit_line(cells)}", "VCT ct 0 dc 0 ac 0",
        ".control", "set num_threads=1",
        "op",
        "let rv = (v(ibias) - v(xdut.ref)) / 10u",
        "let gm_mr = @n.xdut.xmr.nsg13_lv_nmos[gm]",
        "let gds_mr = @n.xdut.xmr.nsg13_lv_nmos[gds]",
        'echo "vg $&v(ibias)"', 'echo "rv $&rv"', 'echo "gm_mr $&gm_mr"', 'echo "gds_mr $&gds_mr"',
        f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
        "let y = 1 / v(ibias)",
        f"let c_node = imag(y) / (2*pi*{LOW_FREQUENCY:g})",
        "let r_node = 1 / real(y)",
        'echo "c_node $&c_node"', 'echo "r_node $&r_node"',
        "alter @iref[acmag] = 0", "alter @vct[acmag] = 1",
        f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
        f"let c_unit = -imag(i(vct)) / (2*pi*{LOW_FREQUENCY:g})",
        'echo "c_unit $&c_unit"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", count_units(cells)


def bias_node(source, build):
    folder = build / "bias_node"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text, units = bias_deck(source)
    (folder / "run.sp").write_text(text)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    variants.simulate(folder)
    log = (folder / "run.log").read_text()
    values = {key: float(value) for key, value in re.findall(r"^(\w+) (\S+)$", log, re.M)}
    needed = ("vg", "rv", "gm_mr", "gds_mr", "c_node", "r_node", "c_unit")
    missing = [key for key in needed if key not in values]
    if missing:
        raise RuntimeError(f"{folder / 'run.log'}: no {', '.join(missing)}")
    values["units"] = units
    return values


def late(deck, start_ns):
    """Deck whose windows open at start_ns and last LENGTH_NS, with the time points counted."""
    if deck.count(WINDOW) == 0:
        raise RuntimeError(f"the deck has no window '{WINDOW.strip()}'")
    return variants.counted(deck.replace(WINDOW, f" {start_ns + LENGTH_NS}n {start_ns}n "))


def rerun(job):
    bench, source, folder, start_ns = job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(late((source / "run.sp").read_text(), start_ns))
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    variants.simulate(folder)
    steps = variants.step_count((folder / "run.log").read_text())
    return bench, post.figures(bench, folder), steps


def trace_deck(deck, freq, points, stop_ns):
    """The cw deck with one tone written from its start, output and VG together."""
    head = deck[:deck.index(".control")]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "alterparam vp=0.03", f"alterparam freq={freq:g}",
             "reset", f"let step = 1/({points}*{freq:g})", f"tran $&step {stop_ns}n 0 $&step",
             "let vout = v(outp) - v(outn)", "let vg = v(ibias)", "wrdata trace.txt vout vg", "rusage tranpoints",
             ".endc", ".end"]
    return head + "\n".join(lines) + "\n"


def trace(job):
    source, folder, freq, points, stop_ns = job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(trace_deck((source / "run.sp").read_text(), freq, points, stop_ns))
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    variants.simulate(folder)
    steps = variants.step_count((folder / "run.log").read_text())
    data = numpy.loadtxt(folder / "trace.txt", skiprows=1)
    times, blocks = data[:, 0], []
    for begin in numpy.arange(0, stop_ns, LENGTH_NS) * 1e-9:
        inside = (times >= begin) & (times <= begin + LENGTH_NS * 1e-9)
        span = times[inside][-1] - times[inside][0]
        blocks.append((begin, *(numpy.trapezoid(data[inside, column], times[inside]) / span for column in (1, 2))))
    return freq, points, sum(steps), blocks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_m40c_1v08_rcwcs")
    parser.add_argument("--start", type=float, help="ns, window start (default seven VG time constants)")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once, at most 2")
    parser.add_argument("--trace", default="", help="GHz,points;... cw tones to write from their start, e.g. 4.2,20;3.1,20")
    args = parser.parse_args()

    # sign-off runs
    sources = {bench: signoff_run(bench, args.corner) for bench in BENCHES}
    reference = {bench: post.figures(bench, folder) for bench, folder in sources.items()}

    # time constant of VG
    node = bias_node(sources["cw"], args.build / args.corner)
    mirror = 1 / (node["gm_mr"] + node["gds_mr"])
    coupling = node["units"] * node["c_unit"]
    tau = node["r_node"] * node["c_node"]
    print(f"# {args.corner}: VG {node['vg']:.4f} V")
    print(f"# RV {node['rv'] / 1e3:.2f} kohm + 1/(gm + gds) of MR {mirror / 1e3:.2f} kohm = "
          f"{(node['rv'] + mirror) / 1e3:.2f} kohm, AC at {LOW_FREQUENCY / 1e3:g} kHz {node['r_node'] / 1e3:.2f} kohm")
    print(f"# CCP + CCN + CR {coupling * 1e12:.3f} pF ({node['units']} units of {node['c_unit'] * 1e15:.1f} fF), "
          f"the rest {(node['c_node'] - coupling) * 1e12:.3f} pF, node {node['c_node'] * 1e12:.3f} pF")
    print(f"# tau_VG {tau * 1e9:.1f} ns, {TIME_CONSTANTS} of them {TIME_CONSTANTS * tau * 1e9:.0f} ns")

    # late windows
    start = args.start or LENGTH_NS * math.ceil(TIME_CONSTANTS * tau * 1e9 / LENGTH_NS)
    jobs = [(bench, sources[bench], args.build / args.corner / bench, start) for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = list(pool.map(rerun, jobs))

    print(f"# window {start:g} to {start + LENGTH_NS:g} ns against 40 to 60 ns, at most {LIMIT:.1%} of a shift")
    print(f"{'figure':16s} {'40-60 ns':>10s} {'late':>10s} {'change':>9s}")
    worst = 0.0
    for bench, figures, steps in results:
        for key, value in figures.items():
            change = value / reference[bench][key] - 1
            if key.startswith("shift"):
                worst = max(worst, abs(change))
            print(f"{bench + '.' + key:16s} {reference[bench][key]:10.5g} {value:10.5g} {100 * change:+8.3f} %")
        print(f"# {bench}: {' + '.join(map(str, steps))} = {sum(steps)} time points")
    # whole tones, in blocks of the window's length
    tones = [tuple(float(value) for value in item.split(",")) for item in args.trace.split(";") if item]
    jobs = [(sources["cw"], args.build / args.corner / f"trace_{ghz:g}g_{points:g}", ghz * 1e9, int(points),
             start + LENGTH_NS) for ghz, points in tones]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        for freq, points, steps, blocks in pool.map(trace, jobs):
            print(f"# cw at {freq / 1e9:g} GHz, {points} points per period, {steps} time points, "
                  f"means over {LENGTH_NS} ns from the start time")
            for begin, vout, vg in blocks:
                if begin > 100e-9 and round(begin * 1e9) % 200 and begin < blocks[-1][0]:
                    continue
                print(f"{begin * 1e9:6.0f} ns  vout {vout * 1e3:10.6f} mV  VG {vg * 1e3:9.4f} mV")

    verdict = "within" if worst <= LIMIT else "OVER"
    print(f"# largest change of a shift {100 * worst:.3f} %, {verdict} {LIMIT:.1%}")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
