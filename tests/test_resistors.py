import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cupel import draw, kit, resistors, testcell

PORTS = {"A1", "A2", "B1", "B2", "VSS"}
BENCH = Path(__file__).resolve().parents[1] / "benches" / "res_ratio.sp"

# Stand-in for resarray_test with plain resistors, two units a side
STAND_IN = """.subckt resarray_test a1 a2 b1 b2 vss
Ra1 a1 am {ra}
Ra2 am a2 {ra}
Rb1 b1 bm {rb}
Rb2 bm b2 {rb}
.ends
"""


def nm(layout, value):
    return round(value / layout.dbu)


def bodies(flat, cell):
    """Resistor bodies (PolyRes) left to right."""
    return sorted((polygon.bbox() for polygon in flat(cell, "PolyRes.drawing").each()), key=lambda item: item.left)


class Nets:
    """Metal1, Via1 and Metal2 joined into nets, enough to follow the series wiring."""

    def __init__(self, layout, flat, cell):
        self.layout = layout
        self.shapes = {name: list(flat(cell, f"{name}.drawing").each()) for name in ("Metal1", "Metal2")}
        self.owner = {(name, index): (name, index) for name, polygons in self.shapes.items()
                      for index in range(len(polygons))}
        vias = flat(cell, "Via1.drawing")
        holder = {}
        for name, polygons in self.shapes.items():
            for index, polygon in enumerate(polygons):
                for via in vias.interacting(db.Region(polygon)).each():
                    key = via.bbox()
                    if key in holder:
                        self._join(holder[key], (name, index))
                    else:
                        holder[key] = (name, index)

    def _root(self, item):
        while self.owner[item] != item:
            item = self.owner[item]
        return item

    def _join(self, first, second):
        self.owner[self._root(second)] = self._root(first)

    def at(self, metal, point):
        hits = [index for index, polygon in enumerate(self.shapes[metal]) if polygon.inside(point)]
        assert len(hits) == 1, f"{metal} at {point}: {len(hits)} shapes"
        return self._root((metal, hits[0]))

    def of_box(self, metal, item):
        return self.at(metal, item.to_itype(self.layout.dbu).center())


def head_nets(layout, flat, cell, nets):
    """(bottom net, top net) of every strip, found at its nearest contacts (the ring has contacts too)."""
    contacts = [polygon.bbox() for polygon in flat(cell, "Cont.drawing").each()]
    result = []
    for body in bodies(flat, cell):
        inside = [item for item in contacts if body.left <= item.left and item.right <= body.right]
        low = max((item for item in inside if item.top <= body.bottom), key=lambda item: item.top)
        high = min((item for item in inside if item.bottom >= body.top), key=lambda item: item.bottom)
        result.append((nets.at("Metal1", low.center()), nets.at("Metal1", high.center())))
    return result


def chains(layout, flat, cell, ports):
    """Strip columns of each resistor, followed from its first terminal to its second."""
    nets = Nets(layout, flat, cell)
    heads = head_nets(layout, flat, cell, nets)
    port_nets = {name: nets.of_box("Metal1", item) for name, item in ports.items() if name != "RAIL"}
    followed = {}
    for name in sorted(port_nets):
        if not name.endswith("1"):
            continue
        letter = name[:-1]
        net = port_nets[name]
        columns = []
        while True:
            touching = [(column, end) for column, pair in enumerate(heads) for end, item in enumerate(pair)
                        if item == net and column not in columns]
            if net == port_nets[letter + "2"] and columns:
                assert not touching, f"{letter}2 touches more strips"
                break
            assert len(touching) == 1, f"{letter}: net after {columns} touches {len(touching)} strips"
            column, end = touching[0]
            columns.append(column)
            net = heads[column][1 - end]
            assert net not in [port_nets[other] for other in port_nets if other != letter + "2"]
        followed[letter] = columns
    return followed, heads, nets


def rings_in(region):
    return [polygon for polygon in region.each() if polygon.holes()]


# strips

@pytest.mark.parametrize("units, resistors_count, dummies", [(4, 2, 1), (3, 2, 2), (2, 3, 0), (1, 1, 1)])
def test_strip_count(layout, flat, units, resistors_count, dummies):
    cell, _ = resistors.resistor_array(layout, units=units, resistors=resistors_count, dummies=dummies)
    assert len(bodies(flat, cell)) == units * resistors_count + 2 * dummies


