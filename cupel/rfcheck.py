"""RF model rule: the squarer's quad devices must run with the kit's rfmode=1 card."""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELL = "squarer"
QUAD_ON_NET = {"GP": 1, "GN": 1, "GR": 2}
RF_NETS = tuple(QUAD_ON_NET)
CELLS_FILE = "cells.spice"
SIZES_FILE = Path(__file__).resolve().parents[1] / "cells" / "squarer" / "sizes.toml"
# Layout widths sit on the 5 nm grid, so 1 nm only absorbs rounding in the netlist
WIDTH_TOLERANCE_UM = 0.001
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)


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
    name: str
    model: str
    gate: str
    nets: int
    parameters: dict
    line: int

    @property
    def rfmode(self):
        return self.parameters.get("rfmode", "")


@dataclass
class Quad:
    names: list
    model: str
    w_um: float


# Quad sizes

def read_quad(path=SIZES_FILE):
    path = Path(path)
    if not path.is_file():
        raise RfcheckError(f"sizes file {path} not found")
    try:
        quad = tomllib.loads(path.read_text()).get("quad")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RfcheckError(f"sizes file {path} cannot be read ({error})") from None
    if not isinstance(quad, dict):
        raise RfcheckError(f"{path} has no [quad] table")
    names, model, width = quad.get("names"), quad.get("device"), quad.get("w_um")
    if not isinstance(names, list) or len(names) != sum(QUAD_ON_NET.values()) or not all(
            isinstance(name, str) and name for name in names) or len(set(names)) != len(names):
        raise RfcheckError(f"{path}: [quad] names must be {sum(QUAD_ON_NET.values())} distinct names, not {names!r}")
    if not isinstance(model, str) or not model:
        raise RfcheckError(f"{path}: [quad] has no device")
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise RfcheckError(f"{path}: [quad] w_um is {width!r}, not a positive width")
    return Quad(names, model, float(width))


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


def leaf_devices(subcircuits, cell=CELL, source="netlist"):
    """Every X or M card inside cell that is not an instance of a subcircuit, flattened."""
    top = subcircuits.get(cell.lower())
    if top is None:
        raise RfcheckError(f"{source} has no subcircuit {cell}")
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
            gate = outer[1] if len(outer) > 1 else ""
            found.append(Device(prefix + words[0].upper(), words[0].upper(), model.lower(), gate, len(nodes),
                                parameters, number))

    walk(top, {pin: pin for pin in top.pins}, "", 0)
    return found


def net_name(net):
    """Net of an extracted node, which sign-off's rc extraction writes as GP__piece and klayout-pex as GP.P0.GatPoly."""
    return re.split(r"__|\.", net, maxsplit=1)[0]


def _number(text):
    match = NUMBER.fullmatch(text.strip("{}'\" "))
    if not match:
        return None
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def _rfmode_problem(device, source):
    if not device.rfmode:
        return f"{device.path} (gate {device.gate}) has no rfmode"
    value = _number(device.rfmode)
    if value is None:
        raise RfcheckError(f"{source}: {device.path} has an unparsed rfmode '{device.rfmode}'")
    if value != 1:
        return f"{device.path} (gate {device.gate}) has rfmode={device.rfmode}"
    return None


def _width_um(device, source):
    width, multiplier = _number(device.parameters.get("w", "")), _number(device.parameters.get("m", "1"))
    if width is None or multiplier is None:
        raise RfcheckError(f"{source} line {device.line}: {device.path} has no width and multiplier that parse "
                           f"(w={device.parameters.get('w', '')} m={device.parameters.get('m', '1')})")
    return width * multiplier * 1e6


def by_name(devices, quad, source):
    """Problems of the quad devices found by name, or None when the netlist carries none of the names."""
    wanted = {name: {name.upper(), "X" + name.upper()} for name in quad.names}
    named = {name: [device for device in devices if device.name in cards] for name, cards in wanted.items()}
    if not any(named.values()):
        return None
    problems = []
    for name, found in named.items():
        if not found:
            problems.append(f"quad device {name} is missing")
        elif len(found) > 1:
            problems.append(f"quad device {name} matches {len(found)} cards ({' '.join(d.path for d in found)})")
        elif found[0].model != quad.model:
            problems.append(f"quad device {name} ({found[0].path}) is a {found[0].model}, not a {quad.model}")
        elif problem := _rfmode_problem(found[0], source):
            problems.append(problem)
    return problems


def by_net(devices, quad, source):
    """Problems of the quad devices found by gate net, and the devices found."""
    on_nets = [device for device in devices if device.model == quad.model and net_name(device.gate) in QUAD_ON_NET]
    if not on_nets:
        return [f"no {quad.model} in the cell has its gate on {', '.join(RF_NETS)}"], []
    problems = [problem for device in on_nets if (problem := _rfmode_problem(device, source))]
    for net, count in QUAD_ON_NET.items():
        width = sum(_width_um(device, source) for device in on_nets if net_name(device.gate) == net)
        expected = count * quad.w_um
        if abs(width - expected) > WIDTH_TOLERANCE_UM:
            problems.append(f"{quad.model} gates on {net} add up to {width:.6g} um, the quad has {expected:.6g} um "
                            f"there ({count} x {quad.w_um:g} um)")
    return problems, on_nets


def check_text(text, cell=CELL, source="netlist", quad=None):
    """Paths of the devices that passed; raises RfcheckError with every reason to fail."""
    quad = quad or read_quad()
    devices = leaf_devices(parse_subcircuits(text, source), cell, source)
    for device in devices:
        if device.model == quad.model and device.nets != 4:
            raise RfcheckError(f"{source} line {device.line}: {quad.model} {device.path} has {device.nets} nets, "
                               "expected 4")
    named = by_name(devices, quad, source)
    problems, on_nets = by_net(devices, quad, source)
    problems = (named or []) + [problem for problem in problems if problem not in (named or [])]
    if problems:
        raise RfcheckError(f"{source}: " + "; ".join(problems))
    return [device.path for device in on_nets]


def check_file(path, cell=CELL, quad=None):
    path = Path(path)
    if not path.is_file():
        raise RfcheckError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RfcheckError(f"netlist {path} cannot be read ({error})") from None
    return check_text(text, cell, str(path), quad)


def default_netlist():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RfcheckError("no netlist given and SIGNOFF_DIR is not set")
    return Path(folder) / CELLS_FILE


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.rfcheck",
        description="Fail unless the quad devices of the cell, found by name and by gate net, carry rfmode=1 "
                    "and add up to the quad's gate width on each of " + ", ".join(RF_NETS) + ".",
    )
    parser.add_argument("netlist", nargs="?", help=f"netlist of the run (default $SIGNOFF_DIR/{CELLS_FILE})")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to check (default {CELL})")
    parser.add_argument("--sizes", default=SIZES_FILE, type=Path, help="sizes file with the [quad] table")
    options = parser.parse_args(argv)
    try:
        path = Path(options.netlist) if options.netlist else default_netlist()
        passed = check_file(path, options.cell, read_quad(options.sizes))
    except RfcheckError as error:
        print(f"rfcheck: FAIL {error}", file=sys.stderr)
        return 1
    print(f"rfcheck: pass {path}: {len(passed)} devices on {', '.join(RF_NETS)} carry rfmode=1 "
          f"({' '.join(passed)})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
