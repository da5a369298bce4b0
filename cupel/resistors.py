"""Matched rppd resistor arrays: straight unit strips in one row, joined in series by our own wiring."""

import string

import klayout.db as db

from cupel import draw, kit, rings
from cupel.draw import Painter, box, snap

PAD = draw.VIA1 + 2 * draw.VIA1_END
TRACK_PITCH = PAD + draw.M2_SPACE
TERMINAL = TRACK_PITCH
RING_WIDTH = 0.36

# Strip spacing has a forbidden band. Below SPACE_MERGED the strips share
# their pSD, SalBlock and EXTBlock, and from SPACE_APART on they clear Sal.b
# and the pSD space. Anything between fails DRC.
SPACE_LEAST = draw.POLY_SPACE
SPACE_MERGED = 0.36
SPACE_APART = 0.82

# Ring pSD to strip pSD and EXTBlock (pSD.b, EXTB.c)
RING_SPACE_LEAST = 0.34


class ResistorError(ValueError):
    pass


def _grid(value, step, what):
    if abs(value / step - round(value / step)) > 1e-6:
        raise ResistorError(f"{what} {value} um is not a multiple of {step:g} um")


def _whole(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ResistorError(f"{what} must be a whole number, got {value!r}")
    if value < least:
        raise ResistorError(f"{what} must be at least {least}, got {value}")


def _pattern(pattern, units, resistors):
    if pattern is None:
        count = 2 if resistors is None else resistors
        _whole(count, "resistors", 1)
        if count > len(string.ascii_uppercase):
            raise ResistorError(f"at most {len(string.ascii_uppercase)} resistors, got {count}")
        return string.ascii_uppercase[:count] * units
    if not isinstance(pattern, str) or not pattern:
        raise ResistorError(f"pattern must be a non-empty string of letters, got {pattern!r}")
    pattern = pattern.upper()
    stray = sorted(set(pattern) - set(string.ascii_uppercase))
    if stray:
        raise ResistorError(f"pattern may hold only letters A to Z, got '{pattern}'")
    letters = list(dict.fromkeys(pattern))
    if resistors is not None and len(letters) != resistors:
        raise ResistorError(f"pattern '{pattern}' names {len(letters)} resistors, not {resistors}")
    wrong = [letter for letter in letters if pattern.count(letter) != units]
    if wrong:
        raise ResistorError(f"pattern '{pattern}' must hold exactly {units} units of every resistor "
                            f"({', '.join(f'{letter} has {pattern.count(letter)}' for letter in wrong)})")
    return pattern


def _check(width, length, space, units, dummies, ring_space):
    for value, what in ((width, "unit width"), (length, "unit length")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ResistorError(f"{what} must be a positive number of um, got {value!r}")

    # Half width on grid for the centre vias
    _grid(width, 2 * draw.GRID, "unit width")
    _grid(length, draw.GRID, "unit length")
    _whole(units, "units per resistor", 1)
    _whole(dummies, "dummies per row end", 0)
    if space < SPACE_LEAST - 1e-9:
        raise ResistorError(f"strip space {space} um is below the poly space of {SPACE_LEAST} um")
    if SPACE_MERGED + 1e-9 < space < SPACE_APART - 1e-9:
        raise ResistorError(f"strip space {space} um leaves a SalBlock or pSD gap below its rule; "
                            f"use {SPACE_MERGED} um or less, or {SPACE_APART} um or more")
    _grid(space, draw.GRID, "strip space")
    if ring_space < RING_SPACE_LEAST - 1e-9:
        raise ResistorError(f"ring space {ring_space} um is below {RING_SPACE_LEAST} um")


def _unit(layout, width, length):
    try:
        return kit.pcell(layout, "rppd", w=f"{width:.3f}u", l=f"{length:.3f}u", b=0)
    except kit.KitError as error:
        raise ResistorError(str(error)) from None


def _heads(layout, unit):
    """Bottom and top Metal1 contact heads of the kit's straight rppd."""
    metal = kit.layer(layout, "Metal1.drawing")
    heads = sorted({shape.dbox for shape in unit.shapes(metal).each() if shape.is_box()}, key=lambda item: item.bottom)
    if len(heads) != 2:
        raise ResistorError(f"the kit's rppd has {len(heads)} Metal1 heads, expected 2")
    return heads


def _links(pattern, dummies, start=None):
    """Series joins and terminals of every resistor as strip columns.

    The units of a resistor are chained in column order and joined alternately
    at the top and bottom. Resistors take turns to start at the bottom or the top,
    or all start at the given end.
    """
    links = {"top": [], "bottom": []}
    terminals = {}
    other = {"bottom": "top", "top": "bottom"}
    for order, letter in enumerate(dict.fromkeys(pattern)):
        columns = [dummies + index for index, owner in enumerate(pattern) if owner == letter]
        first = start or ("bottom" if order % 2 == 0 else "top")
        end = other[first]
        for left, right in zip(columns, columns[1:]):
            links[end].append((left, right, order))
            end = other[end]
        terminals[letter + "1"] = (columns[0], first)
        terminals[letter + "2"] = (columns[-1], end)
    return links, terminals


def resistor_array(layout, width=1.0, length=6.0, units=4, resistors=None, pattern=None, dummies=1,
                   space=SPACE_LEAST, ring=True, ring_space=0.6, name=None, start=None):
    """Row of straight rppd strips, every resistor's units in series, dummies at both row ends.

    Resistors are named by the letters of the pattern (default ABAB... for
    two). Every resistor starts at the bottom or top end given by start, or
    they take turns. Returns (cell, ports): LETTER1 and LETTER2 on Metal1 for each
    resistor, and RAIL (the ring's Metal1, or without a ring a Metal2 bar
    under the row) when there is a ring or a dummy.
    """
    _check(width, length, space, units, dummies, ring_space)
    if start not in (None, "bottom", "top"):
        raise ResistorError(f"start must be 'bottom' or 'top', got {start!r}")
    pattern = _pattern(pattern, units, resistors)
    unit = _unit(layout, width, length)
    bottom_head, top_head = _heads(layout, unit)

    strips = len(pattern) + 2 * dummies
    pitch = snap(width + space)
    cell = layout.create_cell(name or "rppd_array")
    painter = Painter(layout, cell)
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(), db.DVector(pitch, 0), db.DVector(0, 0), strips, 1))

    def centre(column):
        return snap(column * pitch + width / 2)

    # track levels beyond the heads
    head_level = {"bottom": snap(bottom_head.center().y), "top": snap(top_head.center().y)}
    outward = {"bottom": -1, "top": 1}

    def level(end, index):
        return snap(head_level[end] + outward[end] * index * TRACK_PITCH)

    def stub(column, end, index, across=PAD):
        x = centre(column)
        if index > 0:
            painter.rect("Metal1.drawing", box(x - across / 2, head_level[end], x + across / 2, level(end, index)))

    # Series joins on Metal2, one track level per resistor. The levels run in
    # reverse order at the bottom, so two resistors that start at opposite
    # ends carry the same stub length. Joins between neighbours take a track
    # too, because each Via1 cut is about 9 ohm and every join must hold two.
    links, terminals = _links(pattern, dummies, start)
    count = len(dict.fromkeys(pattern))
    used = {}
    for end in ("bottom", "top"):
        used[end] = 0
        for left, right, order in links[end]:
            track = order if end == "top" else count - 1 - order
            used[end] = max(used[end], track + 1)
            y = level(end, track)
            for column in (left, right):
                stub(column, end, track)
                painter.via1(centre(column), y)
            painter.rect("Metal2.drawing", box(centre(left) - PAD / 2, y - PAD / 2, centre(right) + PAD / 2, y + PAD / 2))

    # terminals on the first free level
    ports = {}
    for port, (column, end) in terminals.items():
        index = max(used[end], 1)
        stub(column, end, index, TERMINAL)
        x, y = centre(column), level(end, index)
        pad = box(x - TERMINAL / 2, y - TERMINAL / 2, x + TERMINAL / 2, y + TERMINAL / 2)
        painter.rect("Metal1.drawing", pad)
        ports[port] = pad

    # dummy heads joined at both ends of each group
    groups = []
    if dummies:
        groups = [(0, dummies - 1), (strips - dummies, strips - 1)]
    bars = []
    for first, last in groups:
        for head in (bottom_head, top_head):
            bar = box(first * pitch + head.left, head.bottom, last * pitch + head.right, head.top)
            painter.rect("Metal1.drawing", bar)
            bars.append((first, bar))

    if ring:
        inner = cell.dbbox().enlarged(ring_space, ring_space)
        ring_cell = rings.substrate_ring(layout, inner, width=RING_WIDTH, name=f"{cell.name}_ring")
        cell.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans()))
        metal = rings.metal_box(inner, RING_WIDTH)
        ports["RAIL"] = box(metal.left, metal.bottom, metal.right, inner.bottom)

        # dummy straps out to the ring
        for first, bar in bars:
            if first == 0:
                painter.rect("Metal1.drawing", box(metal.left, bar.bottom, bar.right, bar.top))
            else:
                painter.rect("Metal1.drawing", box(bar.left, bar.bottom, metal.right, bar.top))
    elif groups:
        # no ring: dummy straps to a Metal2 rail
        y = level("bottom", max(used["bottom"], 1) + 1)
        sides = ((0, bottom_head.left - PAD), ((strips - 1) * pitch, bottom_head.right))
        centres = []
        for offset, left in sides:
            x = snap(offset + left + PAD / 2)
            painter.rect("Metal1.drawing", box(x - PAD / 2, y, x + PAD / 2, top_head.top))
            painter.via1(x, y)
            centres.append(x)
        rail = box(centres[0] - PAD / 2, y - PAD / 2, centres[1] + PAD / 2, y + PAD / 2)
        painter.rect("Metal2.drawing", rail)
        ports["RAIL"] = rail
    return cell, ports
