"""Schematic netlist split into one MOS card per finger, as the extractors write it."""

import argparse
import math
import re
import sys
from pathlib import Path

from cupel import rfcheck

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Diffusion areas and perimeters belong to the whole device and do not split by finger
UNSPLIT = ("as", "ad", "ps", "pd", "nrs", "nrd")


class FingersError(RuntimeError):
    pass


def _number(text):
    match = rfcheck.NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * rfcheck.SCALE.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def _micron(value_um):
    return f"{value_um:.12g}u"


# Card parsing

def _logical_lines(text, source):
    """Lines with continuations joined, as (first line number, text); comments stay as they are."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*") or not lines[-1][1].strip():
                raise FingersError(f"{source} line {number}: continuation with no card before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
            continue
        lines.append((number, raw))
    return lines


def _mos_card(words, source, number):
    """Name, nets, model and parameters of a card, or None when it is not an LV MOS card."""
    if words[0][0].upper() not in "XM":
        return None
    nets, parameters, model = [], {}, None
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise FingersError(f"{source} line {number}: unparsed parameter '{word}' on {words[0]}")
            if key.lower() in parameters:
                raise FingersError(f"{source} line {number}: {words[0]} sets {key} twice")
            parameters[key.lower()] = value
        elif parameters:
            raise FingersError(f"{source} line {number}: '{word}' after the parameters of {words[0]}")
        else:
            nets.append(word)
    if nets and nets[-1].lower() in MODELS:
        model = nets.pop().lower()
    elif any(word.lower() in MODELS for word in nets):
        raise FingersError(f"{source} line {number}: {words[0]} names its model among its nets")
    if model is None:
        return None
    if len(nets) != 4:
        raise FingersError(f"{source} line {number}: {model} {words[0]} has {len(nets)} nets, expected 4")
    return words[0], nets, model, parameters


def _whole(parameters, key, name, source, number):
    text = parameters.get(key)
    if text is None:
        raise FingersError(f"{source} line {number}: {name} has no {key}")
    value = _number(text)
    if value is None or value != round(value) or value < 1:
        raise FingersError(f"{source} line {number}: {name} has {key}={text}, not a whole number of at least 1")
    return int(round(value))


# Splitting

def split_card(words, source="netlist", number=0, finger_um=None):
    """Cards, one per finger, that replace an LV MOS card; None for any other card."""
    card = _mos_card(words, source, number)
    if card is None:
        return None
    name, nets, model, parameters = card
    fingers = _whole(parameters, "ng", name, source, number)
    multiplier = _whole(parameters, "m", name, source, number) if "m" in parameters else 1
    if multiplier != 1:
        raise FingersError(f"{source} line {number}: {name} has m={parameters['m']}; only m=1 is split")
    for key in UNSPLIT:
        if key in parameters:
            raise FingersError(f"{source} line {number}: {name} sets {key}, which cannot be split by finger")
    if "l" not in parameters:
        raise FingersError(f"{source} line {number}: {name} has no l")
    width = _number(parameters.get("w", ""))
    if width is None or width <= 0:
        raise FingersError(f"{source} line {number}: {name} has w={parameters.get('w', '')}, not a positive width")

    width_um = width * 1e6
    if finger_um is not None and _number(parameters.get("rfmode", "0")) == 1:
        fingers, width_um = refinger(name, nets[1], width_um, fingers, finger_um, source, number)

    cards = []
    for finger in range(1, fingers + 1):
        values = dict(parameters, w=_micron(width_um / fingers), ng="1")
        cards.append(" ".join([f"{name}_{finger}", *nets, model] + [f"{key}={value}" for key, value in values.items()]))
    return cards


def refinger(name, gate, width_um, fingers, finger_um, source="netlist", number=0):
    """Fingers and total width of an RF device drawn with fingers of finger_um instead.

    A quad device (gate on GP, GN or GR) keeps its width, and any other RF device
    (the quad's dummies) keeps its finger count.
    """
    if rfcheck.net_name(gate.upper()) in rfcheck.RF_NETS:
        count = width_um / finger_um
        if abs(count - round(count)) > 1e-9 or round(count) < 1:
            raise FingersError(f"{source} line {number}: {name} is {width_um:g} um wide, not a whole number "
                               f"of {finger_um:g} um fingers")
        return int(round(count)), width_um
    return fingers, fingers * finger_um


def split_text(text, source="netlist", finger_um=None):
    """The netlist with every LV MOS card split by finger, and the number of cards split."""
    if not text.strip():
        raise FingersError(f"{source} is empty")
    lines, split, subcircuits = [], 0, 0
    for number, line in _logical_lines(text, source):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
        cards = None if keyword.startswith(".") else split_card(
            re.sub(r"\s*=\s*", "=", line).split(), source, number, finger_um)
        if cards is None:
            lines.append(line)
            continue
        lines.extend(cards)
        split += 1
    if subcircuits == 0:
        raise FingersError(f"{source} has no .subckt")
    if split == 0:
        raise FingersError(f"{source} has no {' or '.join(MODELS)} card")
    return "\n".join(lines) + "\n", split


def split_file(source, target, finger_um=None):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise FingersError(f"netlist {source} not found")
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FingersError(f"netlist {source} cannot be read ({error})") from None
    result, count = split_text(text, str(source), finger_um)
    note = f" with RF fingers of {finger_um:g} um" if finger_um is not None else ""
    header = f"** Per-finger copy of {source}{note}, written by python3 -m cupel.fingers\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + result)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.fingers",
        description="Write a copy of a netlist in which every " + " and ".join(MODELS) + " card becomes one card "
                    "per finger (ng=1, w=W/ng), as the extractors write them.",
    )
    parser.add_argument("source", type=Path, help="schematic netlist")
    parser.add_argument("target", type=Path, help="per-finger netlist to write")
    parser.add_argument("--finger-um", type=float,
                        help="redraw every rfmode=1 device with fingers of this width first (a study of the "
                             "finger width): quad devices keep their width, their dummies their finger count")
    options = parser.parse_args(argv)
    if options.finger_um is not None and not (math.isfinite(options.finger_um) and options.finger_um > 0):
        print(f"fingers: --finger-um {options.finger_um:g} is not a positive width", file=sys.stderr)
        return 1
    try:
        count = split_file(options.source, options.target, options.finger_um)
    except FingersError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    print(f"fingers: {options.target}: {count} MOS cards split by finger", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