@pytest.mark.parametrize("width, length", [(1.0, 6.0), (0.5, 0.5), (2.0, 10.0)])
def test_strips_are_straight_units(layout, flat, width, length):
    cell, _ = resistors.resistor_array(layout, width=width, length=length)
    sizes = {(item.width(), item.height()) for item in bodies(flat, cell)}
    assert sizes == {(nm(layout, width), nm(layout, length))}


@pytest.mark.parametrize("space", [0.18, 0.36, 0.82])
def test_strip_pitch(layout, flat, space):
    cell, _ = resistors.resistor_array(layout, space=space)
    lefts = [item.left for item in bodies(flat, cell)]
    assert {right - left for left, right in zip(lefts, lefts[1:])} == {nm(layout, 1.0 + space)}


# series wiring

@pytest.mark.parametrize("params", [
    {},
    {"pattern": "BABABABA"},
    {"pattern": "AABBBBAA", "units": 4},
    {"units": 3, "dummies": 2},
    {"resistors": 3, "units": 2},
    {"pattern": "ABCCBA", "units": 2},
    {"units": 1},
    {"ring": False},
    {"ring": False, "dummies": 0},
])
def test_units_in_series(layout, flat, params):
    cell, ports = resistors.resistor_array(layout, **params)
    dummies = params.get("dummies", 1)
    pattern = params.get("pattern") or "ABC"[:params.get("resistors", 2)] * params.get("units", 4)
    followed, heads, _ = chains(layout, flat, cell, ports)

    expected = {letter: [dummies + index for index, owner in enumerate(pattern) if owner == letter]
                for letter in dict.fromkeys(pattern)}
    assert followed == expected


@pytest.mark.parametrize("params", [{}, {"dummies": 2}, {"ring": False}, {"ring": False, "dummies": 3}])
def test_dummies_on_rail(layout, flat, params):
    cell, ports = resistors.resistor_array(layout, **params)
    _, heads, nets = chains(layout, flat, cell, ports)
    metal = "Metal1" if params.get("ring", True) else "Metal2"
    rail = nets.of_box(metal, ports["RAIL"])
    dummies = params.get("dummies", 1)

    on_rail = [column for column, pair in enumerate(heads) if pair == (rail, rail)]
    assert on_rail == list(range(dummies)) + list(range(len(heads) - dummies, len(heads)))
    assert all(rail not in pair for column, pair in enumerate(heads) if column not in on_rail)


def test_no_rail_without_ring_or_dummies(layout):
    _, ports = resistors.resistor_array(layout, ring=False, dummies=0)
    assert set(ports) == {"A1", "A2", "B1", "B2"}


def test_ports_named_by_pattern(layout):
    _, ports = resistors.resistor_array(layout, units=2, pattern="PNNP")
    assert set(ports) == {"P1", "P2", "N1", "N2", "RAIL"}


# A starts at the bottom and B at the top, so their Metal1 stubs add up alike
@pytest.mark.parametrize("units, same_end", [(4, True), (3, False), (1, False)])
def test_terminal_ends(layout, units, same_end):
    cell, ports = resistors.resistor_array(layout, units=units)
    middle = cell.dbbox().center().y
    assert ports["A1"].center().y < middle
    assert ports["B1"].center().y > middle
    assert (ports["A2"].center().y < middle) == same_end
    assert (ports["B2"].center().y > middle) == same_end


@pytest.mark.parametrize("start", ["bottom", "top"])
def test_every_resistor_starts_at_one_end(layout, flat, start):
    cell, ports = resistors.resistor_array(layout, units=4, pattern="ABBABAAB", start=start)
    middle = cell.dbbox().center().y
    assert all((ports[name].center().y > middle) == (start == "top") for name in ("A1", "A2", "B1", "B2"))
    followed, _, _ = chains(layout, flat, cell, ports)
    assert followed == {"A": [1, 4, 6, 7], "B": [2, 3, 5, 8]}

    # The pattern is its own mirror with A and B swapped, so the terminals are mirror images too
    centre = cell.dbbox().center().x
    assert ports["A1"].center().x - centre == pytest.approx(centre - ports["B2"].center().x)
    assert ports["A2"].center().x - centre == pytest.approx(centre - ports["B1"].center().x)


