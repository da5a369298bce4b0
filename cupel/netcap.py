"""Hand estimate of a net's wiring capacitance from its drawn shapes in kpex's lvsdb and kpex's layer table."""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

CELL = "squarer"
TECH = "build/kpex-venv/lib/python3.12/site-packages/klayout_pex_protobuf/ihp-sg13g2_tech.pb.json"
HALO_UM = 8.0

# table layer, and the lvsdb layer of kpex's deck that holds the net's shapes
LAYERS = (
    ("GatPoly", "poly_con"),
    ("Metal1", "metal1_con"),
    ("Metal2", "metal2_con"),
    ("Metal3", "metal3_con"),
    ("Metal4", "metal4_con"),
    ("Metal5", "metal5_con"),
    ("TopMetal1", "topmetal1_con"),
    ("TopMetal2", "topmetal2_con"),
)


class NetcapError(RuntimeError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetcapError(f"{where} is '{value}', not a number")
    return float(value)


def read_table(path):
    """Substrate area (aF/um2) and perimeter (aF/um) capacitance, and sidewall capacitance and offset, per layer."""
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"layer table {path} not found")
    try:
        capacitance = json.loads(path.read_text())["process_parasitics"]["capacitance"]
        substrates = {row["layer_name"]: row for row in capacitance["substrates"]}
        sidewalls = {row["layer_name"]: row for row in capacitance["sidewalls"]}
    except (ValueError, KeyError, TypeError) as error:
        raise NetcapError(f"layer table {path.name} has no capacitance table ({type(error).__name__}: {error})")
    substrate, sidewall = {}, {}
    for layer, _ in LAYERS:
        if layer not in substrates or layer not in sidewalls:
            raise NetcapError(f"layer table {path.name} has no substrate or sidewall row for {layer}")
        row = substrates[layer]
        substrate[layer] = (_number(row.get("area_capacitance"), f"{layer} area capacitance"),
                            _number(row.get("perimeter_capacitance"), f"{layer} perimeter capacitance"))
        row = sidewalls[layer]
        sidewall[layer] = (_number(row.get("capacitance"), f"{layer} sidewall capacitance"),
                           _number(row.get("offset"), f"{layer} sidewall offset"))
    return substrate, sidewall


def read_lvsdb(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"lvsdb {path} not found")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise NetcapError(f"lvsdb {path.name} is unreadable ({str(error).splitlines()[0]})")
    circuit = lvs.netlist().circuit_by_name(cell) if lvs.netlist() else None
    if circuit is None:
        raise NetcapError(f"lvsdb {path.name} has no circuit {cell}")
    missing = [name for _, name in LAYERS if lvs.layer_by_name(name) is None]
    if missing:
        raise NetcapError(f"lvsdb {path.name} has no layer {', '.join(missing)}, so it is not from kpex's deck")
    return lvs, circuit


def net_regions(lvs, circuit, net):
    """Merged shapes of one net on every wiring layer."""
    found = circuit.net_by_name(net)
    if found is None:
        raise NetcapError(f"no net {net} in circuit {circuit.name}")
    regions = {layer: lvs.shapes_of_net(found, lvs.layer_by_name(name), True).merged() for layer, name in LAYERS}
    if all(region.is_empty() for region in regions.values()):
        raise NetcapError(f"net {net} has no shapes on any wiring layer")
    return regions


def field_rows(regions, substrate, dbu):
    """Per layer: area (um2), perimeter (um), and its area and fringe capacitance to the substrate (fF)."""
    rows = []
    for layer, _ in LAYERS:
        region = regions[layer]
        if region.is_empty():
            continue
        area, perimeter = region.area() * dbu * dbu, region.perimeter() * dbu
        per_area, per_length = substrate[layer]
        rows.append((layer, area, perimeter, area * per_area / 1000, perimeter * per_length / 1000))
    return rows


def sidewall_rows(lvs, circuit, net, other, sidewall, dbu, halo_um=HALO_UM):
    """Per layer: length of the net's edges that face the other net within the halo, and the sum of length times
    the sidewall capacitance over (distance + offset), in fF.

    A facing pair counts only when no shape of any net lies between the two edges.
    """
    mine, theirs = net_regions(lvs, circuit, net), net_regions(lvs, circuit, other)
    rows = []
    for layer, name in LAYERS:
        if mine[layer].is_empty() or theirs[layer].is_empty():
            continue
        everything = db.Region()
        for each in circuit.each_net():
            everything += lvs.shapes_of_net(each, lvs.layer_by_name(name), True)
        everything.merge()
        per_length, offset = sidewall[layer]
        length = capacitance = 0.0
        pairs = mine[layer].separation_check(theirs[layer], int(round(halo_um / dbu)), False, db.Metrics.Projection)
        for pair in pairs.each():
            if not (db.Region(pair.polygon(0)) & everything).is_empty():
                continue
            facing = min(pair.first.length(), pair.second.length()) * dbu
            length += facing
            capacitance += facing * per_length / (pair.distance() * dbu + offset) / 1000
        if length:
            rows.append((layer, length, capacitance))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.netcap",
        description="Estimate a net's capacitance to the substrate from its area and perimeter per layer in kpex's "
                    "lvsdb, and optionally its sidewall coupling to a second net, with kpex's layer table.")
    parser.add_argument("lvsdb", help="lvsdb written by kpex's LVS run")
    parser.add_argument("--net", required=True)
    parser.add_argument("--against", help="second net, for the sidewall coupling")
    parser.add_argument("--tech", default=TECH, help=f"kpex's layer table (default {TECH})")
    parser.add_argument("--halo", type=float, default=HALO_UM, help=f"farthest facing edge in um (default {HALO_UM:g})")
    parser.add_argument("--cell", default=CELL)
    options = parser.parse_args(argv)

    try:
        substrate, sidewall = read_table(options.tech)
        lvs, circuit = read_lvsdb(options.lvsdb, options.cell)
        dbu = lvs.internal_layout().dbu
        rows = field_rows(net_regions(lvs, circuit, options.net), substrate, dbu)
        facing = []
        if options.against:
            facing = sidewall_rows(lvs, circuit, options.net, options.against, sidewall, dbu, options.halo)
    except NetcapError as error:
        print(f"netcap: ERROR, {error}", flush=True)
        return 1

    print(f"{'layer':<10}{'area um2':>10}{'perim um':>10}{'area fF':>10}{'fringe fF':>10}")
    for layer, area, perimeter, area_ff, fringe_ff in rows:
        print(f"{layer:<10}{area:10.3f}{perimeter:10.2f}{area_ff:10.3f}{fringe_ff:10.3f}")
    field = sum(row[3] + row[4] for row in rows)
    print(f"netcap: {options.net} to substrate {field:.3f} fF, area and fringe of every shape over the field")
    if options.against:
        print()
        print(f"{'layer':<10}{'facing um':>10}{'sidewall fF':>12}")
        for layer, length, capacitance in facing:
            print(f"{layer:<10}{length:10.2f}{capacitance:12.3f}")
        total = sum(row[2] for row in facing)
        print(f"netcap: {options.net} to {options.against} sidewall {total:.3f} fF at the full coefficient, "
              f"{total / 2:.3f} fF at half")
    return 0


if __name__ == "__main__":
    sys.exit(main())
