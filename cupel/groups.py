"""Matched MOS groups in one or two diffusion rows, and the ratioed mirror built on them."""

import math

import klayout.db as db

from cupel import draw, rings
from cupel.devices import BUS, DEVICES, DeviceError, gate_bar, row_cell, row_shapes
from cupel.draw import Painter, box, snap

RAIL = "RAIL"
RING_WIDTH = 0.36
TRACK_PITCH = BUS + draw.M2_SPACE
STRAP_PITCH = BUS + draw.M1_SPACE_WIDE
STRAP_GAP = 0.3
M2_AREA = 0.144
MAX_ROWS = 2
COUNTS = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]


def _count(number):
    return COUNTS[number] if number < len(COUNTS) else str(number)


def _net_name(value, what):
    if not isinstance(value, str) or not value or any(character.isspace() for character in value):
        raise DeviceError(f"{what} must be a net name without spaces, got {value!r}")
    return value


def _devices(devices, source):
    if not isinstance(devices, dict) or not devices:
        raise DeviceError("devices must be a non-empty dict of {name: (gate_net, drain_net)}")
    nets = {}
    for name, terminals in devices.items():
        if not isinstance(name, str) or not name:
            raise DeviceError(f"device names must be non-empty strings, got {name!r}")
        if not isinstance(terminals, (tuple, list)) or len(terminals) != 2:
            raise DeviceError(f"device {name} needs (gate_net, drain_net), got {terminals!r}")
        gate = _net_name(terminals[0], f"gate net of device {name}")
        drain = _net_name(terminals[1], f"drain net of device {name}")
        if drain == source:
            raise DeviceError(f"device {name} has its drain on the source net {source}, which shorts it")
        nets[name] = (gate, drain)
    return nets


def _rows(pattern, devices):
    if isinstance(pattern, str):
        pattern = [pattern]
    if not isinstance(pattern, (list, tuple)) or not pattern:
        raise DeviceError("pattern must be one row or a list of one or two rows")
    if len(pattern) > MAX_ROWS:
        raise DeviceError(f"pattern has {len(pattern)} rows; a group takes one or two")
    rows = []
    for index, row in enumerate(pattern):
        if isinstance(row, str):
            row = list(row.strip())
        if not isinstance(row, (list, tuple)) or not row:
            raise DeviceError(f"row {index + 1} of the pattern is empty")
        unknown = sorted({str(name) for name in row if name not in devices})
        if unknown:
            raise DeviceError(f"row {index + 1} of the pattern names unknown devices {', '.join(unknown)}; "
                              f"the devices are {', '.join(devices)}")
        rows.append(list(row))
    unused = [name for name in devices if not any(name in row for row in rows)]
    if unused:
        raise DeviceError(f"device {', '.join(unused)} has no unit in the pattern")
    return rows


def _net_order(devices, source):
    """Gate nets, then drain nets, then the source and the rail, each once."""
    order = []
    for net in [gate for gate, _ in devices.values()] + [drain for _, drain in devices.values()] + [source, RAIL]:
        if net not in order:
            order.append(net)
    return order


def _stack(row, devices, order, source):
    """Bus nets of one row from top to bottom, with the source in the middle."""
    drains = [net for net in order if net in {devices[name][1] for name in row} and net != source]
    half = math.ceil(len(drains) / 2)
    return drains[:half] + [source] + drains[half:]


def _least_width(buses):
    return buses * BUS + (buses - 1) * draw.M2_SPACE


