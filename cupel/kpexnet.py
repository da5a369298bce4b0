"""The squarer's klayout-pex netlist, made ready for sign-off and the benches.

kpex writes the .SUBCKT ports in the order the layout has them, and promotes
the labelled inner nets (GP, GN, GR, TAIL, REF) to ports. This adapter writes
the ports in the schematic's order, keeps the labelled nets inside, and fails
when a schematic port is missing or doubled, when a port is neither a
schematic port nor a labelled net, or when a labelled net is missing (kpex
names an unlabelled net by a generated name such as $7).

kpex writes the kit's MOS and rppd cards as for a schematic. The kit models
add an estimate of the layout's overlap and fringe capacitance (MOS) and of
the head contacts (rppd) unless pre_layout=0 and postsim=1 are set, and the
extracted wiring holds those parts already, so the adapter sets both, as
sign-off's own extraction (Magic) writes them.

kpex couples every pair of shapes within its halo, so most of its capacitors
are tiny and make the netlist slow to simulate. With a threshold, every
capacitor under it is moved to ground at both of its ends, which keeps the
capacitance on every node and loses only the coupling.
"""

import argparse
import re
import sys
from pathlib import Path

from cupel import wiring

CELL = "squarer"
LABELLED = ("GP", "GN", "GR", "TAIL", "REF")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
POST_LAYOUT = {model: ("pre_layout", "0") for model in MOS_MODELS}
POST_LAYOUT.update({model: ("postsim", "1") for model in RESISTOR_MODELS})


class AdaptError(RuntimeError):
    pass


def farad(text, where="value"):
    match = wiring.VALUE.fullmatch(text.strip())
    if not match:
        raise AdaptError(f"{where}: capacitance '{text}' is not a number")
    return float(match.group(1)) * wiring.SCALE.get((match.group(2) or "").lower(), 1.0)


def _lines(text):
    """Lines with '+' continuations joined, each with the number of its first line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise AdaptError(f"line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def net_name(node):
    """Net of an extracted node: kpex writes GP.P0.GatPoly for a piece of GP, and \\$I1 for an unnamed net."""
    return re.split(r"\.", node.lstrip("\\"), maxsplit=1)[0].upper()


def subckt_ports(text, cell=CELL, source="netlist"):
    """Ports of the subcircuit cell, in order, from a SPICE or CDL netlist."""
    for number, line in _lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise AdaptError(f"{source} line {number}: subcircuit {cell} has no ports")
            return ports
    raise AdaptError(f"{source} has no subcircuit {cell}")


def _model(words):
    """Model of an X card: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if len(names) >= 2 else None


