"""MIM capacitor arrays of kit cap_cmim units with a dummy frame."""

import string

import klayout.db as db

from cupel import draw, kit, rings
from cupel.draw import Painter, box, snap

# Kit rules met by our own wiring
MIM_IN_M5 = 0.60      # MIM.c
TM1_WIDTH = 1.64      # TM1.a
TM1_SPACE = 1.64      # TM1.b
TV1 = 0.42            # TV1.a
TV2 = 0.90            # TV2.a
TV2_IN_METAL = 0.50   # TV2.c, TV2.d
TM2_WIDTH = 2.00      # TM2.a
TM2_SPACE = 2.00      # TM2.b
VIA = 0.19            # Vn.a
VIA_SPACE = 0.22      # Vn.b
MIM_AREA_MAX = 5625.0  # MIM.g

# Our own unit grid and wiring
UNIT_MIN = 2.40       # two Vmim a side, so the kit's top plate meets TM1.a
GAP = 0.60            # Metal5 plate to plate, also Mn.f for plates over 10 um
STUB_TOP = TV2 + 2 * TV2_IN_METAL
STUB_BOTTOM = 1.00    # two Via4 side by side
BUS_BOTTOM = 1.00
BUS_BOTTOM_SPACE = 0.30
STRAP_TOP = 1.90
STRAP_BOTTOM = 1.00
TRUNK_TOP = 2.00
TRUNK_BOTTOM = 1.00
TRUNK_BOTTOM_SPACE = 0.60
CHANNEL_MARGIN = 0.30
RING_WIDTH = 0.36

# The kit's top plate can start 0.06 um outside its MIM, and the pad on a
# TM1 stub must still clear it by TM1.b.
PAD_CLEARANCE = TM1_SPACE - (MIM_IN_M5 - 0.06) - (TM2_WIDTH - STUB_TOP) / 2


class CapacitorError(ValueError):
    pass


# Parameters

def _kit_minimum():
    kit.load_pcells()
    declaration = db.Library.library_by_name(kit.LIBRARY).layout().pcell_declaration("cmim")
    defaults = {item.name: item.default for item in declaration.get_parameters()}
    return kit._microns(defaults["Wmin"])


def checkerboard(capacitors, units, rows):
    """Rows (top first) of an interleaved pattern, letter (row + column) mod capacitors."""
    total = capacitors * units
    if rows < 1 or total % rows:
        raise CapacitorError(f"{total} units do not fill {rows} rows evenly")
    columns = total // rows
    letters = string.ascii_uppercase[:capacitors]
    return [''.join(letters[(row + column) % capacitors] for column in range(columns)) for row in range(rows)]


def centroids(pattern):
    """Centroid (column, row from the top) of every letter in a pattern."""
    sums = {}
    for row, text in enumerate(pattern):
        for column, letter in enumerate(text):
            x, y, count = sums.get(letter, (0.0, 0.0, 0))
            sums[letter] = (x + column, y + row, count + 1)
    return {letter: (x / count, y / count) for letter, (x, y, count) in sums.items()}


def _check(unit, units, capacitors, rows, pattern, frame, ring_space):
    if not isinstance(capacitors, int) or not 1 <= capacitors <= 26:
        raise CapacitorError(f"capacitors must be a whole number from 1 to 26, got {capacitors!r}")
    if not isinstance(units, int) or units < 1:
        raise CapacitorError(f"units per capacitor must be a whole number of at least 1, got {units!r}")
    if not isinstance(frame, int) or frame < 0:
        raise CapacitorError(f"dummy frame must be a whole number of units, 0 or more, got {frame!r}")
    if ring_space < 0:
        raise CapacitorError(f"ring space cannot be negative, got {ring_space} um")

    least = _kit_minimum()
    if unit < least - 1e-9:
        raise CapacitorError(f"unit {unit} um is below the kit's cap_cmim Wmin of {least:g} um")
    if unit < UNIT_MIN - 1e-9:
        raise CapacitorError(f"unit {unit} um is below {UNIT_MIN:.2f} um, where the kit's top plate gets "
                             f"narrower than TM1.a ({TM1_WIDTH} um)")
    if unit * unit > MIM_AREA_MAX + 1e-6:
        raise CapacitorError(f"unit {unit} um is over MIM.g ({MIM_AREA_MAX:g} um2 a device)")
    if abs(unit / (2 * draw.GRID) - round(unit / (2 * draw.GRID))) > 1e-6:
        raise CapacitorError(f"unit {unit} um must be a multiple of {2 * draw.GRID:.2f} um")

    if pattern is None:
        pattern = checkerboard(capacitors, units, rows)
    if isinstance(pattern, str) or not pattern:
        raise CapacitorError(f"pattern must be a list of rows, got {pattern!r}")
    pattern = [str(text).upper() for text in pattern]
    if len({len(text) for text in pattern}) != 1 or not pattern[0]:
        raise CapacitorError(f"pattern rows must be non-empty and of one length, got {pattern}")
    letters = string.ascii_uppercase[:capacitors]
    stray = sorted(set(''.join(pattern)) - set(letters))
    if stray:
        raise CapacitorError(f"pattern {pattern} holds {''.join(stray)}, but only {letters} name its capacitors")
    for letter in letters:
        count = sum(text.count(letter) for text in pattern)
        if count != units:
            raise CapacitorError(f"pattern {pattern} holds {count} units of {letter}, not {units}")
    return pattern


