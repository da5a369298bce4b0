import klayout.db as db
import pytest

from cupel import draw, rings

INNER = db.DBox(0.0, 0.0, 3.0, 2.0)
RINGS = [rings.substrate_ring, rings.nwell_ring]


def nm(layout, value):
    return round(value / layout.dbu)


def closed_ring(region):
    """The one polygon of a closed ring and its one hole as a polygon."""
    polygons = list(region.each())
    assert len(polygons) == 1
    assert polygons[0].holes() == 1
    return polygons[0], db.Polygon(list(polygons[0].each_point_hole(0)))


def holds(hole, layout, box):
    return (db.Region(box.to_itype(layout.dbu)) - db.Region(hole)).is_empty()


def bottom_row(contacts):
    lowest = min(box.bottom for box in (polygon.bbox() for polygon in contacts.each()))
    return sorted(polygon.bbox().center().x for polygon in contacts.each() if polygon.bbox().bottom == lowest)


# closed band

@pytest.mark.parametrize("make", RINGS)
def test_ring_is_closed(layout, flat, make):
    cell = make(layout, INNER)
    activ = flat(cell, "Activ.drawing")
    metal = flat(cell, "Metal1.drawing")

    for region in (activ, metal, activ & metal):
        _, hole = closed_ring(region)
        assert holds(hole, layout, INNER)


@pytest.mark.parametrize("make", RINGS)
def test_contacts_sit_in_band(layout, flat, make):
    cell = make(layout, INNER)
    band = flat(cell, "Activ.drawing") & flat(cell, "Metal1.drawing")
    contacts = flat(cell, "Cont.drawing")

    assert contacts.count() >= 4
    assert (contacts - band.sized(-nm(layout, draw.CONT_IN_ACTIV))).is_empty()


@pytest.mark.parametrize("width", [
    0.30,
    0.36,
    0.50,
    0.55,
    0.57,
])
def test_contacts_keep_rule_space(layout, flat, width):
    cell = rings.substrate_ring(layout, INNER, width=width, pitch=rings.MIN_PITCH)
    contacts = flat(cell, "Cont.drawing")
    assert contacts.space_check(nm(layout, draw.CONT_SPACE)).is_empty()


# implants and well

def test_psd_covers_substrate_ring(layout, flat):
    cell = rings.substrate_ring(layout, INNER)
    activ = flat(cell, "Activ.drawing")
    implant = flat(cell, "pSD.drawing")
    assert (activ.sized(nm(layout, draw.PSD_ENCLOSURE)) - implant).is_empty()


@pytest.mark.parametrize("overlap", [0.30, 0.50])
def test_nwell_covers_ring(layout, flat, overlap):
    cell = rings.nwell_ring(layout, INNER, well_overlap=overlap)
    activ = flat(cell, "Activ.drawing")
    well = flat(cell, "NWell.drawing")

    # sizing the band grows it outward and into the hole alike
    assert (activ.sized(nm(layout, overlap)) - well).is_empty()
    assert (db.Region(INNER.to_itype(layout.dbu)) - well).is_empty()


def test_nwell_overlap_below_rule(layout):
    with pytest.raises(rings.RingError, match="NW.e"):
        rings.nwell_ring(layout, INNER, well_overlap=0.2)


# parameters

@pytest.mark.parametrize("make", RINGS)
@pytest.mark.parametrize("width", [0.36, 0.60])
def test_width_sets_band(layout, flat, make, width):
    cell = make(layout, INNER, width=width)
    ring, hole = closed_ring(flat(cell, "Activ.drawing"))
    assert hole.bbox() == INNER.to_itype(layout.dbu)
    assert ring.bbox() == INNER.enlarged(width, width).to_itype(layout.dbu)


@pytest.mark.parametrize("make", RINGS)
def test_pitch_sets_contact_count(layout, flat, make):
    dense = flat(make(layout, INNER, pitch=0.36, name="dense"), "Cont.drawing")
    sparse = flat(make(layout, INNER, pitch=0.72, name="sparse"), "Cont.drawing")
    assert sparse.count() < dense.count()

    for contacts, pitch in ((dense, 0.36), (sparse, 0.72)):
        row = bottom_row(contacts)
        assert min(b - a for a, b in zip(row, row[1:])) >= nm(layout, pitch)


@pytest.mark.parametrize("make", RINGS)
def test_ring_clears_off_grid_box(layout, flat, make):
    inner = db.DBox(0.003, 0.001, 1.237, 3.111)
    cell = make(layout, inner)
    _, hole = closed_ring(flat(cell, "Activ.drawing"))
    assert holds(hole, layout, inner)


# bad parameters

@pytest.mark.parametrize("make", RINGS)
@pytest.mark.parametrize("params, message", [
    ({"width": -0.36}, "ring width"),
    ({"width": 0.0}, "ring width"),
    ({"width": 0.25}, "ring width"),
    ({"inner": db.DBox()}, "non-empty inner box"),
    ({"inner": db.DBox(0.0, 0.0, 2.0, 0.0)}, "non-empty inner box"),
    ({"inner": (0.0, 0.0, -2.0, -1.0)}, "non-empty inner box"),
    ({"pitch": 0.30}, "contact pitch"),
])
def test_bad_parameters(layout, make, params, message):
    params = {"inner": INNER, **params}
    with pytest.raises(rings.RingError, match=message):
        make(layout, **params)


# A width of an odd number of grid steps puts the band's centre line off the
# grid, and the corner contacts then came out 0.175 um from the side ones.
@pytest.mark.parametrize("make", RINGS)
def test_width_off_double_grid_fails(layout, make):
    with pytest.raises(rings.RingError, match="multiple of"):
        make(layout, INNER, width=0.555)


@pytest.mark.parametrize("width", [0.36, 0.42, 0.58])
@pytest.mark.parametrize("corner", [(3.0, 2.0), (2.715, 4.105), (7.33, 1.005)])
def test_contacts_keep_rule_space_on_any_box(layout, flat, width, corner):
    inner = db.DBox(0, 0, *corner)
    cell = rings.substrate_ring(layout, inner, width=width, pitch=rings.MIN_PITCH)
    contacts = flat(cell, "Cont.drawing")
    assert contacts.space_check(nm(layout, draw.CONT_SPACE)).is_empty()
