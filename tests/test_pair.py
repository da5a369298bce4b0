import klayout.db as db
import pytest

from cupel import devices, groups, kit
from test_groups import Nets, check_pattern


def gates(flat, cell):
    return flat(cell, "GatPoly.drawing") & flat(cell, "Activ.drawing")


def rings_in(region):
    return [polygon for polygon in region.each() if polygon.holes()]


# row

@pytest.mark.parametrize("fingers, dummies", [(4, 2), (2, 1), (6, 2), (2, 0)])
def test_gate_count(layout, flat, fingers, dummies):
    cell, _ = groups.pair(layout, fingers=fingers, dummies=dummies)
    assert gates(flat, cell).count() == 2 * fingers + 2 * dummies


@pytest.mark.parametrize("finger_width, length", [(2.0, 1.0), (1.5, 0.5), (3.0, 0.13)])
def test_gate_size(layout, flat, finger_width, length):
    cell, _ = groups.pair(layout, finger_width=finger_width, length=length)
    sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in gates(flat, cell).each()}
    assert sizes == {(round(length / layout.dbu), round(finger_width / layout.dbu))}


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_both_devices_build(layout, flat, device):
    cell, ports = groups.pair(layout, device, fingers=4, dummies=2, ring=False)
    assert gates(flat, cell).count() == 12
    assert {"D1", "D2", "G1", "G2", "S"} <= set(ports)


# ring

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_ring_surrounds_row(layout, flat, device):
    cell, ports = groups.pair(layout, device, ring=True)
    activ = flat(cell, "Activ.drawing")
    row = db.Region([polygon for polygon in activ.each() if not polygon.holes()])
    assert not row.is_empty()

    for region in (activ, flat(cell, "Metal1.drawing")):
        closed = rings_in(region)
        assert len(closed) == 1
        assert closed[0].holes() == 1
        hole = db.Polygon(list(closed[0].each_point_hole(0)))
        assert (row - db.Region(hole)).is_empty()
    assert "RAIL" in ports


def test_nmos_ring_is_ptap(layout, flat):
    cell, _ = groups.pair(layout, "nmos", ring=True)
    ring = db.Region(rings_in(flat(cell, "Activ.drawing")))
    assert (ring - flat(cell, "pSD.drawing")).is_empty()
    assert (ring & flat(cell, "NWell.drawing")).is_empty()


def test_pmos_ring_shares_the_well(layout, flat):
    cell, _ = groups.pair(layout, "pmos", ring=True)
    assert (flat(cell, "Activ.drawing") - flat(cell, "NWell.drawing")).is_empty()


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_no_ring_when_off(layout, flat, device):
    cell, _ = groups.pair(layout, device, ring=False)
    assert not rings_in(flat(cell, "Activ.drawing"))
    assert not rings_in(flat(cell, "Metal1.drawing"))
    assert not any(child.name.endswith("_ring") for child in layout.each_cell())


# bad parameters

@pytest.mark.parametrize("params, message", [
    ({"finger_width": -2.0}, "finger width"),
    ({"finger_width": 0.5}, "no room for three Metal2 buses"),
    ({"fingers": 0}, "must be even and at least 2"),
    ({"fingers": 3}, "must be even and at least 2"),
    ({"dummies": -1}, "cannot be negative"),
    ({"device": "nfet"}, "device must be one of nmos, pmos"),
    ({"length": -1.0}, "must be positive"),
    ({"length": 0.0}, "must be positive"),
    ({"pattern": "AABX"}, "only A and B"),
    ({"pattern": "AAAB"}, "must hold 2 units"),
])
def test_bad_parameters(layout, params, message):
    with pytest.raises(devices.DeviceError, match=message):
        groups.pair(layout, **params)


@pytest.mark.parametrize("make", [groups.pair, devices.single])
def test_length_below_kit_minimum(layout, make):
    with pytest.raises(devices.DeviceError, match="Lmin"):
        make(layout, length=0.10)


def test_rejected_pair_leaves_layout_alone(layout):
    before = layout.cells()
    with pytest.raises(devices.DeviceError):
        groups.pair(layout, device="nfet")
    assert layout.cells() == before


# wiring

@pytest.mark.parametrize("pattern, ring, length, dummies", [
    (None, True, 0.5, 2), ("ABBA", False, 0.5, 2), ("BAAB", True, 0.5, 2), (None, True, 0.13, 1), (None, False, 0.13, 1)])
def test_pattern_from_geometry(layout, flat, pattern, ring, length, dummies):
    cell, ports = groups.pair(layout, length=length, pattern=pattern, ring=ring, dummies=dummies)
    check_pattern(layout, flat, cell, ports, {"A": ("G1", "D1"), "B": ("G2", "D2")}, pattern or "ABAB",
                  dummies=dummies, metal1=("RAIL", "G1", "G2"))


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_dummy_gates_of_both_ends_joined_without_ring(layout, flat, device):
    cell, ports = groups.pair(layout, device, dummies=2, ring=False)
    nets = Nets(layout, cell)
    rail = nets.at("Metal1", ports["RAIL"].center())
    inside = sorted(gates(flat, cell).each(), key=lambda polygon: polygon.bbox().left)
    assert len(inside) == 12
    for polygon in inside[:2] + inside[-2:]:
        assert nets.at("GatPoly", polygon.bbox().center().to_dtype(layout.dbu)) == rail