def test_unknown_start_fails(layout):
    with pytest.raises(resistors.ResistorError, match="start must be 'bottom' or 'top'"):
        resistors.resistor_array(layout, start="left")


# wiring rules

@pytest.mark.parametrize("params", [
    {},
    {"resistors": 3, "units": 3},
    {"pattern": "AABBBBAA"},
    {"ring": False, "dummies": 2},
    {"space": 0.36, "width": 0.5, "length": 0.5, "ring_space": 0.34},
    {"space": 0.82, "ring": False},
])
def test_wiring_keeps_rule_space(layout, flat, params):
    cell, _ = resistors.resistor_array(layout, **params)
    m1 = flat(cell, "Metal1.drawing")
    m2 = flat(cell, "Metal2.drawing")
    via = flat(cell, "Via1.drawing")

    assert m1.width_check(nm(layout, draw.M1_WIDTH)).is_empty()
    assert m1.space_check(nm(layout, draw.M1_SPACE)).is_empty()
    assert m2.width_check(nm(layout, draw.M2_WIDTH)).is_empty()
    assert m2.space_check(nm(layout, draw.M2_SPACE)).is_empty()
    assert via.space_check(nm(layout, draw.VIA1_SPACE)).is_empty()
    assert (via.sized(nm(layout, draw.VIA1_IN_M1)) - m1).is_empty()
    assert (via.sized(nm(layout, draw.VIA1_IN_M2)) - m2).is_empty()


# ring

def test_ring_is_closed_around_row(layout, flat):
    cell, ports = resistors.resistor_array(layout)
    strips = flat(cell, "PolyRes.drawing")
    for name in ("Activ.drawing", "Metal1.drawing"):
        closed = rings_in(flat(cell, name))
        assert len(closed) == 1
        assert closed[0].holes() == 1
        hole = db.Polygon(list(closed[0].each_point_hole(0)))
        assert (strips - db.Region(hole)).is_empty()
    ring = db.Region(rings_in(flat(cell, "Activ.drawing")))
    assert (ring - flat(cell, "pSD.drawing")).is_empty()
    assert (db.Region(ports["RAIL"].to_itype(layout.dbu)) - flat(cell, "Metal1.drawing")).is_empty()


def test_no_ring_when_off(layout, flat):
    cell, _ = resistors.resistor_array(layout, ring=False)
    assert not rings_in(flat(cell, "Activ.drawing"))
    assert flat(cell, "Activ.drawing").is_empty()


# ports

@pytest.mark.parametrize("ring", [True, False])
def test_ports_lie_on_metal(layout, flat, ring):
    cell, ports = resistors.resistor_array(layout, ring=ring)
    for name, item in ports.items():
        metal = "Metal2" if name == "RAIL" and not ring else "Metal1"
        assert (db.Region(item.to_itype(layout.dbu)) - flat(cell, f"{metal}.drawing")).is_empty(), name


# bad parameters

@pytest.mark.parametrize("params, message", [
    ({"width": 0.49}, "Wmin"),
    ({"length": 0.49}, "Lmin"),
    ({"width": 0.0}, "positive"),
    ({"length": -6.0}, "positive"),
    ({"width": 1.005}, "multiple of 0.01"),
    ({"length": 6.002}, "multiple of 0.005"),
    ({"units": 0}, "at least 1"),
    ({"units": 2.0}, "whole number"),
    ({"dummies": -1}, "at least 0"),
    ({"resistors": 0}, "at least 1"),
    ({"pattern": "ABABABA"}, "exactly 4 units"),
    ({"pattern": "AAABBBBB"}, "A has 3, B has 5"),
    ({"pattern": "AB1BABAB"}, "only letters"),
    ({"pattern": ""}, "non-empty"),
    ({"pattern": "ABABABAB", "resistors": 3}, "names 2 resistors, not 3"),
    ({"space": 0.175}, "poly space"),
    ({"space": 0.365}, "SalBlock or pSD gap"),
    ({"space": 0.815}, "SalBlock or pSD gap"),
    ({"ring_space": 0.335}, "ring space"),
])
def test_bad_parameters(layout, params, message):
    with pytest.raises(resistors.ResistorError, match=message):
        resistors.resistor_array(layout, **params)