class _Builder:
    """Draws one group into its cell and keeps the tracks, straps and Metal1 of every net."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.painter = Painter(layout, cell)
        self.tracks = {}
        self.metal1 = {}
        self.vias = []
        self.dummy_bars = []
        self.straps = {}

    def track(self, net, y, left, right):
        entry = [snap(y), left, right]
        self.tracks.setdefault(net, []).append(entry)
        return entry

    def riser(self, x, y1, y2):
        self.painter.rect("Metal1.drawing", box(snap(x - BUS / 2), y1, snap(x - BUS / 2) + BUS, y2))

    def place_row(self, row, x, y):
        self.cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(x, y))))
        gates, strips, diffusion = row_shapes(self.layout, row)
        shift = db.DVector(x, y)
        return ([gate.moved(shift) for gate in gates], [strip.moved(shift) for strip in strips],
                diffusion.moved(shift))

    def buses(self, strips, strip_nets, diffusion, stack):
        low = diffusion.bottom + BUS / 2
        high = diffusion.top - BUS / 2
        step = (high - low) / (len(stack) - 1) if len(stack) > 1 else 0.0
        levels = {}
        for index, net in enumerate(stack):
            levels[net] = snap(high - index * step) if len(stack) > 1 else snap((low + high) / 2)
            self.track(net, levels[net], diffusion.left, diffusion.right)
        for strip, net in zip(strips, strip_nets):
            self.vias.append((strip.center().x, levels[net]))
            self.metal1.setdefault(net, []).append(strip)

    def gate_side(self, units, bars, upward, nets, edge):
        """Gate bars, tracks and risers on one side of a row; units are (gates, net), bars the dummy groups."""
        risers = []
        for gates, net in units:
            bar = gate_bar(self.painter, gates, edge, upward)
            self.metal1.setdefault(net, []).append(bar)
            risers.append((bar, net))
        dummy_bars = []
        for gates in bars:
            bar = gate_bar(self.painter, gates, edge, upward)
            dummy_bars.append(bar)
            self.dummy_bars.append((bar, upward))
            self.metal1.setdefault(RAIL, []).append(bar)
        if not risers and not dummy_bars:
            return {}

        # tracks stacked outward from the bars, the rail outermost
        sign = 1 if upward else -1
        outer = (risers[0][0] if risers else dummy_bars[0])
        base = (outer.top if upward else outer.bottom) + sign * (draw.M2_SPACE + BUS / 2)
        levels = {net: snap(base + sign * index * TRACK_PITCH) for index, net in enumerate(nets)}
        for net in nets:
            xs = [bar.center().x for bar, owner in risers if owner == net]
            if net == RAIL:
                xs += [bar.center().x for bar in dummy_bars]
            self.track(net, levels[net], min(xs) - BUS / 2, max(xs) + BUS / 2)
        for bar, net in risers:
            self.riser(bar.center().x, bar.center().y, levels[net])
            self.vias.append((bar.center().x, levels[net]))
        if RAIL in levels:
            for bar in dummy_bars:
                self.riser(bar.center().x, bar.center().y, levels[RAIL])
                self.vias.append((bar.center().x, levels[RAIL]))
        return levels

    def side_straps(self, nets, left, right, sides=None):
        """Vertical Metal1 straps beside the rows for every net with more than one track.

        sides maps "left" and "right" to nets, innermost first; without it the nets alternate.
        A net named on both sides gets a strap on each, and its tracks run the full width.
        """
        if sides is None:
            sides = {"left": nets[0::2], "right": nets[1::2]}
        placed = [(side, slot, net) for side in ("left", "right") for slot, net in enumerate(sides.get(side, []))]
        for side, slot, net in placed:
            if side == "left":
                x = snap(left - STRAP_GAP - BUS / 2 - slot * STRAP_PITCH)
            else:
                x = snap(right + STRAP_GAP + BUS / 2 + slot * STRAP_PITCH)
            entries = self.tracks[net]
            for entry in entries:
                entry[1] = min(entry[1], x - BUS / 2)
                entry[2] = max(entry[2], x + BUS / 2)
                self.vias.append((x, entry[0]))
            low = min(entry[0] for entry in entries) - BUS / 2
            high = max(entry[0] for entry in entries) + BUS / 2
            self.riser(x, snap(low), snap(high))
            self.straps[(net, side)] = box(snap(x - BUS / 2), snap(low), snap(x - BUS / 2) + BUS, snap(high))

    def doubled(self, nets):
        """Metal3 over every track and strap of the nets, tied down by Via2 cuts along each track.

        Gate nets carry RF, and a Metal3 copy halves the series resistance of their thin tracks.
        """
        for net in nets:
            for y, left, right in self.tracks.get(net, []):
                self.painter.rect("Metal3.drawing", box(snap(left), y - BUS / 2, snap(right), y + BUS / 2))
                for start in draw.pitched(left + draw.VIA1_END, right - draw.VIA1_END, draw.VIA, draw.VIA_SPACE):
                    self.painter.rect("Via2.drawing", box(start, snap(y - draw.VIA / 2), start + draw.VIA,
                                                          snap(y - draw.VIA / 2) + draw.VIA))
            for (owner, _), strap in self.straps.items():
                if owner == net:
                    self.painter.rect("Metal3.drawing", strap)

    def draw_tracks(self):
        least = math.ceil(M2_AREA / BUS / (2 * draw.GRID)) * 2 * draw.GRID
        for entries in self.tracks.values():
            for entry in entries:
                y, left, right = entry
                if right - left < least:
                    middle = (left + right) / 2
                    left, right = middle - least / 2, middle + least / 2
                    entry[1:] = [left, right]
                self.painter.rect("Metal2.drawing", box(snap(left), y - BUS / 2, snap(right), y + BUS / 2))
        for x, y in self.vias:
            self.painter.via1(x, y)
        self.vias = []


def _outward(inner):
    grid = draw.GRID
    return box(math.floor(inner.left / grid + 1e-6) * grid, math.floor(inner.bottom / grid + 1e-6) * grid,
               math.ceil(inner.right / grid - 1e-6) * grid, math.ceil(inner.top / grid - 1e-6) * grid)


def _gate_order(gate_order, rows, devices):
    """Gate nets of each row, nearest track first, or None for the group's own order."""
    if gate_order is None:
        return None
    if not isinstance(gate_order, (list, tuple)) or len(gate_order) != len(rows):
        raise DeviceError(f"gate_order needs one list of gate nets per row ({len(rows)}), got {gate_order!r}")
    orders = []
    for index, (row, nets) in enumerate(zip(rows, gate_order)):
        wanted = {devices[name][0] for name in row}
        if not isinstance(nets, (list, tuple)) or len(set(nets)) != len(nets) or set(nets) != wanted:
            raise DeviceError(f"gate_order of row {index + 1} must name the gate nets {', '.join(sorted(wanted))} "
                              f"once each, got {nets!r}")
        orders.append(list(nets))
    return orders