def adapt(text, schematic_ports, cell=CELL, labelled=LABELLED, source="kpex netlist", threshold=0.0,
          ground="VSS"):
    """The kpex netlist with the schematic's ports and the post-layout switches, as text.

    A capacitor under threshold (in farads) is replaced by its value to ground at each of its
    two nodes, summed into one capacitor a node.
    """
    if not text.strip():
        raise AdaptError(f"{source} is empty")
    lines = _lines(text)
    start = end = None
    for index, (_, line) in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if start is not None:
                raise AdaptError(f"{source} holds subcircuit {cell} twice")
            start = index
        elif keyword == ".ends" and start is not None and end is None:
            end = index
    if start is None:
        raise AdaptError(f"{source} has no subcircuit {cell}")
    if end is None:
        raise AdaptError(f"{source}: subcircuit {cell} has no .ENDS")

    ports = [word for word in lines[start][1].split()[2:] if "=" not in word]
    wanted = {port.upper() for port in schematic_ports}
    known = {net.upper() for net in labelled}
    seen = {}
    for port in ports:
        key = port.upper()
        if key in seen:
            raise AdaptError(f"{source}: port {port} is listed twice on the .SUBCKT line")
        seen[key] = port
        if key not in wanted and key not in known:
            raise AdaptError(f"{source}: port {port} is neither a schematic port nor a labelled net "
                             f"({', '.join(labelled)})")
    missing = [port for port in schematic_ports if port.upper() not in seen]
    if missing:
        raise AdaptError(f"{source}: schematic port{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                         f"missing from the .SUBCKT line")

    body = []
    nets = set(seen)
    cards = 0
    lumped = 0
    grounded = {}
    for number, line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0].startswith("."):
            raise AdaptError(f"{source} line {number}: '{words[0]}' inside the subcircuit")
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].upper() == "X":
            model = _model(words)
            if model is None:
                raise AdaptError(f"{source} line {number}: '{line}' has no nodes and model")
            nodes = nodes[:-1]
            if model in POST_LAYOUT:
                key, value = POST_LAYOUT[model]
                if not any(word.lower().startswith(key + "=") for word in words):
                    line = f"{line} {key}={value}"
            cards += 1
        elif words[0][0].upper() in "RC":
            if len(nodes) < 3:
                raise AdaptError(f"{source} line {number}: '{line}' has no two nodes and a value")
            value, nodes = nodes[2], nodes[:2]
            if words[0][0].upper() == "C" and threshold > 0:
                farads = farad(value, f"{source} line {number}")
                if farads < threshold:
                    lumped += 1
                    for node in nodes:
                        if node != ground and nodes[0] != nodes[1]:
                            grounded[node] = grounded.get(node, 0.0) + farads
                    nets.update(net_name(node) for node in nodes)
                    continue
        else:
            raise AdaptError(f"{source} line {number}: element '{words[0]}' is not a device, resistor or capacitor")
        nets.update(net_name(node) for node in nodes)
        body.append(line)
    if not cards:
        raise AdaptError(f"{source}: subcircuit {cell} holds no device")
    absent = [net for net in labelled if net.upper() not in nets]
    if absent:
        raise AdaptError(f"{source}: labelled net{'s' if len(absent) > 1 else ''} {', '.join(absent)} "
                         "not found (kpex names an unlabelled net by a generated name such as $7)")

    for index, node in enumerate(sorted(grounded), 1):
        body.append(f"Clumped_{index} {node} {ground} {grounded[node] * 1e15:.6g}f")

    header = [line for _, line in lines[:start] if line.startswith("*") or not line]
    out = [f"* Generated by python3 -m cupel.kpexnet from {source}: ports in the schematic's order,",
           "* pre_layout=0 on MOS cards and postsim=1 on rppd cards. Do not edit."]
    if threshold > 0:
        out.append(f"* {lumped} capacitors under {threshold * 1e15:g} fF moved to {ground} at both ends, "
                   f"as {len(grounded)} capacitors")
    out += header
    out.append(f".SUBCKT {lines[start][1].split()[1]} {' '.join(seen[port.upper()] for port in schematic_ports)}")
    out += body
    out.append(lines[end][1])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.kpexnet",
        description="Write a klayout-pex netlist with the schematic's port order and the kit's post-layout "
                    "switches, failing on a missing or doubled port or a missing labelled net.")
    parser.add_argument("kpex", type=Path, help="netlist written by kpex")
    parser.add_argument("--schematic", type=Path, required=True, help="schematic netlist (.cdl or .spice)")
    parser.add_argument("--out", type=Path, required=True, help="adapted netlist")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--cthresh", default="0", help="capacitors under this value (such as 0.01f) go to ground")
    parser.add_argument("--ground", default="VSS", help="node that takes the capacitors under --cthresh")
    options = parser.parse_args(argv)
    try:
        for path in (options.kpex, options.schematic):
            if not path.is_file():
                raise AdaptError(f"{path} not found")
        threshold = farad(options.cthresh, "--cthresh")
        if threshold < 0:
            raise AdaptError(f"--cthresh {options.cthresh} is negative")
        ports = subckt_ports(options.schematic.read_text(errors="replace"), options.cell, str(options.schematic))
        text = adapt(options.kpex.read_text(errors="replace"), ports, options.cell, source=str(options.kpex),
                     threshold=threshold, ground=options.ground)
    except AdaptError as error:
        print(f"kpexnet: ERROR, {error}", file=sys.stderr, flush=True)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"kpexnet: wrote {options.out} with the ports {' '.join(ports)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