@pytest.mark.parametrize("params", [
    {"width": 0.5}, {"length": 0.5}, {"units": 1}, {"dummies": 0}, {"space": 0.18}, {"space": 0.36},
    {"space": 0.82}, {"ring_space": 0.34},
])
def test_limits_are_accepted(layout, flat, params):
    cell, _ = resistors.resistor_array(layout, **params)
    assert bodies(flat, cell)


def test_rejected_array_leaves_layout_alone(layout):
    before = layout.cells()
    for params in ({"width": 0.4}, {"pattern": "AAB"}, {"dummies": -2}):
        with pytest.raises(resistors.ResistorError):
            resistors.resistor_array(layout, **params)
    assert layout.cells() == before


# test cell

def labels(layout, cell):
    names = {number: name for name, number in kit.layer_table().items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal, _, purpose = names.get((info.layer, info.datatype), "").partition(".")
        if purpose not in ("pin", "text"):
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
                found.append((shape.text_string, metal, purpose, point))
            iterator.next()
    return found


def test_test_cell_ports(layout, flat, build_cell):
    top = build_cell("resarray_test")
    found = labels(layout, top)
    for purpose in ("pin", "text"):
        assert {name for name, _, kind, _ in found if kind == purpose} == PORTS
    for name, metal, _, point in found:
        assert metal == "Metal1"
        assert any(polygon.inside(point) for polygon in flat(top, "Metal1.drawing").each()), name
    assert (flat(top, "Metal1.pin") - flat(top, "Metal1.drawing")).is_empty()


def test_test_cell_wiring(layout, flat, build_cell):
    top = build_cell("resarray_test")
    found = {name: point for name, _, kind, point in labels(layout, top) if kind == "text"}
    ports = {name: db.Box(point, point).to_dtype(layout.dbu) for name, point in found.items()}
    ports["RAIL"] = ports.pop("VSS")
    followed, heads, nets = chains(layout, flat, top, ports)

    assert followed == {"A": [1, 3, 5, 7], "B": [2, 4, 6, 8]}
    rail = nets.of_box("Metal1", ports["RAIL"])
    assert heads[0] == heads[-1] == (rail, rail)
    assert len(heads) == 10


def test_test_cell_round_trip(layout, build_cell, tmp_path):
    top = build_cell("resarray_test")
    path = testcell.write(layout, top, tmp_path / "resarray_test.gds")
    copy = db.Layout()
    copy.read(str(path))
    twin = copy.cell("resarray_test")
    assert twin is not None
    assert copy.dbu == layout.dbu
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        original = db.Region(top.begin_shapes_rec(index))
        other = db.Region(twin.begin_shapes_rec(copy.layer(info.layer, info.datatype)))
        assert (original ^ other).is_empty(), info
    assert sorted(name for name, *_ in labels(layout, top)) == sorted(name for name, *_ in labels(copy, twin))


# bench

def bench(tmp_path, cell):
    """Figures that res_ratio prints around a stand-in cell; a failed measure prints none."""
    title, _, body = BENCH.read_text().partition("\n")
    deck = tmp_path / "run.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{cell}{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


@pytest.mark.parametrize("ra, rb, expected", [(3300, 3000, 10.0), (3000, 3300, -100 / 11), (3000, 3000, 0.0)])
def test_bench_ratio(tmp_path, ra, rb, expected):
    figures = bench(tmp_path, STAND_IN.format(ra=ra, rb=rb))
    assert figures["ra_kohm"] == pytest.approx(2 * ra / 1000, rel=1e-6)
    assert figures["rb_kohm"] == pytest.approx(2 * rb / 1000, rel=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["ratio_err_abs_pct"] == pytest.approx(abs(expected), abs=1e-6)


def test_bench_small_error_is_resolved(tmp_path):
    figures = bench(tmp_path, STAND_IN.format(ra=3000.3, rb=3000))
    assert figures["ratio_err_pct"] == pytest.approx(0.01, rel=1e-4)


def test_bench_open_resistor(tmp_path):
    figures = bench(tmp_path, STAND_IN.format(ra=3000, rb="1e12"))
    assert figures["ratio_err_pct"] == pytest.approx(-100.0, abs=1e-3)


def test_bench_without_cell_prints_nothing(tmp_path):
    figures = bench(tmp_path, "")
    assert "ratio_err_pct" not in figures
    assert "ratio_err_abs_pct" not in figures
