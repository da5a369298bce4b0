import klayout.db as db
import pytest

from cupel import draw, kit


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


def test_via_stack_from_metal1_to_topmetal1(layout):
    cell = layout.create_cell("stack")
    draw.Painter(layout, cell).via_stack(1.0, 2.0, "Metal1", "TopMetal1")
    for cut, size in (("Via1", 0.19), ("Via2", 0.19), ("Via3", 0.19), ("Via4", 0.19), ("TopVia1", 0.42)):
        found = shapes(layout, cell, f"{cut}.drawing")
        assert found.count() == 1 and found.bbox().to_dtype(layout.dbu).width() == pytest.approx(size), cut
        assert found.bbox().to_dtype(layout.dbu).center() == db.DPoint(1.0, 2.0)

    # pads meet the lone-via area on Metal2 to Metal4, and the TopVia1 enclosures
    for metal in ("Metal2", "Metal3", "Metal4"):
        assert shapes(layout, cell, f"{metal}.drawing").area() * layout.dbu ** 2 >= 0.144 - 1e-9, metal
    assert shapes(layout, cell, "Metal5.drawing").bbox().to_dtype(layout.dbu).width() == pytest.approx(0.62)
    assert shapes(layout, cell, "TopMetal1.drawing").bbox().to_dtype(layout.dbu).width() == pytest.approx(1.64)


def test_via_stack_between_two_inner_metals(layout):
    cell = layout.create_cell("stack")
    draw.Painter(layout, cell).via_stack(0.0, 0.0, "Metal2", "Metal4")
    assert [shapes(layout, cell, f"{cut}.drawing").count() for cut in ("Via1", "Via2", "Via3", "Via4")] == [0, 1, 1, 0]


@pytest.mark.parametrize("low, high", [("Metal3", "Metal2"), ("Metal2", "Metal2"), ("Metal9", "Metal2")])
def test_via_stack_must_run_upward_between_known_metals(layout, low, high):
    with pytest.raises(ValueError):
        draw.Painter(layout, layout.create_cell("stack")).via_stack(0.0, 0.0, low, high)


def test_wire_through_points(layout):
    cell = layout.create_cell("wire")
    draw.Painter(layout, cell).wire("Metal3", [(0, 0), (5, 0), (5, 3)], 0.3)
    drawn = shapes(layout, cell, "Metal3.drawing")
    assert drawn.count() == 1
    assert drawn.bbox().to_dtype(layout.dbu) == db.DBox(-0.15, -0.15, 5.15, 3.15)
    assert drawn.area() * layout.dbu ** 2 == pytest.approx(5.3 * 0.3 + 3.0 * 0.3)


def test_diagonal_wire_fails(layout):
    with pytest.raises(ValueError, match="not horizontal or vertical"):
        draw.Painter(layout, layout.create_cell("wire")).wire("Metal3", [(0, 0), (1, 1)], 0.3)


def test_via_array_fills_its_area(layout):
    cell = layout.create_cell("array")
    draw.Painter(layout, cell).via_array(db.DBox(0, 0, 3.0, 2.0), "Metal3", "TopMetal1")
    cuts = {name: shapes(layout, cell, f"{name}.drawing").count() for name in ("Via3", "Via4", "TopVia1")}
    # more than three rows and columns take the wider array space in one direction (Vn.b1)
    assert cuts == {"Via3": 24, "Via4": 24, "TopVia1": 3}
    pieces = list(shapes(layout, cell, "Via3.drawing").each())
    xs = sorted({piece.bbox().left for piece in pieces})
    assert min(b - a for a, b in zip(xs, xs[1:])) * layout.dbu >= 0.19 + 0.29 - 1e-9


def test_via_array_too_small_fails(layout):
    with pytest.raises(ValueError, match="does not fit"):
        draw.Painter(layout, layout.create_cell("array")).via_array(db.DBox(0, 0, 0.3, 0.3), "Metal2", "Metal3")
