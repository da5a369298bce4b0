"""RF model rule: the squarer's quad devices must run with the kit's rfmode=1 card."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "squarer"
RF_NETS = ("GP", "GN", "GR")
MODEL = "sg13_lv_nmos"
CELLS_FILE = "cells.spice"


class RfcheckError(RuntimeError):
    pass


@dataclass
class Subcircuit:
    name: str
    pins: list
    lines: list


@dataclass
class Device:
    path: str
    gate: str
    rfmode: str


# Netlist reading

def _logical_lines(text, source):
    """Card lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RfcheckError(f"{source} line {number}: continuation with no card before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_subcircuits(text, source="netlist"):
    subcircuits = {}
    current = None
    for number, line in _logical_lines(text, source):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise RfcheckError(f"{source} line {number}: .subckt inside {current.name}, which has no .ends")
            if len(words) < 2:
                raise RfcheckError(f"{source} line {number}: .subckt with no name")
            name = words[1].lower()
            if name in subcircuits:
                raise RfcheckError(f"{source} line {number}: subcircuit {words[1]} is defined twice")
            pins = [word.upper() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1], pins, [])
            subcircuits[name] = current
        elif keyword == ".ends":
            if current is None:
                raise RfcheckError(f"{source} line {number}: .ends with no .subckt")
            current = None
        elif current is not None:
            current.lines.append((number, words))
    if current is not None:
        raise RfcheckError(f"{source}: subcircuit {current.name} has no .ends")
    return subcircuits


def _instance(words, source, number):
    """Nets, model and parameters of an X or M card."""
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise RfcheckError(f"{source} line {number}: unparsed parameter '{word}' on {words[0]}")
            parameters[key.lower()] = value
    if len(nodes) < 2:
        raise RfcheckError(f"{source} line {number}: unparsed card '{' '.join(words)}'")
    if words[0][0].upper() == "M":
        return nodes[:4], nodes[4] if len(nodes) > 4 else "", parameters
    return nodes[:-1], nodes[-1], parameters


def devices_on_nets(subcircuits, cell=CELL, nets=RF_NETS, source="netlist"):
    """Every MODEL device inside cell, flattened, whose gate is on one of the cell's nets."""
    top = subcircuits.get(cell.lower())
    if top is None:
        raise RfcheckError(f"{source} has no subcircuit {cell}")
    wanted = {net.upper() for net in nets}
    found = []

    def walk(subcircuit, mapping, prefix, depth):
        if depth > 20:
            raise RfcheckError(f"{source}: subcircuit {subcircuit.name} nests more than 20 levels deep")
        for number, words in subcircuit.lines:
            letter = words[0][0].upper()
            if letter not in "XM":
                continue
            nodes, model, parameters = _instance(words, source, number)
            outer = [mapping.get(node.upper(), prefix + node.upper()) for node in nodes]
            child = subcircuits.get(model.lower())
            if child is not None and letter == "X":
                if len(outer) != len(child.pins):
                    raise RfcheckError(f"{source} line {number}: {words[0]} has {len(outer)} nets, "
                                       f"subcircuit {child.name} has {len(child.pins)} pins")
                walk(child, dict(zip(child.pins, outer)), f"{prefix}{words[0].upper()}.", depth + 1)
                continue
            if model.lower() != MODEL:
                continue
            if len(nodes) != 4:
                raise RfcheckError(f"{source} line {number}: {MODEL} {words[0]} has {len(nodes)} nets, expected 4")
            if outer[1] in wanted:
                found.append(Device(prefix + words[0].upper(), outer[1], parameters.get("rfmode", "")))

    walk(top, {pin: pin for pin in top.pins}, "", 0)
    return found


def _rfmode_value(text):
    value = text.strip("{}'\" ")
    try:
        return float(value)
    except ValueError:
        return None


def check_text(text, cell=CELL, source="netlist"):
    """Names of the devices that passed; raises RfcheckError on the first reason to fail."""
    devices = devices_on_nets(parse_subcircuits(text, source), cell, RF_NETS, source)
    if not devices:
        raise RfcheckError(f"{source}: no {MODEL} in {cell} has its gate on {', '.join(RF_NETS)}")
    lacking = []
    for device in devices:
        if not device.rfmode:
            lacking.append(f"{device.path} (gate {device.gate}) has no rfmode")
            continue
        value = _rfmode_value(device.rfmode)
        if value is None:
            raise RfcheckError(f"{source}: {device.path} has an unparsed rfmode '{device.rfmode}'")
        if value != 1:
            lacking.append(f"{device.path} (gate {device.gate}) has rfmode={device.rfmode}")
    if lacking:
        raise RfcheckError(f"{source}: " + "; ".join(lacking))
    return [device.path for device in devices]


def check_file(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise RfcheckError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RfcheckError(f"netlist {path} cannot be read ({error})") from None
    return check_text(text, cell, str(path))


def default_netlist():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RfcheckError("no netlist given and SIGNOFF_DIR is not set")
    return Path(folder) / CELLS_FILE


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.rfcheck",
        description=f"Fail unless every {MODEL} of the cell with its gate on {', '.join(RF_NETS)} carries rfmode=1.",
    )
    parser.add_argument("netlist", nargs="?", help=f"netlist of the run (default $SIGNOFF_DIR/{CELLS_FILE})")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to check (default {CELL})")
    options = parser.parse_args(argv)
    try:
        path = Path(options.netlist) if options.netlist else default_netlist()
        passed = check_file(path, options.cell)
    except RfcheckError as error:
        print(f"rfcheck: FAIL {error}", file=sys.stderr)
        return 1
    print(f"rfcheck: pass {path}: {len(passed)} devices on {', '.join(RF_NETS)} carry rfmode=1 "
          f"({' '.join(passed)})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
