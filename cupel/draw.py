"""Small drawing helpers in microns on top of klayout.db."""

import math

import klayout.db as db

from cupel import kit

# Design rules used by our own wiring (kit rule names)
CONT = 0.16          # Cnt.a
CONT_SPACE = 0.18    # Cnt.b
CONT_IN_ACTIV = 0.07  # Cnt.c
CONT_IN_POLY = 0.07  # Cnt.d
CONT_POLY_TO_ACTIV = 0.14  # Cnt.e
POLY_SPACE = 0.18    # Gat.b
POLY_TO_ACTIV = 0.07  # Gat.d
M1_WIDTH = 0.16      # M1.a
M1_SPACE = 0.18      # M1.b
M1_SPACE_WIDE = 0.22  # M1.e
M1_END = 0.05        # M1.c1
VIA1 = 0.19          # V1.a
VIA1_SPACE = 0.22    # V1.b
VIA1_IN_M1 = 0.01    # V1.c
VIA1_END = 0.05      # V1.c1
VIA1_IN_M2 = 0.005   # M2.c
M2_WIDTH = 0.20      # M2.a
M2_SPACE = 0.21      # M2.b
M2_SPACE_WIDE = 0.24  # M2.e
ACTIV_SPACE = 0.21   # Act.b
PSD_ENCLOSURE = 0.03  # pSD.c1
NWELL_ENCLOSURE_PTAP = 0.31  # NW.c
NWELL_ENCLOSURE_NTAP = 0.24  # NW.e

VIA = 0.19           # Vn.a
VIA_SPACE = 0.22     # Vn.b
VIA_ARRAY_SPACE = 0.29  # Vn.b1, in one direction of an array of more than three rows and columns
VIA_ARRAY_ROWS = 3
VIA_PAD = 0.38       # Mn.d, 0.144 um2 of Metal2 to Metal5 around a lone via
TOP_VIA1 = 0.42      # TV1.a
TOP_VIA1_IN_M5 = 0.10  # TV1.c
TM1_WIDTH = 1.64     # TM1.a
TM1_ENCLOSURE = 0.42  # TV1.d

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def _spread(low, high, size, space):
    """Snapped start of each cut that fits between low and high at no less than size + space."""
    count = math.floor((high - low - size) / (size + space) + 1e-6) + 1
    if count < 1:
        return []
    pitch = (high - low - size) / (count - 1) if count > 1 else 0.0
    start = low if count > 1 else (low + high - size) / 2
    return [snap(start + index * pitch) for index in range(count)]