def _strap_sides(straps, joined):
    """Strap sides as {"left": nets, "right": nets}, innermost first, covering every joined net."""
    if straps is None:
        return None
    if not isinstance(straps, dict) or set(straps) - {"left", "right"}:
        raise DeviceError(f"straps must map 'left' and 'right' to lists of nets, got {straps!r}")
    sides = {side: list(straps.get(side, [])) for side in ("left", "right")}
    named = set(sides["left"]) | set(sides["right"])
    twice = [net for nets in sides.values() for net in set(nets) if nets.count(net) > 1]
    if named != set(joined) or twice:
        raise DeviceError(f"straps must place each of the nets {', '.join(joined)} once on a side, "
                          f"got {straps!r}")
    return sides


def build(layout, device="nmos", finger_width=2.0, length=1.0, devices=None, pattern=None, source="S",
          dummies=2, ring=True, ring_space=0.6, name=None, gate_order=None, straps=None, marker=None,
          doubled=None):
    """The group, its ports, every Metal1 shape of each net, and the Metal1 straps as {(net, side): box}.

    Wiring runs in two directions only: Metal2 horizontally (buses over the rows, gate tracks
    outside them) and Metal1 vertically (gate risers, dummy straps and the straps beside the rows
    that join the tracks of one net), so any number of nets fits without a third metal.
    gate_order gives each row's gate tracks nearest first, straps the side and order of the
    straps, and marker a text on TEXT.drawing over the ring (the kit's "rfnmos" ring mark).
    The nets in doubled get a Metal3 copy of their tracks and straps, so they must be innermost
    on their sides, since nothing else may cross them on Metal3.
    """

    # parameters
    if device not in DEVICES:
        raise DeviceError(f"device must be one of {', '.join(DEVICES)}, got '{device}'")
    if finger_width <= 0 or length <= 0:
        raise DeviceError(f"finger width and length must be positive, got w={finger_width} l={length}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise DeviceError(f"dummies per row end cannot be negative or fractional, got {dummies!r}")
    source = _net_name(source, "source")
    devices = _devices(devices, source)
    rows = _rows(pattern, devices)
    orders = _gate_order(gate_order, rows, devices)
    unknown = sorted(set(doubled or []) - set(_net_order(devices, source)))
    if unknown:
        raise DeviceError(f"doubled names nets the group does not have: {', '.join(unknown)}")
    order = _net_order(devices, source)
    if marker is not None and (not ring or not isinstance(marker, str) or not marker.strip()):
        raise DeviceError(f"a ring marker needs a ring and a non-empty text, got {marker!r} with ring={ring}")
    stacks = [_stack(row, devices, order, source) for row in rows]
    buses = max(len(stack) for stack in stacks)
    least = _least_width(buses)
    if finger_width < least - 1e-9:
        raise DeviceError(f"finger width {finger_width} um leaves no room for {_count(buses)} Metal2 buses; "
                          f"use {least:.2f} um or more")
    if ring_space < draw.M1_SPACE_WIDE:
        raise DeviceError(f"ring space {ring_space} um is below the Metal1 space of {draw.M1_SPACE_WIDE} um")

    # one kit row a pattern row, all made before the group cell so a rejected row leaves nothing behind
    counts = [2 * len(row) + 2 * dummies for row in rows]
    kit_rows = {count: row_cell(layout, device, finger_width, length, count) for count in counts}
    cell = layout.create_cell(name or f"group_{device}")
    builder = _Builder(layout, cell)

    # rows, the top one first
    placed = []
    for index, count in enumerate(counts):
        gates, _, diffusion = row_shapes(layout, kit_rows[count])
        endcap = gates[0].top - diffusion.top
        gap = math.ceil((2 * endcap + draw.POLY_SPACE) / (2 * draw.GRID) - 1e-6) * 2 * draw.GRID
        x = snap(-diffusion.width() / 2 - diffusion.left)
        if len(rows) == 1:
            y = 0.0
        elif index == 0:
            y = snap(gap / 2 - diffusion.bottom)
        else:
            y = snap(-gap / 2 - diffusion.top)
        placed.append(builder.place_row(kit_rows[count], x, y))

    for index, (row, (gates, strips, diffusion)) in enumerate(zip(rows, placed)):
        if len(gates) != counts[index] or len(strips) != counts[index] + 1:
            raise DeviceError(f"the kit drew {len(gates)} gates and {len(strips)} strips for {counts[index]} fingers")

        # strip owners
        strip_nets = [source] * len(strips)
        units = []
        for position, name in enumerate(row):
            first = dummies + 2 * position
            gate, drain = devices[name]
            strip_nets[first + 1] = drain
            units.append(([gates[first], gates[first + 1]], gate))
        builder.buses(strips, strip_nets, diffusion, stacks[index])

        # gate sides: two rows face outward, one row splits its gate nets above and below
        gate_nets = [net for net in order if any(net == gate for _, gate in units)]
        if orders is not None:
            gate_nets = orders[index]
        if len(rows) == 1:
            up = {net for position, net in enumerate(gate_nets) if position % 2 == 0}
            dummy_up = True
        else:
            up = set(gate_nets) if index == 0 else set()
            dummy_up = index == 0
        bars = [gates[:dummies], gates[-dummies:]] if dummies else []
        for upward in (True, False):
            side_units = [unit for unit in units if (unit[1] in up) == upward]
            side_bars = bars if dummy_up == upward else []
            nets = [net for net in gate_nets if (net in up) == upward]
            if side_bars and not ring and RAIL not in nets:
                nets.append(RAIL)
            edge = gates[0].top if upward else gates[0].bottom
            builder.gate_side(side_units, side_bars, upward, nets, edge)

    # straps beside the rows
    extent = cell.dbbox()
    joined = [net for net in order if len(builder.tracks.get(net, [])) > 1 and not (ring and net == RAIL)]
    builder.side_straps(joined, extent.left, extent.right, _strap_sides(straps, joined))
    builder.draw_tracks()
    builder.doubled(doubled or [])

    # ports on Metal2, the rail on Metal1
    ports = {net: box(snap(entries[0][1]), entries[0][0] - BUS / 2, snap(entries[0][2]), entries[0][0] + BUS / 2)
             for net, entries in builder.tracks.items() if net != RAIL}
    if ring:
        inner = _outward(cell.dbbox().enlarged(ring_space, ring_space))
        if device == "nmos":
            ring_cell = rings.substrate_ring(layout, inner, width=RING_WIDTH, name=f"{cell.name}_ring")
        else:
            ring_cell = rings.nwell_ring(layout, inner, width=RING_WIDTH, name=f"{cell.name}_ring")
        cell.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans()))
        outer = rings.metal_box(inner, RING_WIDTH)
        ports[RAIL] = box(outer.left, outer.bottom, outer.right, inner.bottom)
        if marker is not None:
            corner = db.DPoint(snap(inner.left - RING_WIDTH / 2), snap(inner.bottom - RING_WIDTH / 2))
            cell.shapes(builder.painter.layer("TEXT.drawing")).insert(db.DText(marker, db.DTrans(corner)))

        # dummy straps into the ring's Metal1
        for bar, upward in builder.dummy_bars:
            end = outer.top if upward else outer.bottom
            builder.riser(bar.center().x, bar.center().y, end)

        # rail tracks out to both sides of the ring
        for y, _, _ in builder.tracks.get(RAIL, []):
            west = snap(inner.left - RING_WIDTH / 2)
            east = snap(inner.right + RING_WIDTH / 2)
            builder.painter.rect("Metal2.drawing", box(west - BUS / 2, y - BUS / 2, east + BUS / 2, y + BUS / 2))
            builder.painter.via1(west, y)
            builder.painter.via1(east, y)
    elif builder.metal1.get(RAIL):
        rails = [bar for bar, _ in builder.dummy_bars] or builder.metal1[RAIL]
        ports[RAIL] = rails[0]

    # one n-well over both pmos rows when there is no ring to supply it
    if device == "pmos" and not ring and len(rows) > 1:
        wells = db.Region(cell.begin_shapes_rec(builder.painter.layer("NWell.drawing")))
        builder.painter.rect("NWell.drawing", wells.bbox().to_dtype(layout.dbu))
    return cell, ports, builder.metal1, builder.straps


