"""Scratch variants of one sign-off run of a squarer testbench, for second simulations."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cupel import compression, ook, post, rfcheck

QUAD_LINE = re.compile(r"^(X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_nmos\b.*?\brfmode=)1\b", re.I | re.M)
TONE_STEP = re.compile(r"1/\((\d+)\*")
WINDOW = re.compile(r"^(tran \S+ )(\d+)n (\d+)n(?=\s|$)", re.M)
LATE_NS = 120
STEPS = re.compile(r"Transient timepoints\s*=\s*(\d+)")
SECONDS = re.compile(r"Transient analysis time\s*=\s*(\S+)")
SOLVER = re.compile(r"Using (\S+) .*as Direct Linear Solver")
SOLVER_NAMES = {"klu": "KLU", "sparse": "SPARSE"}


class VariantError(RuntimeError):
    pass


# Rewrites

def quasi_static(cells):
    """Cell netlist with the quad devices (gate on GP, GN or GR) on rfmode=0."""
    count = 0

    def swap(match):
        nonlocal count
        if match.group(2).upper() not in rfcheck.RF_NETS:
            return match.group(0)
        count += 1
        return match.group(1) + "0"

    text = QUAD_LINE.sub(swap, cells)
    if count == 0:
        raise VariantError("no quad device with rfmode=1 in the cell netlist")
    return text


def fine_step(deck):
    """Deck with 100 points per carrier period in place of the deck's own."""
    text, count = TONE_STEP.subn("1/(100*", deck)
    if count == 0:
        raise VariantError("the deck has no tone step '1/(POINTS*FREQ)'")
    return text


def late_window(deck):
    """Deck whose every window opens LATE_NS later, as long as before (40 to 60 ns becomes 160 to 180 ns)."""
    def later(match):
        return f"{match.group(1)}{int(match.group(2)) + LATE_NS}n {int(match.group(3)) + LATE_NS}n"

    text, count = WINDOW.subn(later, deck)
    if count == 0:
        raise VariantError("the deck has no window 'tran STEP STOPn STARTn'")
    return text


def counted(deck):
    """Deck that reports the time points and the time of every transient."""
    text, count = re.subn(r"^(wrdata .*)$", r"\1\nrusage tranpoints trantime", deck, flags=re.M)
    if count == 0:
        raise VariantError("the deck writes no waveform")
    return text


def solver(name):
    """Rewrite of a counted deck onto one linear solver of ngspice."""
    def rewrite(deck):
        text, count = re.subn(r"^(\.control\b)", f".option {name}\n\\1", counted(deck), count=1, flags=re.M | re.I)
        if count == 0:
            raise VariantError("the deck has no .control block")
        return text
    return rewrite


def change(key, value, reference):
    """A level in dB or dBm moves by a difference, every other figure by a share."""
    if key.endswith(("_db", "_dbm")):
        return f"{value - reference:+.4f} dB"
    return f"{100 * (value / reference - 1):+.3f} %"


def step_count(log):
    counts = [int(value) for value in STEPS.findall(log)]
    if not counts:
        raise VariantError("the log reports no transient time points")
    return counts


def step_cost(log):
    """Time points and CPU seconds of every transient in the log, and ms per time point over all."""
    counts = step_count(log)
    seconds = []
    for text in SECONDS.findall(log):
        try:
            seconds.append(float(text))
        except ValueError:
            raise VariantError(f"unparsed transient time '{text}'") from None
    if len(seconds) != len(counts):
        raise VariantError(f"the log reports {len(counts)} transients' time points but {len(seconds)} times")
    if sum(counts) == 0 or sum(seconds) <= 0:
        raise VariantError("the log reports no transient time")
    return counts, seconds, 1e3 * sum(seconds) / sum(counts)


def solvers_used(log):
    names = set(SOLVER.findall(log))
    if not names:
        raise VariantError("the log does not say which linear solver ran")
    return names


VARIANTS = {
    "qs": ("cells", quasi_static),
    "fine": ("deck", fine_step),
    "late": ("deck", late_window),
    "steps": ("deck", counted),
    "klu": ("deck", solver("klu")),
    "sparse": ("deck", solver("sparse")),
}


# Runs

def bench_figures(bench, folder):
    if bench == "compression":
        return {"p1db_dbm": compression.sweep(folder).p1db}
    if bench == "ook":
        return ook.figures(folder)
    return post.figures(bench, folder)


def prepare(source, target, variant, spiceinit):
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    deck = (source / "run.sp").read_text()
    cells = (source / rfcheck.CELLS_FILE).read_text()
    part, rewrite = VARIANTS[variant]
    if part == "deck":
        deck = rewrite(deck)
    else:
        cells = rewrite(cells)
    (target / "run.sp").write_text(deck)
    (target / rfcheck.CELLS_FILE).write_text(cells)
    shutil.copy(spiceinit, target / ".spiceinit")


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise VariantError(f"ngspice failed in {folder}, see run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.variants",
        description="Rerun one sign-off run of a squarer testbench in variants and compare the figures.",
    )
    parser.add_argument("bench", choices=sorted([*post.BENCHES, "ook", "compression"]))
    parser.add_argument("source", type=Path, help="run folder of signoff (holds run.sp and cells.spice)")
    parser.add_argument("build", type=Path, help="folder for the variant runs")
    parser.add_argument("--variants", default=",".join(VARIANTS), help="comma-separated list of " + ", ".join(VARIANTS))
    parser.add_argument("--spiceinit", type=Path, help="ngspice init file (default: the one of the sign-off run)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice processes at once (default 3)")
    options = parser.parse_args(argv)

    names = [name for name in options.variants.split(",") if name]
    unknown = [name for name in names if name not in VARIANTS]
    if unknown or not names:
        print(f"variants: unknown variant {', '.join(unknown) or '(none)'}", file=sys.stderr)
        return 1
    spiceinit = options.spiceinit or options.source.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        print(f"variants: no ngspice init file at {spiceinit}", file=sys.stderr)
        return 1

    try:
        reference = bench_figures(options.bench, options.source)
        folders = {name: options.build / name for name in names}
        for name, folder in folders.items():
            prepare(options.source, folder, name, spiceinit)
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            list(pool.map(simulate, folders.values()))

        print(f"source {options.source}: " + " ".join(f"{key} = {value:.6g}" for key, value in reference.items()))
        for name, folder in folders.items():
            log = (folder / "run.log").read_text(errors="replace")
            if name in SOLVER_NAMES and solvers_used(log) != {SOLVER_NAMES[name]}:
                raise VariantError(f"{name} ran with {' and '.join(sorted(solvers_used(log)))} in {folder}")
            if name in ("steps", *SOLVER_NAMES):
                counts, seconds, cost = step_cost(log)
                label = name if name == "steps" else f"{name} steps"
                print(f"{label}: {' + '.join(map(str, counts))} = {sum(counts)} time points in "
                      f"{sum(seconds):.4g} s, {cost:.4g} ms per point ({' and '.join(sorted(solvers_used(log)))})")
            if name == "steps":
                continue
            figures = bench_figures(options.bench, folder)
            print(f"{name}: " + " ".join(f"{key} = {value:.6g} ({change(key, value, reference[key])})"
                                         for key, value in figures.items()))
    except (VariantError, post.PostError, OSError) as error:
        print(f"variants: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