# Geometry

class _Grid:
    """Unit sites and wiring channels, rows counted from the bottom.

    Core rows alternate in orientation. An even core row sends its top plates up and its
    bottom plates down, an odd one the other way, so every channel carries the wiring
    of one plate kind only and top-plate wiring never runs next to bottom-plate wiring.
    A channel holds one band of buses for the row below it and one for the row above.
    """

    def __init__(self, unit, pattern, frame, capacitors):
        self.unit = unit
        self.frame = frame
        self.core_rows = len(pattern)
        self.core_columns = len(pattern[0])
        self.rows = self.core_rows + 2 * frame
        self.columns = self.core_columns + 2 * frame
        self.plate = unit + 2 * MIM_IN_M5
        self.pitch_x = self.plate + GAP
        self.width = self.columns * self.pitch_x - GAP

        self.letters = {}
        self.order = {}
        for index, text in enumerate(reversed(pattern)):
            row = index + frame
            for column, letter in enumerate(text):
                self.letters[(row, column + frame)] = letter
            # bus order reversed on odd rows
            present = sorted(set(text))
            self.order[row] = present if index % 2 == 0 else present[::-1]

        # channel kinds and bands
        self.kind = {}
        self.bands = {}
        for row, order in self.order.items():
            top, bottom = self.channels(row)
            self.kind[top] = "top"
            self.kind[bottom] = "bottom"
            self.bands[(top, self.side(row, top))] = len(order)
            self.bands[(bottom, self.side(row, bottom))] = len(order)

        self.channel_bottom = []
        self.row_bottom = []
        y = 0.0
        for channel in range(self.rows + 1):
            self.channel_bottom.append(y)
            y += self._height(channel)
            if channel < self.rows:
                self.row_bottom.append(y)
                y += self.plate

    def channels(self, row):
        """Channels that take the top-plate and the bottom-plate wiring of a core row."""
        if (row - self.frame) % 2 == 0:
            return row + 1, row
        return row, row + 1

    @staticmethod
    def side(row, channel):
        return "lower" if channel == row + 1 else "upper"

    def _pitch(self, channel):
        if self.kind[channel] == "top":
            return TM2_WIDTH, TM2_SPACE
        return BUS_BOTTOM, BUS_BOTTOM_SPACE

    def _margin(self, channel):
        return PAD_CLEARANCE if self.kind[channel] == "top" else CHANNEL_MARGIN

    def _height(self, channel):
        if channel not in self.kind:
            return 0.0 if channel in (0, self.rows) else GAP
        width, space = self._pitch(channel)
        counts = [self.bands.get((channel, side), 0) for side in ("lower", "upper")]
        buses = sum(counts)
        return snap(2 * self._margin(channel) + buses * width + (buses - 1) * space)

    def bus_y(self, channel, side, slot):
        """Centre line of a bus; slot 0 lies nearest the row that the band serves."""
        width, space = self._pitch(channel)
        offset = self._margin(channel) + slot * (width + space) + width / 2
        if side == "lower":
            return snap(self.channel_bottom[channel] + offset)
        return snap(self.row_bottom[channel] - offset)

    def mim(self, row, column):
        x = column * self.pitch_x + MIM_IN_M5
        y = self.row_bottom[row] + MIM_IN_M5
        return box(x, y, x + self.unit, y + self.unit)

    def m5_plate(self, row, column):
        return self.mim(row, column).enlarged(MIM_IN_M5, MIM_IN_M5)

    def is_frame(self, row, column):
        return (row, column) not in self.letters


def _vias(painter, layer, x1, x2, y):
    """Two minimum vias side by side, centred in x1..x2 at height y."""
    middle = (x1 + x2) / 2
    offset = (VIA + VIA_SPACE) / 2
    for centre in (middle - offset, middle + offset):
        left = snap(centre - VIA / 2)
        bottom = snap(y - VIA / 2)
        painter.rect(layer, box(left, bottom, left + VIA, bottom + VIA))


