"""Squarer schematic (xschem) written from the sizes file."""

import argparse
import sys
from pathlib import Path

from cupel.sizing import SIZES, SizingError, read_sizes

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "squarer" / "squarer.sch"
HEADER = "v {xschem version=3.4.7 file_version=1.2}"

PORTS = [
    ("INP", "ipin"), ("INN", "ipin"), ("OUTP", "opin"), ("OUTN", "opin"),
    ("IBIAS", "ipin"), ("VDD", "iopin"), ("VSS", "iopin"),
]

RF_NMOS = "sg13g2_pr/sg13_lv_rf_nmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"


def um(value):
    return f"{value:g}u"


def metres(value):
    return f"{value:g}e-6"


def rppd_label(w_um, l_um):
    """The rppd symbol's own value formula, which xschem would copy unevaluated."""
    ohm = 70.0 / w_um + 260.0 * l_um / (w_um + 0.006)
    return f"{ohm / 1e3:.4g}k" if ohm >= 1e3 else f"{ohm:.4g}"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, rotation, flip, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rotation} {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def mos(self, symbol, x, y, attributes, drain, gate, source, bulk):
        self.wire(x + 20, y - 30, x + 20, y - 60, drain)
        self.wire(x - 20, y, x - 50, y, gate)
        self.wire(x + 20, y + 30, x + 20, y + 60, source)
        self.wire(x + 20, y, x + 50, y, bulk)
        self.instance(symbol, x, y, attributes)
        self.label(x + 20, y - 60, 3, 0, drain)
        self.label(x - 50, y, 0, 0, gate)
        self.label(x + 20, y + 60, 1, 0, source)
        self.label(x + 50, y, 0, 1, bulk)

    def two_pin(self, symbol, x, y, attributes, top, bottom):
        self.wire(x, y - 30, x, y - 60, top)
        self.wire(x, y + 30, x, y + 60, bottom)
        self.instance(symbol, x, y, attributes)
        self.label(x, y - 60, 3, 0, top)
        self.label(x, y + 60, 1, 0, bottom)

    def instance(self, symbol, x, y, attributes):
        body = "\n".join(f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}\n}}")

    def port(self, kind, x, y, net, number):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net} sim_pinnumber={number}}}")


def mos_attributes(name, w_um, l_um, ng, rf):
    attributes = {"name": name, "l": um(l_um), "w": um(w_um), "ng": ng, "m": 1}
    if rf:
        attributes.update({"rfmode": 1, "model": "sg13_lv_nmos", "lvs_model": "rfnmos"})
    else:
        attributes["model"] = "sg13_lv_nmos"
    attributes["spiceprefix"] = "X"
    return attributes


def rppd_attributes(name, w_um, l_um):
    return {"name": name, "w": metres(w_um), "l": metres(l_um), "model": "rppd", "body": "VSS",
            "value": rppd_label(w_um, l_um), "spiceprefix": "X", "b": 0, "m": 1}


def cmim_attributes(name, side_um):
    return {"name": name, "model": "cap_cmim", "w": metres(side_um), "l": metres(side_um), "m": 1,
            "spiceprefix": "X"}


def chain(prefix, units, start, end, node):
    """Nets of a series chain of units from `start` to `end`."""
    nets = [start] + [f"{node}{index}" for index in range(1, units)] + [end]
    return [(f"{prefix}{index + 1}", nets[index], nets[index + 1]) for index in range(units)]


def coupling_dummies(coupling):
    units, rows, frame = coupling["units"], coupling["rows"], coupling["frame"]
    if (2 * units) % rows:
        raise SizingError(f"{2 * units} coupling units do not fill {rows} rows")
    columns = 2 * units // rows
    return (columns + 2 * frame) * (rows + 2 * frame) - 2 * units


