import klayout.db as db
import pytest

from cupel import capacitors, kit, testcell

WIRING = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
          "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
PORT_METALS = {"TA": "TopMetal1", "BA": "Metal5", "TB": "TopMetal1", "BB": "Metal5", "VSS": "Metal1"}


def units(flat, cell):
    return list(flat(cell, "MIM.drawing").each())


class Nets:
    """Nets of the wiring stack of a flattened cell, probed by point. The MIM layer is left out, so
    a unit's two plates stay apart."""

    def __init__(self, layout, cell):
        cell.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_layer(kit.layer(layout, f"{name}.drawing"), name) for name in WIRING}
        chain = [self.layers[name] for name in WIRING]
        for layer in chain:
            self.l2n.connect(layer)
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

    def at(self, name, point):
        net = self.l2n.probe_net(self.layers[name], point)
        assert net is not None, f"nothing on {name} at {point}"
        return net.cluster_id


def letters_by_unit(pattern, mims, frame):
    """Letter of every MIM polygon (None for a dummy), from its place in the grid."""
    xs = sorted({polygon.bbox().center().x for polygon in mims})
    ys = sorted({polygon.bbox().center().y for polygon in mims})
    rows = list(reversed(pattern))
    result = []
    for polygon in mims:
        centre = polygon.bbox().center()
        row = ys.index(centre.y) - frame
        column = xs.index(centre.x) - frame
        inside = 0 <= row < len(rows) and 0 <= column < len(rows[0])
        result.append((polygon, rows[row][column] if inside else None))
    return result


# unit count

@pytest.mark.parametrize("params, core, total", [
    ({}, 8, 24),
    ({"capacitors": 3, "units": 4, "rows": 2}, 12, 32),
    ({"units": 2, "rows": 1, "frame": 2}, 4, 40),
    ({"frame": 0}, 8, 8),
    ({"pattern": ["ABBA", "BAAB"]}, 8, 24),
])
def test_unit_count(layout, flat, params, core, total):
    cell, ports = capacitors.cmim_array(layout, **params)
    mims = units(flat, cell)
    assert len(mims) == total
    nets = Nets(layout, cell)
    rail = [polygon for polygon in mims
            if "RAIL" in ports and nets.at("Metal5", polygon.bbox().center()) == nets.at("Metal1", ports["RAIL"].center())]
    assert len(mims) - len(rail) == core


@pytest.mark.parametrize("unit", [2.4, 5.0, 7.25])
def test_unit_size(layout, flat, unit):
    cell, _ = capacitors.cmim_array(layout, unit=unit, frame=0, ring=False)
    size = round(unit / layout.dbu)
    assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in units(flat, cell)} == {(size, size)}


# connectivity

@pytest.mark.parametrize("params", [
    {},
    {"pattern": ["ABBA", "BAAB"]},
    {"capacitors": 3, "units": 4, "rows": 2},
    {"units": 6, "rows": 3},
    {"frame": 0},
    {"frame": 2, "units": 2, "rows": 1},
    {"ring": False},
])
def test_each_capacitor_on_its_own_nets(layout, flat, params):
    cell, ports = capacitors.cmim_array(layout, **params)
    count = params.get("capacitors", 2)
    pattern = params.get("pattern") or capacitors.checkerboard(count, params.get("units", 4), params.get("rows", 2))
    frame = params.get("frame", 1)
    mims = units(flat, cell)
    nets = Nets(layout, cell)

    terminals = {}
    for letter in "ABC"[:count]:
        terminals["T" + letter] = nets.at("TopMetal1", ports["T" + letter].center())
        terminals["B" + letter] = nets.at("Metal5", ports["B" + letter].center())
    if "RAIL" in ports:
        metal = "Metal1" if params.get("ring", True) else "Metal5"
        terminals["RAIL"] = nets.at(metal, ports["RAIL"].center())
    assert len(set(terminals.values())) == len(terminals)

    for polygon, letter in letters_by_unit(pattern, mims, frame):
        centre = polygon.bbox().center()
        top, bottom = nets.at("TopMetal1", centre), nets.at("Metal5", centre)
        if letter is None:
            assert top == bottom == terminals["RAIL"]
        else:
            assert (top, bottom) == (terminals["T" + letter], terminals["B" + letter])


def test_no_rail_without_frame_and_ring(layout):
    _, ports = capacitors.cmim_array(layout, frame=0, ring=False)
    assert set(ports) == {"TA", "BA", "TB", "BB"}


# Top-plate and bottom-plate wiring share no channel, so no TopMetal2 bus
# runs at the height of a Metal4 bus.
@pytest.mark.parametrize("params", [{}, {"capacitors": 3, "units": 4, "rows": 2}, {"units": 6, "rows": 3, "frame": 0}])
def test_plate_wiring_kept_apart(layout, flat, params):
    cell, _ = capacitors.cmim_array(layout, **params)
    top = [polygon.bbox() for polygon in flat(cell, "TopMetal2.drawing").each()]
    bottom = [polygon.bbox() for polygon in flat(cell, "Metal4.drawing").each()
              if polygon.bbox().width() > polygon.bbox().height()]
    assert top and bottom
    for upper in top:
        for lower in bottom:
            assert upper.top <= lower.bottom or lower.top <= upper.bottom


# patterns

