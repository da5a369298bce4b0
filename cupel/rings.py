"""Substrate and n-well guard rings."""

import math

import klayout.db as db

from cupel import draw
from cupel.draw import Painter, box

MIN_WIDTH = draw.CONT + 2 * draw.CONT_IN_ACTIV
MIN_PITCH = draw.CONT + draw.CONT_SPACE


class RingError(ValueError):
    pass


def _check(inner, width, pitch):
    if not isinstance(inner, db.DBox) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise RingError(f"ring needs a non-empty inner box, got {inner}")
    if width < MIN_WIDTH - 1e-9:
        raise RingError(f"ring width {width} um is below {MIN_WIDTH:.2f} um (contact plus its Activ enclosure)")
    if abs(width / (2 * draw.GRID) - round(width / (2 * draw.GRID))) > 1e-6:
        raise RingError(f"ring width {width} um must be a multiple of {2 * draw.GRID:.2f} um, so contacts centre on the grid")
    if pitch < MIN_PITCH - 1e-9:
        raise RingError(f"contact pitch {pitch} um is below {MIN_PITCH:.2f} um (contact plus contact space)")


def _outward(inner):
    """Snap an inner box outward to the grid, so the ring never cuts into it."""
    grid = draw.GRID
    return box(math.floor(inner.left / grid + 1e-6) * grid, math.floor(inner.bottom / grid + 1e-6) * grid,
               math.ceil(inner.right / grid - 1e-6) * grid, math.ceil(inner.top / grid - 1e-6) * grid)


def _band(layout, inner, width):
    outer = inner.enlarged(width, width)
    return draw.dregion(layout, outer) - draw.dregion(layout, inner), outer


def _contacts(painter, inner, outer, width, pitch):
    space = pitch - draw.CONT

    # bottom and top rows run corner to corner
    for y in (inner.bottom - width / 2, inner.top + width / 2):
        painter.contact_row("Cont.drawing", outer.left + (width - draw.CONT) / 2, outer.right - (width - draw.CONT) / 2,
                            y, draw.CONT, space)

    # side columns stop a contact space short of the corner contacts
    low = outer.bottom + width / 2 + draw.CONT / 2 + space
    high = outer.top - width / 2 - draw.CONT / 2 - space
    for x in (inner.left - width / 2, inner.right + width / 2):
        painter.contact_column("Cont.drawing", low, high, x, draw.CONT, space)


def substrate_ring(layout, inner, width=0.36, pitch=0.36, name="ring_sub"):
    """Closed ptap ring (Activ, pSD, Cont, Metal1) whose inner Activ edge is the box inner (um)."""
    _check(inner, width, pitch)
    inner = _outward(inner)
    cell = layout.create_cell(name)
    painter = Painter(layout, cell)
    band, outer = _band(layout, inner, width)

    painter.region("Activ.drawing", band)
    painter.region("Metal1.drawing", band)
    implant = draw.dregion(layout, outer.enlarged(draw.PSD_ENCLOSURE, draw.PSD_ENCLOSURE))
    implant -= draw.dregion(layout, inner.enlarged(-draw.PSD_ENCLOSURE, -draw.PSD_ENCLOSURE))
    painter.region("pSD.drawing", implant)
    _contacts(painter, inner, outer, width, pitch)
    return cell


def nwell_ring(layout, inner, width=0.36, pitch=0.36, well_overlap=0.30, name="ring_nwell"):
    """Closed ntap ring in an NWell that fills the ring and everything inside it."""
    _check(inner, width, pitch)
    if well_overlap < draw.NWELL_ENCLOSURE_NTAP - 1e-9:
        raise RingError(f"well overlap {well_overlap} um is below NW.e ({draw.NWELL_ENCLOSURE_NTAP} um)")
    inner = _outward(inner)
    cell = layout.create_cell(name)
    painter = Painter(layout, cell)
    band, outer = _band(layout, inner, width)

    painter.region("Activ.drawing", band)
    painter.region("Metal1.drawing", band)
    painter.rect("NWell.drawing", outer.enlarged(well_overlap, well_overlap))
    _contacts(painter, inner, outer, width, pitch)
    return cell


def metal_box(inner, width):
    """The ring's Metal1 outline, for labels and straps."""
    return inner.enlarged(width, width)