def _square(painter, layer, centre, size):
    half = size / 2
    painter.rect(layer, box(snap(centre.x - half), snap(centre.y - half),
                            snap(centre.x - half) + size, snap(centre.y - half) + size))


def _rail_stack(painter, x1, x2, band):
    """Metal5 down to the ring's Metal1 band, two vias a level."""
    y = (band.bottom + band.top) / 2
    for metal in ("Metal2", "Metal3", "Metal4"):
        painter.rect(f"{metal}.drawing", box(x1, band.bottom, x2, band.top))
    for via in ("Via1", "Via2", "Via3", "Via4"):
        _vias(painter, f"{via}.drawing", x1, x2, y)


def cmim_array(layout, unit=5.0, units=4, capacitors=2, rows=2, pattern=None, frame=1, ring=True,
               ring_space=0.6, name=None):
    """Array of square cap_cmim units for matched capacitors A, B, ... with a dummy frame.

    pattern lists the core rows top first, one letter a unit (default: checkerboard of
    the given rows). Every unit of a capacitor has its top plate on TopMetal1 trunk T<letter>
    at the left and its bottom plate on Metal5 trunk B<letter> at the right. Dummy units have
    both plates on the rail, which is the substrate ring when there is one.
    Returns (cell, ports) with port boxes in um.
    """
    pattern = _check(unit, units, capacitors, rows, pattern, frame, ring_space)
    letters = string.ascii_uppercase[:capacitors]
    grid = _Grid(unit, pattern, frame, capacitors)

    try:
        device = kit.pcell(layout, "cmim", w=f"{unit:.3f}u", l=f"{unit:.3f}u")
    except kit.KitError as error:
        raise CapacitorError(str(error)) from None
    plate_index = kit.layer(layout, "TopMetal1.drawing")
    plate = db.Region(device.shapes(plate_index)).bbox().to_dtype(layout.dbu)

    cell = layout.create_cell(name or "cmim_array")
    painter = Painter(layout, cell)
    ports = {}

    # units
    for row in range(grid.rows):
        for column in range(grid.columns):
            origin = grid.mim(row, column).p1
            cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(origin.x, origin.y)))

    def top_plate(row, column):
        origin = grid.mim(row, column).p1
        return plate.moved(origin.x, origin.y)

    # core stubs: top plates to TopMetal2 buses, bottom plates to Metal4 buses
    top_buses = {letter: set() for letter in letters}
    bottom_buses = {letter: set() for letter in letters}
    for (row, column), letter in grid.letters.items():
        order = grid.order[row]
        top_channel, bottom_channel = grid.channels(row)

        top = top_plate(row, column)
        side = grid.side(row, top_channel)
        y = grid.bus_y(top_channel, side, order.index(letter))
        end = y + STUB_TOP / 2 if side == "lower" else y - STUB_TOP / 2
        start = top.top - 0.01 if side == "lower" else top.bottom + 0.01
        painter.rect("TopMetal1.drawing", box(top.left, start, top.left + STUB_TOP, end))
        _square(painter, "TopVia2.drawing", db.DPoint(top.left + STUB_TOP / 2, y), TV2)

        m5 = grid.m5_plate(row, column)
        side = grid.side(row, bottom_channel)
        y = grid.bus_y(bottom_channel, side, order.index(letter))
        end = y + BUS_BOTTOM / 2 if side == "lower" else y - BUS_BOTTOM / 2
        start = m5.top - 0.01 if side == "lower" else m5.bottom + 0.01
        painter.rect("Metal5.drawing", box(m5.right - STUB_BOTTOM, start, m5.right, end))
        _vias(painter, "Via4.drawing", m5.right - STUB_BOTTOM, m5.right, y)

    for row, order in grid.order.items():
        top_channel, bottom_channel = grid.channels(row)
        for slot, letter in enumerate(order):
            top_buses[letter].add(grid.bus_y(top_channel, grid.side(row, top_channel), slot))
            bottom_buses[letter].add(grid.bus_y(bottom_channel, grid.side(row, bottom_channel), slot))

    # trunks, TopMetal1 left and Metal5 right
    last = frame + grid.core_columns - 1
    bus_start = grid.m5_plate(frame, frame).right - STUB_BOTTOM
    bus_end = top_plate(frame, last).left + STUB_TOP + (TM2_WIDTH - STUB_TOP) / 2
    top_low = min(min(ys) for ys in top_buses.values()) - TM2_WIDTH / 2
    top_high = max(max(ys) for ys in top_buses.values()) + TM2_WIDTH / 2
    bottom_low = min(min(ys) for ys in bottom_buses.values()) - BUS_BOTTOM / 2
    bottom_high = max(max(ys) for ys in bottom_buses.values()) + BUS_BOTTOM / 2

    # nearest trunk clears the first column's plates by TM1.b
    trunk_right = snap(-(MIM_IN_M5 - 0.06) - TM1_SPACE)
    for index, letter in enumerate(letters):
        right = snap(trunk_right - index * (TRUNK_TOP + TM1_SPACE))
        trunk = box(right - TRUNK_TOP, top_low, right, top_high)
        painter.rect("TopMetal1.drawing", trunk)
        ports["T" + letter] = trunk
        for y in sorted(top_buses[letter]):
            painter.rect("TopMetal2.drawing", box(trunk.left, y - TM2_WIDTH / 2, bus_end, y + TM2_WIDTH / 2))
            _square(painter, "TopVia2.drawing", db.DPoint(trunk.center().x, y), TV2)

    trunk_left = snap(grid.width + GAP)
    for index, letter in enumerate(letters):
        left = snap(trunk_left + index * (TRUNK_BOTTOM + TRUNK_BOTTOM_SPACE))
        trunk = box(left, bottom_low, left + TRUNK_BOTTOM, bottom_high)
        painter.rect("Metal5.drawing", trunk)
        ports["B" + letter] = trunk
        for y in sorted(bottom_buses[letter]):
            painter.rect("Metal4.drawing", box(bus_start, y - BUS_BOTTOM / 2, trunk.right, y + BUS_BOTTOM / 2))
            _vias(painter, "Via4.drawing", trunk.left, trunk.right, y)

    # dummy frame, both plates strapped and tied
    for row in range(grid.rows):
        for column in range(grid.columns):
            if not grid.is_frame(row, column):
                continue
            here = grid.m5_plate(row, column)
            top = top_plate(row, column)
            if column + 1 < grid.columns and grid.is_frame(row, column + 1):
                there = grid.m5_plate(row, column + 1)
                middle = here.center().y
                painter.rect("Metal5.drawing", box(here.right - 0.01, middle - STRAP_BOTTOM / 2,
                                                   there.left + 0.01, middle + STRAP_BOTTOM / 2))
                painter.rect("TopMetal1.drawing", box(top.right - 0.01, middle - STRAP_TOP / 2,
                                                      top_plate(row, column + 1).left + 0.01, middle + STRAP_TOP / 2))
                _square(painter, "TopVia1.drawing", db.DPoint((here.right + there.left) / 2, middle), TV1)
            if row + 1 < grid.rows and grid.is_frame(row + 1, column):
                there = grid.m5_plate(row + 1, column)
                middle = here.center().x
                painter.rect("Metal5.drawing", box(middle - STRAP_BOTTOM / 2, here.top - 0.01,
                                                   middle + STRAP_BOTTOM / 2, there.bottom + 0.01))
                painter.rect("TopMetal1.drawing", box(middle - STRAP_TOP / 2, top.top - 0.01,
                                                      middle + STRAP_TOP / 2, top_plate(row + 1, column).bottom + 0.01))
                _square(painter, "TopVia1.drawing", db.DPoint(middle, (here.top + there.bottom) / 2), TV1)

    if ring:
        inner = cell.dbbox().enlarged(ring_space, ring_space)
        ring_cell = rings.substrate_ring(layout, inner, width=RING_WIDTH, name=f"{cell.name}_ring")
        cell.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans()))
        metal = db.Region(ring_cell.shapes(kit.layer(layout, "Metal1.drawing"))).bbox().to_dtype(layout.dbu)
        inner = metal.enlarged(-RING_WIDTH, -RING_WIDTH)
        ports["RAIL"] = box(metal.left, metal.bottom, metal.right, inner.bottom)

        # top and bottom frame rows tied down to the ring
        if frame:
            for column in range(grid.columns):
                middle = grid.m5_plate(0, column).center().x
                x1, x2 = snap(middle - STRAP_BOTTOM / 2), snap(middle + STRAP_BOTTOM / 2)
                low = box(x1, metal.bottom, x2, inner.bottom)
                high = box(x1, inner.top, x2, metal.top)
                painter.rect("Metal5.drawing", box(x1, low.bottom, x2, grid.m5_plate(0, column).bottom + 0.01))
                painter.rect("Metal5.drawing", box(x1, grid.m5_plate(grid.rows - 1, column).top - 0.01, x2, high.top))
                _rail_stack(painter, x1, x2, low)
                _rail_stack(painter, x1, x2, high)
    elif frame:
        ports["RAIL"] = grid.m5_plate(0, 0)
    return cell, ports

