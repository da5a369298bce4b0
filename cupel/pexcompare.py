"""Wiring capacitance of the squarer in a second extraction (kpex) against sign-off's own (Magic)."""

import argparse
import sys
from pathlib import Path

from cupel.rfcheck import net_name
from cupel.wiring import CELL, NETS, WiringError, _farad, _lines, read_file

LEAST_SHARE = 0.5
UNMATCHED = "(unmatched)"


def net_rows(second, first, nets=NETS):
    """Per net: the second extraction's figure, the first's, and their ratio (None where a net is missing)."""
    rows = []
    for net in nets:
        mine, theirs = second.total_ff.get(net), first.total_ff.get(net)
        ratio = mine / theirs if mine is not None and theirs else None
        rows.append((net, mine, theirs, ratio))
    return rows


def problems(second, first, names=("kpex", "magic"), nets=NETS):
    found = []
    for wiring, name in zip((second, first), names):
        missing = [net for net in nets if net not in wiring.total_ff]
        if missing:
            found.append(f"no capacitor on {', '.join(missing)} in the {name} netlist")
    mine, theirs = second.between_ff(), first.between_ff()
    if mine < LEAST_SHARE * theirs:
        found.append(f"{names[0]} total {mine:.2f} fF is under {LEAST_SHARE:g} of {names[1]}'s {theirs:.2f} fF")
    return found


def _lumped(wiring, known):
    pairs = {}
    for (one, other), value in wiring.pairs_ff.items():
        key = tuple(sorted(net if net in known else UNMATCHED for net in (one, other)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def pair_differences(second, first, count=10):
    """Net pairs by how much their capacitance differs between the two, largest first, at most count of them.

    A net named in one netlist only is lumped with the others of its kind, since
    the two extractors name unlabelled nets differently ($I1 against NET_0_09_16_905).
    """
    known = set(second.total_ff) & set(first.total_ff)
    mine, theirs = _lumped(second, known), _lumped(first, known)
    rows = [(pair, mine.get(pair, 0.0), theirs.get(pair, 0.0)) for pair in set(mine) | set(theirs)]
    # Rounded so that pairs equal but for the float sum's last bits stay in name order
    rows.sort(key=lambda row: (-round(abs(row[1] - row[2]), 6), row[0]))
    return rows[:count]


def layer_split(path, one, other, cell=CELL):
    """Capacitance between two nets by the layers that kpex names at the end of a node (GP.$3.TopMetal2).

    A node without a layer, such as the bare net or the substrate under VSS, is listed as (net).
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"netlist {path} not found")
    wanted = (one.upper(), other.upper())
    split = {}
    inside = found = False
    for number, line in _lines(path.read_text(errors="replace")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if not inside or keyword[0] != "c":
            continue
        values = [word for word in words[3:] if "=" not in word]
        if len(words) < 4 or not values:
            raise WiringError(f"{path.name} line {number}: capacitor '{line}' has no two nodes and a value")
        farad = _farad(values[0], f"{path.name} line {number}")
        nodes = words[1:3]
        nets = tuple(net_name(node).upper() for node in nodes)
        if nets not in (wanted, wanted[::-1]):
            continue
        if nets != wanted:
            nodes = nodes[::-1]
        layers = tuple(node.rsplit(".", 1)[1] if "." in node else "(net)" for node in nodes)
        split[layers] = split.get(layers, 0.0) + farad * 1e15
    if not found:
        raise WiringError(f"{path.name} has no subcircuit {cell}")
    return split


def _figure(value):
    return f"{value:10.3f}" if value is not None else f"{'-':>10}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.pexcompare",
        description="Print the wiring capacitance of GP, GN, GR, OUTP, OUTN and the whole cell in two extracted "
                    "netlists with their ratio, and fail when a net is missing or the first total is under half "
                    "of the second.")
    parser.add_argument("netlist", help="second extraction (kpex)")
    parser.add_argument("--against", required=True, help="sign-off's extraction (Magic)")
    parser.add_argument("--labels", default="kpex,magic", help="column heads of the two (default kpex,magic)")
    parser.add_argument("--pairs", type=int, default=0, help="also list the net pairs that differ most")
    parser.add_argument("--split", metavar="NET,NET",
                        help="also list the capacitance between two nets in the first netlist by layer")
    parser.add_argument("--cell", default=CELL)
    options = parser.parse_args(argv)
    names = tuple(options.labels.split(","))
    if len(names) != 2 or not all(names):
        parser.error("--labels takes two names separated by a comma")
    split = tuple(options.split.split(",")) if options.split else None
    if split and (len(split) != 2 or not all(split)):
        parser.error("--split takes two nets separated by a comma")

    try:
        second = read_file(options.netlist, options.cell)
        first = read_file(options.against, options.cell)
        if first.between_ff() <= 0:
            raise WiringError(f"{options.against} holds no capacitance between nets")
        layers = layer_split(options.netlist, *split, options.cell) if split else {}
    except (WiringError, OSError) as error:
        print(f"pexcompare: ERROR, {error}", flush=True)
        return 1

    print(f"{'net':<12}{names[0]:>10}{names[1]:>10}{'ratio':>8}")
    for net, mine, theirs, ratio in net_rows(second, first):
        share = f"{ratio:8.3f}" if ratio is not None else f"{'-':>8}"
        print(f"{net:<12}{_figure(mine)}{_figure(theirs)}{share}")
    total, reference = second.between_ff(), first.between_ff()
    print(f"{'total':<12}{_figure(total)}{_figure(reference)}{total / reference:8.3f}")
    print(f"{'within nets':<12}{_figure(sum(second.within_ff.values()))}{_figure(sum(first.within_ff.values()))}")
    print(f"{'capacitors':<12}{second.capacitors:>10}{first.capacitors:>10}")

    if options.pairs > 0:
        print()
        print(f"{'pair':<24}{names[0]:>10}{names[1]:>10}{'change':>10}")
        for (one, other), mine, theirs in pair_differences(second, first, options.pairs):
            print(f"{one + ' ' + other:<24}{mine:10.3f}{theirs:10.3f}{mine - theirs:+10.3f}")

    if split:
        print()
        print(f"{split[0] + ' layer':<14}{split[1] + ' layer':<14}{names[0]:>10}")
        for (mine, theirs), value in sorted(layers.items(), key=lambda item: (-round(item[1], 6), item[0])):
            print(f"{mine:<14}{theirs:<14}{value:10.3f}")
        print(f"{'all':<28}{sum(layers.values()):10.3f}")

    found = problems(second, first, names)
    if found:
        print(f"pexcompare: FAIL, {'; '.join(found)}", flush=True)
        return 1
    print(f"pexcompare: pass, {names[0]} holds {total:.2f} fF, {total / reference:.4f} of {names[1]}'s "
          f"{reference:.2f} fF between nets", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