def matched_group(layout, device="nmos", finger_width=2.0, length=1.0, devices=None, pattern=None, source="S",
                  dummies=2, ring=True, ring_space=0.6, name=None):
    """Matched MOS group: devices maps each name to (gate_net, drain_net), pattern gives one or two rows
    of names, one per two-finger unit. Returns (cell, ports) with a Metal2 box for every net and a
    Metal1 box for RAIL (the ring, the dummy gates and any net named RAIL)."""
    cell, ports, _, _ = build(layout, device, finger_width, length, devices, pattern, source, dummies, ring,
                              ring_space, name)
    return cell, ports


def mirror_pattern(ratio):
    """The output device's units split around the reference, the larger half on the right."""
    left = ratio // 2
    return "B" * left + "A" + "B" * (ratio - left)


def mirror(layout, device="nmos", unit_width=2.0, unit_length=1.0, ratio=4, dummies=2, ring=True, diode=True,
           ring_space=0.6, name=None):
    """Ratioed current mirror in one row: reference A of one unit, output B of ratio units, sources on the rail.

    Returns (cell, ports) with IN (reference drain), OUT, RAIL and, without the diode, the gate G.
    """
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise DeviceError(f"ratio must be a whole number of at least 1, got {ratio!r}")
    gate = "IN" if diode else "G"
    devices = {"A": (gate, "IN"), "B": (gate, "OUT")}
    return matched_group(layout, device, unit_width, unit_length, devices, mirror_pattern(ratio), source=RAIL,
                         dummies=dummies, ring=ring, ring_space=ring_space,
                         name=name or f"mirror_{device}_1to{ratio}")


