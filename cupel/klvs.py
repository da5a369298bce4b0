"""Layout-versus-schematic check of test cells with the kit's own KLayout LVS deck."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cupel.kit import KitError, kit_root

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
SHOWN_PROBLEMS = 4


class LvsError(RuntimeError):
    pass


def _plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


@dataclass
class Verdict:
    cell: str
    state: str
    devices: int = 0
    nets: int = 0
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return self.state == "match"

    def line(self):
        if self.passed:
            return f"klvs {self.cell}: match, {_plural(self.devices, 'device')}, {_plural(self.nets, 'net')}"
        shown = self.problems[:SHOWN_PROBLEMS]
        if len(self.problems) > SHOWN_PROBLEMS:
            shown.append(f"{len(self.problems) - SHOWN_PROBLEMS} more")
        return f"klvs {self.cell}: {self.state.upper()}, " + ", ".join(shown)


# Deck run

def deck_script():
    path = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise KitError(f"the kit has no KLayout LVS deck at {path}")
    return path


def outputs(cell, run_dir):
    run_dir = Path(run_dir)
    return {
        "lvsdb": run_dir / f"{cell}.lvsdb",
        "log": run_dir / f"{cell}.log",
        "extracted": run_dir / f"{cell}_extracted.cir",
        "console": run_dir / "run_lvs.out",
    }


def run_deck(layout, netlist, cell, run_dir):
    layout = Path(layout).resolve()
    netlist = Path(netlist).resolve()
    run_dir = Path(run_dir).resolve()
    if not layout.is_file():
        raise LvsError(f"layout {layout} not found")
    if not netlist.is_file():
        raise LvsError(f"netlist {netlist} not found")
    script = deck_script()

    # Results of an earlier run would be read as this run's verdict if the
    # deck stopped early, so they are removed first.
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in outputs(cell, run_dir).values():
        path.unlink(missing_ok=True)
    for path in run_dir.glob("lvs_run_*.log"):
        path.unlink()

    # The deck names its results after the layout file, not the top cell
    if layout.stem != cell:
        copy = run_dir / f"{cell}{layout.suffix}"
        shutil.copyfile(layout, copy)
        layout = copy

    # The deck gets no time-out from us. A fixed limit in seconds is not
    # allowed in our scripts, so make or CI bounds the run instead.
    command = [
        sys.executable, str(script),
        f"--layout={layout}",
        f"--netlist={netlist}",
        f"--topcell={cell}",
        f"--run_dir={run_dir}",
        "--run_mode=deep",
    ]
    console = outputs(cell, run_dir)["console"]
    with open(console, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = console.read_text(errors="replace").strip().splitlines()[-1:]
        reason = f": {tail[0].strip()}" if tail else ""
        raise LvsError(f"LVS deck exited with {result.returncode} (see {console}){reason}")
    return run_dir


# Log verdict

def read_log(path):
    """'match', 'mismatch', or None when the log is missing or does not give exactly one verdict."""
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text(errors="replace")
    matched = MATCH_LINE in text
    mismatched = MISMATCH_LINE in text
    if matched == mismatched:
        return None
    return "match" if matched else "mismatch"


# Cross-reference verdict

def _name(item):
    if item is None:
        return "-"
    return item.name if isinstance(item, db.Circuit) else item.expanded_name()


def _parameters(device):
    definitions = [item for item in device.device_class().parameter_definitions() if item.is_primary]
    return {item.name: device.parameter(item.id()) for item in definitions}


def _pair_problem(kind, pair):
    first, second = pair.first(), pair.second()
    text = f"{kind} {_name(first)}/{_name(second)} {pair.status()}"
    if kind != "device" or (first is None and second is None):
        return text

    if first is None or second is None:
        values = _parameters(first or second)
        shown = [f"{name}={value:g}" for name, value in values.items()]
    else:
        ours, theirs = _parameters(first), _parameters(second)
        shown = [
            f"{name} {value:g} vs {theirs[name]:g}"
            for name, value in ours.items()
            if name in theirs and abs(value - theirs[name]) > 1e-9 * max(1.0, abs(value))
        ]
    return f"{text} ({' '.join(shown)})" if shown else text


def _count(iterator):
    return sum(1 for _ in iterator)


def read_lvsdb(path, cell):
    """Verdict from the cross-reference of an lvsdb, naming the layout side first."""
    path = Path(path)
    if not path.is_file():
        return Verdict(cell, "undecided", problems=[f"no lvsdb at {path}"])
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        return Verdict(cell, "undecided", problems=[f"unreadable lvsdb ({reason})"])

    # Empty or foreign text is read without complaint and only lacks the cross-reference.
    xref = lvs.xref()
    if xref is None:
        return Verdict(cell, "undecided", problems=[f"lvsdb {path.name} holds no comparison"])

    # Top circuit pair
    top = None
    for pair in xref.each_circuit_pair():
        names = [circuit.name.lower() for circuit in (pair.first(), pair.second()) if circuit is not None]
        if cell.lower() in names:
            top = pair
            break
    if top is None:
        return Verdict(cell, "undecided", problems=[f"lvsdb {path.name} does not compare {cell}"])

    # Listing the nets of a circuit taken from the cross-reference corrupts the
    # heap (seen with klayout 0.30.12), so we look the circuits up in the two
    # netlists and count there.
    problems = []
    layout_top = schematic_top = None
    if top.first() is not None:
        layout_top = lvs.netlist().circuit_by_name(top.first().name)
    if top.second() is not None and lvs.reference is not None:
        schematic_top = lvs.reference.circuit_by_name(top.second().name)
    if layout_top is None:
        problems.append(f"layout has no circuit {cell}")
    if lvs.reference is None or _count(lvs.reference.each_circuit()) == 0:
        problems.append("schematic netlist read as empty")
    elif schematic_top is None:
        problems.append(f"schematic has no circuit {cell}")
    elif _count(schematic_top.each_device()) == 0:
        problems.append(f"schematic circuit {schematic_top.name} holds no devices")

    # Completeness
    # A cut cross-reference still reads as Match, so every device and net must be paired.
    if layout_top is not None and schematic_top is not None:
        device_pairs = [(pair.first(), pair.second()) for pair in xref.each_device_pair(top)]
        net_pairs = [(pair.first(), pair.second()) for pair in xref.each_net_pair(top)]
        gaps = []
        for side, circuit, index in (("layout", layout_top, 0), ("schematic", schematic_top, 1)):
            devices = _count(circuit.each_device())
            nets = _count(circuit.each_net())
            paired_devices = _count(pair for pair in device_pairs if pair[index] is not None)
            paired_nets = _count(pair for pair in net_pairs if pair[index] is not None)
            if paired_devices != devices:
                gaps.append(f"{side} devices {paired_devices} of {devices} cross-referenced")
            if paired_nets != nets:
                gaps.append(f"{side} nets {paired_nets} of {nets} cross-referenced")
        if gaps:
            return Verdict(cell, "undecided", problems=[f"lvsdb {path.name} is incomplete"] + gaps)

    # The deck makes a top-level pin of every labelled net, so an internal net labelled for
    # the extractors shows up as a layout pin without a partner. Such a pin passes only when
    # its net is matched to the schematic net of the same name.
    matched_nets = {}
    for pair in xref.each_net_pair(top):
        first, second = pair.first(), pair.second()
        if first is not None and second is not None and pair.status() == db.NetlistCrossReference.Match:
            matched_nets[first.expanded_name().lower()] = second.expanded_name().lower()

    def promoted(pair):
        first = pair.first()
        if first is None or pair.second() is not None:
            return False
        name = first.expanded_name().lower()
        return matched_nets.get(name) == name

    # Status of every pair
    # One-sided pairs can carry the status Match (seen on pins), so both sides are required.
    circuit_problems = []
    for circuit_pair in xref.each_circuit_pair():
        is_top = circuit_pair.first() is not None and circuit_pair.first().name == top.first().name
        if circuit_pair.status() != db.NetlistCrossReference.Match or None in (circuit_pair.first(), circuit_pair.second()):
            circuit_problems.append(_pair_problem("circuit", circuit_pair))
        groups = (
            ("device", xref.each_device_pair(circuit_pair)),
            ("net", xref.each_net_pair(circuit_pair)),
            ("pin", xref.each_pin_pair(circuit_pair)),
            ("subcircuit", xref.each_subcircuit_pair(circuit_pair)),
        )
        for kind, pairs in groups:
            for pair in pairs:
                if kind == "pin" and is_top and promoted(pair):
                    continue
                if pair.status() != db.NetlistCrossReference.Match or None in (pair.first(), pair.second()):
                    problems.append(_pair_problem(kind, pair))

    # Nets are paired by topology alone, so two swapped ports still pair up
    # as Match. The deck flags them in its port check, and we compare the pin
    # names to reach the same verdict.
    for pair in xref.each_pin_pair(top):
        first, second = pair.first(), pair.second()
        if first is not None and second is not None and first.expanded_name().lower() != second.expanded_name().lower():
            problems.append(f"pin {_name(first)}/{_name(second)} names differ")
    problems += circuit_problems

    if problems:
        return Verdict(cell, "mismatch", problems=problems)
    return Verdict(cell, "match", devices=_count(layout_top.each_device()), nets=_count(layout_top.each_net()))


# Both verdicts

def read_verdict(cell, lvsdb, log):
    result = read_lvsdb(lvsdb, cell)
    said = read_log(log)
    if result.state == "undecided":
        return result
    if said is None:
        return Verdict(cell, "undecided", problems=[f"log {Path(log).name} gives no single verdict line"])
    if said != result.state:
        problems = [f"lvsdb says {result.state} but log says {said}"] + result.problems
        return Verdict(cell, "undecided", problems=problems)
    return result


# Runs per cell

def run_cell(cell, layout, netlist, run_dir):
    """Run the deck for one cell in its own folder under run_dir; an error verdict if it could not run."""
    try:
        run_deck(layout, netlist, cell, Path(run_dir) / cell)
    except (LvsError, KitError, OSError) as error:
        return Verdict(cell, "error", problems=[str(error)])
    return None


def cell_verdict(cell, run_dir):
    files = outputs(cell, Path(run_dir) / cell)
    return read_verdict(cell, files["lvsdb"], files["log"])


def check(cell, layout, netlist, run_dir):
    return run_cell(cell, layout, netlist, run_dir) or cell_verdict(cell, run_dir)


def check_all(jobs, run_dir):
    """Verdicts for (cell, layout, netlist) jobs, with the deck runs side by side."""
    jobs = list(jobs)
    if not jobs:
        return []

    # Only the deck processes run in threads. The lvsdb files are read
    # afterwards on this thread because klayout.db makes no promise of
    # thread safety.
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        failures = list(pool.map(lambda job: run_cell(*job, run_dir), jobs))
    return [failure or cell_verdict(job[0], run_dir) for job, failure in zip(jobs, failures)]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.klvs",
        description="Compare test-cell layouts with their xschem LVS netlists through the kit's KLayout LVS deck.",
    )
    parser.add_argument("--cell", action="append", required=True, help="top cell, repeat for several cells")
    parser.add_argument("--layout", action="append", required=True, help="GDS of the cell, one per --cell")
    parser.add_argument("--netlist", action="append", required=True, help="CDL netlist of the cell, one per --cell")
    parser.add_argument("--run-dir", required=True, help="folder that receives one run folder per cell")
    options = parser.parse_args(argv)
    if not len(options.cell) == len(options.layout) == len(options.netlist):
        parser.error("give exactly one --layout and one --netlist per --cell")
    if len(set(options.cell)) != len(options.cell):
        parser.error("a cell is named twice and would share its run folder")

    verdicts = check_all(zip(options.cell, options.layout, options.netlist), options.run_dir)
    for verdict in verdicts:
        print(verdict.line(), flush=True)
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
