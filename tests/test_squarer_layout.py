import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from cupel import kit

ROOT = Path(__file__).resolve().parents[1]
PINS = {"INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"}
INTERNAL = {"GP", "GN", "GR", "TAIL", "REF"}


def module():
    spec = importlib.util.spec_from_file_location("cells_squarer_layout", ROOT / "cells" / "squarer" / "layout.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


@pytest.fixture(scope="module")
def squarer():
    layout = kit.new_layout()
    plan = {}
    cell = module().build(layout, plan=plan)
    return layout, cell, plan


def texts(layout, cell, name):
    found = {}
    iterator = cell.begin_shapes_rec(kit.layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found.setdefault(shape.text_string, []).append((iterator.trans() * shape.text.trans).disp.to_dtype(layout.dbu))
        iterator.next()
    return found


# patterns

def test_quad_pattern_shares_one_centroid():
    squarer = module()
    pattern = squarer.quad_pattern(6, 2)
    assert pattern == ["ABCDDCBAABCD", "DCBAABCDDCBA"]
    assert len(set(squarer.centroids(pattern).values())) == 1
    assert all(row.count(letter) == 3 for row in pattern for letter in "ABCD")


def test_quad_pattern_needs_whole_units_per_row():
    squarer = module()
    with pytest.raises(squarer.LayoutError, match="do not split evenly"):
        squarer.quad_pattern(5, 2)


@pytest.mark.parametrize("units", [4, 6, 8])
def test_load_pattern_is_mirrored_and_common_centroid(units):
    squarer = module()
    row = squarer.load_pattern(units)
    assert row[0] == "A" and row.count("A") == row.count("B") == units
    assert row[::-1].translate(str.maketrans("AB", "BA")) == row
    centres = squarer.centroids([row])
    assert centres["A"] == centres["B"]


@pytest.mark.parametrize("units", [1, 2, 3])
def test_load_pattern_without_a_solution_fails(units):
    squarer = module()
    with pytest.raises(squarer.LayoutError, match="no mirrored common-centroid row"):
        squarer.load_pattern(units)


# the built cell

def test_pins_at_the_cell_edge(squarer):
    layout, cell, plan = squarer
    edge = cell.dbbox()
    for net, (metal, shape) in plan["pins"].items():
        gaps = [shape.left - edge.left, edge.right - shape.right, shape.bottom - edge.bottom, edge.top - shape.top]
        assert min(gaps) < 0.05, net
    labels = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        labels.update(texts(layout, cell, f"{metal}.pin"))
    assert set(labels) == PINS | INTERNAL


def test_exits_are_mirror_images(squarer):
    _, _, plan = squarer
    exits = plan["exits"]
    for left, right in (("GP", "GN"), ("OUTP", "OUTN")):
        assert exits[left][0] == pytest.approx(-exits[right][0])
        assert exits[left][1] == pytest.approx(exits[right][1])


def test_rfnmos_mark_rings_the_quad_alone(squarer):
    layout, cell, plan = squarer
    # the kit's PCells write their own names on TEXT too
    marks = {name: points for name, points in texts(layout, cell, "TEXT.drawing").items() if "rf" in name.lower()}
    assert list(marks) == ["rfnmos"] and len(marks["rfnmos"]) == 1
    point = marks["rfnmos"][0].to_itype(layout.dbu)

    def region(name):
        return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()

    taps = (region("Activ.drawing") & region("pSD.drawing")) - region("GatPoly.drawing")
    rings = [polygon for polygon in taps.each() if polygon.holes()]
    marked = [polygon for polygon in rings if polygon.bbox().contains(point)]
    assert len(marked) == 1
    filled = db.Region(marked[0]).hulls()
    gates = region("GatPoly.drawing") & region("Activ.drawing")
    quad_gates = gates & filled
    assert quad_gates.count() == 4 * 12 + 4 * 2
    assert (gates - filled).count() == 16 + 2 + 4
    assert not filled.bbox().to_dtype(layout.dbu).overlaps(plan["tail"])