def pitched(low, high, size, space):
    """Starts of as many cuts as fit between low and high on a fixed pitch, centred and on the grid."""
    pitch = math.ceil((size + space) / GRID - 1e-6) * GRID
    count = math.floor((high - low - size) / pitch + 1e-6) + 1
    if count < 1:
        return []
    start = math.floor(((low + high) / 2 - ((count - 1) * pitch + size) / 2) / GRID + 1e-6) * GRID
    if start < low - 1e-9:
        start += GRID
        if start + (count - 1) * pitch + size > high + 1e-9:
            count -= 1
    return [snap(start + index * pitch) for index in range(count)]


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Painter:
    """Draws boxes, polygons and labels on kit layers into one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return kit.layer(self.layout, name)

    def rect(self, name, shape):
        self.cell.shapes(self.layer(name)).insert(shape)

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, metal, text, shape):
        """Port label as the kit's decks read it: pin shape and text on 'pin', text on 'text'."""
        center = shape.center()
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(shape)
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(db.DText(text, db.DTrans(center)))
        self.cell.shapes(self.layer(f"{metal}.text")).insert(db.DText(text, db.DTrans(center)))

    def contact_row(self, layer_name, x1, x2, y, size, space):
        """Cuts of the given size centred on y, spread evenly between x1 and x2."""
        starts = _spread(x1, x2, size, space)
        for left in starts:
            self.rect(layer_name, box(left, snap(y - size / 2), left + size, snap(y - size / 2) + size))
        return len(starts)

    def contact_column(self, layer_name, y1, y2, x, size, space):
        starts = _spread(y1, y2, size, space)
        for bottom in starts:
            self.rect(layer_name, box(snap(x - size / 2), bottom, snap(x - size / 2) + size, bottom + size))
        return len(starts)

    def via1(self, x, y):
        """One Via1 with Metal1 and Metal2 landing pads that meet the end rules."""
        half = VIA1 / 2
        self.rect("Via1.drawing", box(snap(x - half), snap(y - half), snap(x - half) + VIA1, snap(y - half) + VIA1))
        pad1 = half + VIA1_END
        self.rect("Metal1.drawing", box(snap(x - pad1), snap(y - pad1), snap(x + pad1), snap(y + pad1)))
        pad2 = half + VIA1_END
        self.rect("Metal2.drawing", box(snap(x - pad2), snap(y - pad2), snap(x + pad2), snap(y + pad2)))


    def square(self, name, x, y, size):
        half = size / 2
        self.rect(name, box(snap(x - half), snap(y - half), snap(x - half) + size, snap(y - half) + size))

    def via_stack(self, x, y, low, high):
        """Cuts and landing pads from metal low up to metal high (names from METALS), centred on x, y."""
        first, last = METALS.index(low), METALS.index(high)
        if first >= last:
            raise ValueError(f"a via stack runs upward, got {low} to {high}")
        for level in range(first, last):
            if level == 0:
                self.via1(x, y)
                continue
            self.square(METALS[level] + ".drawing", x, y, VIA_PAD)
            self.square(METALS[level + 1] + ".drawing", x, y, VIA_PAD)
            if CUTS[level] == "TopVia1":
                self.square("Metal5.drawing", x, y, TOP_VIA1 + 2 * TOP_VIA1_IN_M5)
                self.square("TopMetal1.drawing", x, y, TM1_WIDTH)
                self.square("TopVia1.drawing", x, y, TOP_VIA1)
            else:
                self.square(CUTS[level] + ".drawing", x, y, VIA)

    def via_array(self, area, low, high, margin=0.1):
        """Pads over the box area on every metal from low to high, each via level filled with cuts.

        TopVia1 keeps its 0.42 um TopMetal1 enclosure, the other levels the given margin.
        """
        enclosure = margin
        first, last = METALS.index(low), METALS.index(high)
        if first >= last:
            raise ValueError(f"a via array runs upward, got {low} to {high}")
        for level in range(first, last + 1):
            self.rect(METALS[level] + ".drawing", area)
        for level in range(first, last):
            cut = CUTS[level]
            size, space, margin = (TOP_VIA1, TOP_VIA1, TM1_ENCLOSURE) if cut == "TopVia1" else (VIA, VIA_SPACE, enclosure)
            inner = area.enlarged(-margin, -margin)
            columns = pitched(inner.left, inner.right, size, space)
            rows = pitched(inner.bottom, inner.top, size, space)
            if cut != "TopVia1" and len(columns) > VIA_ARRAY_ROWS and len(rows) > VIA_ARRAY_ROWS:
                columns = pitched(inner.left, inner.right, size, VIA_ARRAY_SPACE)
            if not columns or not rows:
                raise ValueError(f"{cut} does not fit in {area}")
            for left in columns:
                for bottom in rows:
                    self.rect(cut + ".drawing", box(left, bottom, left + size, bottom + size))

    def wire(self, metal, points, width):
        """Manhattan path through the points, each end carried half a width past its point."""
        half = width / 2
        for start, end in zip(points, points[1:]):
            if abs(start[0] - end[0]) > 1e-9 and abs(start[1] - end[1]) > 1e-9:
                raise ValueError(f"wire segment {start} to {end} is not horizontal or vertical")
            self.rect(f"{metal}.drawing", box(snap(min(start[0], end[0]) - half), snap(min(start[1], end[1]) - half),
                                              snap(max(start[0], end[0]) + half), snap(max(start[1], end[1]) + half)))


def to_microns(layout, region_box):
    return region_box.to_dtype(layout.dbu)


def dregion(layout, *boxes):
    region = db.Region()
    for item in boxes:
        region.insert(item.to_itype(layout.dbu))
    return region