# Interdigitated pair

def _pair_pattern(pattern, units):
    if pattern is None:
        pattern = "AB" * units
    pattern = pattern.upper()
    if set(pattern) - {"A", "B"}:
        raise DeviceError(f"pattern may hold only A and B, got '{pattern}'")
    if pattern.count("A") != units or pattern.count("B") != units:
        raise DeviceError(f"pattern '{pattern}' must hold {units} units of A and of B")
    return pattern


def pair(layout, device="nmos", finger_width=2.0, length=1.0, fingers=4, dummies=2, ring=True,
         pattern=None, ring_space=0.6, name=None):
    """Interdigitated differential pair in one diffusion row, the two-device case of a matched group.

    Units of A and B (two fingers each) follow the pattern, ABAB by default, with the dummies at
    both row ends. Returns (cell, ports): D1, D2 and S on Metal2, G1 and G2 on Metal1 at a gate
    contact, and RAIL on Metal1 (the ring, or the dummy gates without one).
    """
    if fingers < 2 or fingers % 2:
        raise DeviceError(f"fingers per device must be even and at least 2, got {fingers}")
    if dummies < 0:
        raise DeviceError(f"dummies per row end cannot be negative, got {dummies}")
    pattern = _pair_pattern(pattern, fingers // 2)
    cell, ports, metal1, _ = build(layout, device, finger_width, length, {"A": ("G1", "D1"), "B": ("G2", "D2")},
                                   pattern, source="S", dummies=dummies, ring=ring, ring_space=ring_space,
                                   name=name or f"pair_{device}")
    ports["G1"] = metal1["G1"][0]
    ports["G2"] = metal1["G2"][0]
    return cell, ports
