import klayout.db as db
import pytest

from cupel import devices, groups
from test_groups import Nets, check_labelled_cell, check_pattern, round_trip, rows_of, snapshot

DIODE = {"A": ("IN", "IN"), "B": ("IN", "OUT")}
GATED = {"A": ("G", "IN"), "B": ("G", "OUT")}


@pytest.mark.parametrize("ratio, pattern", [(1, "AB"), (2, "BAB"), (3, "BABB"), (4, "BBABB"), (7, "BBBABBBB")])
def test_reference_sits_in_the_middle(ratio, pattern):
    assert groups.mirror_pattern(ratio) == pattern


@pytest.mark.parametrize("ratio, dummies", [(4, 2), (1, 0), (3, 1)])
def test_gate_count(layout, flat, ratio, dummies):
    cell, _ = groups.mirror(layout, ratio=ratio, dummies=dummies)
    rows = rows_of(flat, cell)
    assert len(rows) == 1
    assert (flat(cell, "GatPoly.drawing") & db.Region(rows[0])).count() == 2 * (ratio + 1) + 2 * dummies


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("ring", [True, False])
def test_diode_mirror_wiring(layout, flat, device, ring):
    cell, ports = groups.mirror(layout, device, unit_width=2.0, unit_length=0.5, ratio=4, dummies=2, ring=ring)
    assert set(ports) == {"IN", "OUT", "RAIL"}
    check_pattern(layout, flat, cell, ports, DIODE, "BBABB", source="RAIL", dummies=2)


def test_gate_apart_without_diode(layout, flat):
    cell, ports = groups.mirror(layout, ratio=2, dummies=1, diode=False)
    assert set(ports) == {"G", "IN", "OUT", "RAIL"}
    check_pattern(layout, flat, cell, ports, GATED, "BAB", source="RAIL", dummies=1)


def test_sources_reach_the_ring(layout, flat):
    cell, ports = groups.mirror(layout, ratio=4, dummies=0, ring=True)
    nets = Nets(layout, cell)
    rail = nets.at("Metal1", ports["RAIL"].center())
    ring = [polygon for polygon in flat(cell, "Metal1.drawing").each() if polygon.holes()]
    assert len(ring) == 1
    corner = ring[0].bbox().p1.to_dtype(layout.dbu) + db.DVector(0.05, 0.05)
    assert nets.at("Metal1", corner) == rail


def test_unit_size(layout, flat):
    cell, _ = groups.mirror(layout, unit_width=3.0, unit_length=0.5, ratio=2, dummies=0)
    sizes = {(polygon.bbox().width(), polygon.bbox().height())
             for polygon in (flat(cell, "GatPoly.drawing") & flat(cell, "Activ.drawing")).each()}
    assert sizes == {(500, 3000)}


@pytest.mark.parametrize("params, message", [
    ({"ratio": 0}, "ratio must be a whole number of at least 1"),
    ({"ratio": 2.5}, "ratio must be a whole number"),
    ({"ratio": True}, "ratio must be a whole number"),
    ({"unit_width": 1.0}, "no room for three Metal2 buses"),
    ({"unit_length": 0.0}, "must be positive"),
    ({"dummies": -2}, "cannot be negative"),
    ({"device": "nfet"}, "device must be one of nmos, pmos"),
])
def test_bad_parameters(layout, params, message):
    before = layout.cells()
    with pytest.raises(devices.DeviceError, match=message):
        groups.mirror(layout, **params)
    assert layout.cells() == before


# test cell

def test_mirror_test_wiring(layout, flat, build_cell):
    top = build_cell("mirror_test")
    check_labelled_cell(layout, flat, top, DIODE, "BBABB", "VSS", {"IN", "OUT", "VSS"})


def test_mirror_test_ring(layout, flat, build_cell):
    top = build_cell("mirror_test")
    closed = [polygon for polygon in flat(top, "Activ.drawing").each() if polygon.holes()]
    assert len(closed) == 1
    assert (db.Region(closed) - flat(top, "pSD.drawing")).is_empty()


def test_mirror_test_gds_round_trip(layout, build_cell, tmp_path):
    top = build_cell("mirror_test")
    assert round_trip(layout, top, tmp_path / "mirror_test.gds") == snapshot(layout, top)