def schematic(sizes):
    quad, tail, load = sizes["quad"], sizes["tail"], sizes["load"]
    coupling, replica, gate, bias = sizes["coupling"], sizes["replica"], sizes["gate"], sizes["bias"]
    finger = quad["w_um"] / quad["ng"]
    sheet = Sheet()

    # quad and its dummies
    x = 0
    for name, drain, gate_net in (("M1", "OUTN", "GP"), ("M2", "OUTN", "GN"), ("M3", "OUTP", "GR"),
                                  ("M4", "OUTP", "GR")):
        sheet.mos(RF_NMOS, x, 0, mos_attributes(name, quad["w_um"], quad["l_um"], quad["ng"], True),
                  drain, gate_net, "TAIL", "VSS")
        x += 200
    for index in range(1, 2 * quad.get("rows", 2) + 1):
        sheet.mos(RF_NMOS, x, 0, mos_attributes(f"MD{index}", finger * quad["dummy_ng"], quad["l_um"],
                                                quad["dummy_ng"], True), "TAIL", "VSS", "TAIL", "VSS")
        x += 200

    # tail mirror and its dummies
    unit_w, unit_l, unit_ng, ratio = tail["unit_w_um"], tail["unit_l_um"], tail["unit_ng"], tail["ratio"]
    tail_finger = unit_w / unit_ng
    x = 0
    sheet.mos(NMOS, x, 300, mos_attributes("MR", unit_w, unit_l, unit_ng, False), "REF", "REF", "VSS", "VSS")
    sheet.mos(NMOS, x + 200, 300, mos_attributes("MT", ratio * unit_w, unit_l, ratio * unit_ng, False),
              "TAIL", "REF", "VSS", "VSS")
    for index in (1, 2):
        sheet.mos(NMOS, x + 200 + 200 * index, 300,
                  mos_attributes(f"MTD{index}", tail_finger * tail["dummy_ng"], unit_l, tail["dummy_ng"], False),
                  "VSS", "VSS", "VSS", "VSS")

    # loads, gate resistors and the bias chain
    x = 0
    loads = chain("RLP", load["units"], "VDD", "OUTP", "lp") + chain("RLN", load["units"], "VDD", "OUTN", "ln")
    loads += [(f"RLD{index}", "VSS", "VSS") for index in range(1, 2 * load["dummies"] + 1)]
    for name, top, bottom in loads:
        sheet.two_pin(RPPD, x, 600, rppd_attributes(name, load["w_um"], load["l_um"]), top, bottom)
        x += 160
    x = 0
    gates = [(name, top, "IBIAS") for name, top in (("RBP", "GP"), ("RBN", "GN"), ("RBR1", "GR"), ("RBR2", "GR"))]
    gates += [(f"RBD{index}", "VSS", "VSS") for index in range(1, 2 * gate["dummies"] + 1)]
    for name, top, bottom in gates:
        sheet.two_pin(RPPD, x, 900, rppd_attributes(name, gate["w_um"], gate["l_um"]), top, bottom)
        x += 160
    biases = chain("RV", bias["units"], "IBIAS", "REF", "rv")
    biases += [(f"RVD{index}", "VSS", "VSS") for index in range(1, 2 * bias["dummies"] + 1)]
    for name, top, bottom in biases:
        sheet.two_pin(RPPD, x, 900, rppd_attributes(name, bias["w_um"], bias["l_um"]), top, bottom)
        x += 160

    # coupling, replica and dummy capacitors, top plate on the gate side
    x = 0
    capacitors = [(f"CCP{index}", "GP", "INP") for index in range(1, coupling["units"] + 1)]
    capacitors += [(f"CCN{index}", "GN", "INN") for index in range(1, coupling["units"] + 1)]
    capacitors += [(f"CD{index}", "VSS", "VSS") for index in range(1, coupling_dummies(coupling) + 1)]
    for name, top, bottom in capacitors:
        sheet.two_pin(CMIM, x, 1200, cmim_attributes(name, coupling["unit_um"]), top, bottom)
        x += 160
    x = 0
    for index in range(1, replica["units"] + 1):
        sheet.two_pin(CMIM, x, 1500, cmim_attributes(f"CR{index}", replica["unit_um"]), "GR", "VSS")
        x += 160

    for number, (net, kind) in enumerate(PORTS, 1):
        sheet.port(kind, -400, -80 + 40 * number, net, number)

    quad_names = " ".join(("M1", "M2", "M3", "M4"))
    load_names = " ".join(name for name, _, _ in loads if not name.startswith("RLD"))
    coupling_names = " ".join(name for name, _, _ in capacitors if not name.startswith("CD"))
    matched = "\n".join([
        f"*.matched quad mos {quad_names}",
        "*.matched tail mos MR MT",
        f"*.matched loads rppd {load_names}",
        f"*.matched coupling cmim {coupling_names}",
    ])
    text = ("squarer: generated by make size (python3 -m cupel.squarer_schematic) from cells/squarer/sizes.toml,"
            " do not edit")
    lines = [HEADER, "G {}", "K {}", "V {}", f"S {{{matched}}}", "E {}",
             f"T {{{text}}} -400 -200 0 0 0.3 0.3 {{}}"]
    return "\n".join(lines + sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the squarer schematic from the sizes file.")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--out", type=Path, default=SCHEMATIC)
    args = parser.parse_args(argv)
    try:
        text = schematic(read_sizes(args.sizes))
    except SizingError as error:
        print(f"squarer_schematic: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"squarer_schematic: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