def test_checkerboard():
    assert capacitors.checkerboard(2, 4, 2) == ["ABAB", "BABA"]
    assert capacitors.checkerboard(3, 2, 2) == ["ABC", "BCA"]


@pytest.mark.parametrize("pattern", [["ABAB", "BABA"], ["ABBA", "BAAB"], ["AB", "BA"]])
def test_common_centroid(pattern):
    centres = capacitors.centroids(pattern)
    assert centres["A"] == pytest.approx(centres["B"])


def test_interleaved_row_is_not_common_centroid():
    centres = capacitors.centroids(["ABAB"])
    assert centres["A"] != pytest.approx(centres["B"])


# ring

def test_ring_is_closed(layout, flat):
    cell, ports = capacitors.cmim_array(layout)
    for name in ("Activ.drawing", "Metal1.drawing"):
        polygons = list(flat(cell, name).each())
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
        hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
        assert (flat(cell, "MIM.drawing") - hole).is_empty()
        assert (flat(cell, "TopMetal2.drawing") - hole).is_empty()
    assert (db.Region(ports["RAIL"].to_itype(layout.dbu)) - flat(cell, "Metal1.drawing")).is_empty()


def test_no_ring_when_off(layout, flat):
    cell, _ = capacitors.cmim_array(layout, ring=False)
    assert flat(cell, "Activ.drawing").is_empty()
    assert flat(cell, "Metal1.drawing").is_empty()


# ports

def test_ports_lie_on_their_metal(layout, flat):
    cell, ports = capacitors.cmim_array(layout, capacitors=3, units=2, rows=2)
    for name, port in ports.items():
        metal = {"T": "TopMetal1", "B": "Metal5", "R": "Metal1"}[name[0]]
        assert (db.Region(port.to_itype(layout.dbu)) - flat(cell, f"{metal}.drawing")).is_empty(), name


def test_test_cell_pins_on_metal(layout, flat, build_cell):
    top = build_cell("caparray_test")
    found = {}
    for name, metal in PORT_METALS.items():
        for purpose in ("pin", "text"):
            texts = [shape.text for shape in top.shapes(kit.layer(layout, f"{metal}.{purpose}")).each() if shape.is_text()]
            labels = [text for text in texts if text.string == name]
            assert len(labels) == 1, (name, purpose)
            point = db.Region(db.Box(labels[0].x - 1, labels[0].y - 1, labels[0].x + 1, labels[0].y + 1))
            assert not (point & flat(top, f"{metal}.drawing")).is_empty(), (name, purpose)
            found[name] = metal
    assert set(found) == set(PORT_METALS)


def test_gds_round_trip(layout, build_cell, tmp_path):
    top = build_cell("caparray_test")
    path = testcell.write(layout, top, tmp_path / "caparray_test.gds")
    again = db.Layout()
    again.read(str(path))
    copy = again.cell("caparray_test")
    assert copy is not None
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        ours = db.Region(top.begin_shapes_rec(index)).merged()
        theirs = db.Region(copy.begin_shapes_rec(again.layer(info.layer, info.datatype))).merged()
        assert (ours ^ theirs).is_empty(), info
    labels = {(str(layout.get_info(index)), shape.text.string, shape.text.x, shape.text.y)
              for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    read = {(str(again.get_info(index)), shape.text.string, shape.text.x, shape.text.y)
            for index in again.layer_indexes() for shape in copy.shapes(index).each() if shape.is_text()}
    assert labels == read and len(labels) == 10


# bad parameters

@pytest.mark.parametrize("params, message", [
    ({"unit": 1.0}, "below the kit's cap_cmim Wmin"),
    ({"unit": 2.39}, "TM1.a"),
    ({"unit": -5.0}, "below the kit's cap_cmim Wmin"),
    ({"unit": 75.01, "units": 1, "capacitors": 1, "rows": 1}, "MIM.g"),
    ({"unit": 5.005}, "multiple of 0.01"),
    ({"units": 0}, "at least 1"),
    ({"units": 2.5}, "whole number"),
    ({"capacitors": 0}, "from 1 to 26"),
    ({"rows": 3}, "do not fill 3 rows"),
    ({"pattern": ["ABAB", "BABB"]}, "holds 3 units of A, not 4"),
    ({"pattern": ["ABAB", "BAB"]}, "of one length"),
    ({"pattern": ["ABAB", "BACA"]}, "holds C"),
    ({"pattern": "ABABBABA"}, "list of rows"),
    ({"pattern": []}, "list of rows"),
    ({"pattern": ["AAAA", "BBBB"], "units": 3}, "holds 4 units of A, not 3"),
    ({"frame": -1}, "0 or more"),
    ({"frame": 1.5}, "0 or more"),
    ({"ring_space": -0.01}, "ring space cannot be negative"),
])
def test_bad_parameters(layout, params, message):
    before = layout.cells()
    with pytest.raises(capacitors.CapacitorError, match=message):
        capacitors.cmim_array(layout, **params)
    assert layout.cells() == before


@pytest.mark.parametrize("params", [
    {"unit": 2.4},
    {"unit": 75.0, "units": 1, "capacitors": 1, "rows": 1, "frame": 0, "ring": False},
    {"units": 1, "rows": 1},
    {"frame": 0},
    {"ring_space": 0.0},
])
def test_limits_build(layout, params):
    cell, ports = capacitors.cmim_array(layout, **params)
    assert not cell.bbox().empty()
    assert "TA" in ports and "BA" in ports
