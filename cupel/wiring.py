"""Wiring capacitance of the squarer's gate and output nets in an extracted netlist, against the layout plan."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cupel.rfcheck import net_name

CELL = "squarer"
NETS = ("GP", "GN", "GR", "OUTP", "OUTN")
GATE_MAX_FF = 150.0
GATE_BALANCE = 0.02
OUTPUT_MAX_FF = 100.0
DEFAULT = "build/pex/squarer_magic.spice"

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum])?f?$", re.I)


class WiringError(RuntimeError):
    pass


@dataclass
class Wiring:
    cell: str
    total_ff: dict = field(default_factory=dict)
    within_ff: dict = field(default_factory=dict)
    pairs_ff: dict = field(default_factory=dict)
    capacitors: int = 0

    def between_ff(self):
        return sum(self.pairs_ff.values())


def _farad(text, where):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise WiringError(f"{where}: capacitance '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def _lines(text):
    """Netlist lines with '+' continuations joined, each with its line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read_text(text, cell=CELL, source="netlist"):
    """Capacitance on each net of the cell, summed over every capacitor with one end on it.

    A capacitor between two pieces of one net is kept apart, since it does not load the net.
    """
    wiring = Wiring(cell)
    inside = found = False
    for number, line in _lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        where = f"{source} line {number}"
        values = [word for word in words[3:] if "=" not in word]
        if len(words) < 4 or not values:
            raise WiringError(f"{where}: capacitor '{line}' has no two nodes and a value")
        farad = _farad(values[0], where)
        first, second = net_name(words[1]).upper(), net_name(words[2]).upper()
        wiring.capacitors += 1
        if first == second:
            wiring.within_ff[first] = wiring.within_ff.get(first, 0.0) + farad * 1e15
            continue
        for net in (first, second):
            wiring.total_ff[net] = wiring.total_ff.get(net, 0.0) + farad * 1e15
        pair = tuple(sorted((first, second)))
        wiring.pairs_ff[pair] = wiring.pairs_ff.get(pair, 0.0) + farad * 1e15
    if not found:
        raise WiringError(f"{source} has no subcircuit {cell}")
    if not wiring.capacitors:
        raise WiringError(f"{source}: subcircuit {cell} holds no capacitor, so it was not extracted with wiring")
    return wiring


def read_file(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"netlist {path} not found")
    return read_text(path.read_text(errors="replace"), cell, path.name)


def problems(wiring):
    """Every net of NETS without wiring, and every limit of the layout plan that the nets miss."""
    missing = [net for net in NETS if net not in wiring.total_ff]
    if missing:
        return [f"no capacitor on {', '.join(missing)} (an unlabelled net takes a generated name)"]
    values = wiring.total_ff
    found = []
    for net in ("GP", "GN"):
        if values[net] > GATE_MAX_FF:
            found.append(f"{net} {values[net]:.2f} fF over {GATE_MAX_FF:g} fF")
    for net in ("OUTP", "OUTN"):
        if values[net] > OUTPUT_MAX_FF:
            found.append(f"{net} {values[net]:.2f} fF over {OUTPUT_MAX_FF:g} fF")
    low, high = sorted((values["GP"], values["GN"]))
    if high - low > GATE_BALANCE * low:
        found.append(f"GP and GN differ by {100 * (high - low) / low:.2f} % of the smaller, over "
                     f"{100 * GATE_BALANCE:g} %")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.wiring",
        description="Sum the wiring capacitance of GP, GN, GR, OUTP and OUTN in an extracted netlist and judge "
                    "it against the layout plan.")
    parser.add_argument("netlist", nargs="?", default=DEFAULT, help=f"extracted netlist (default {DEFAULT})")
    parser.add_argument("--cell", default=CELL)
    options = parser.parse_args(argv)
    try:
        wiring = read_file(options.netlist, options.cell)
    except (WiringError, OSError) as error:
        print(f"wiring: ERROR, {error}", flush=True)
        return 1
    for net in NETS:
        if net in wiring.total_ff:
            print(f"wiring_{net.lower()}_ff = {wiring.total_ff[net]:.3f}")
    found = problems(wiring)
    if found:
        print(f"wiring: FAIL, {'; '.join(found)}", flush=True)
        return 1
    print(f"wiring: pass, {wiring.capacitors} capacitors in {options.netlist}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
