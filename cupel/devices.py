"""MOS rows: a single contacted device and the interdigitated differential pair."""

import klayout.db as db

from cupel import draw, kit, rings
from cupel.draw import Painter, box, snap

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Gate bars sit one poly space above the PCell's own gate ends
POLY_BAR = draw.CONT + 2 * draw.CONT_IN_POLY
BUS = draw.VIA1 + 2 * draw.VIA1_END


class DeviceError(ValueError):
    pass


def _row(layout, device, finger_width, length, gates):
    if device not in DEVICES:
        raise DeviceError(f"device must be one of {', '.join(DEVICES)}, got '{device}'")
    if finger_width <= 0 or length <= 0:
        raise DeviceError(f"finger width and length must be positive, got w={finger_width} l={length}")
    if gates < 1:
        raise DeviceError(f"a row needs at least one gate, got {gates}")
    try:
        return kit.pcell(layout, device, w=f"{snap(finger_width * gates):.3f}u", l=f"{length:.3f}u", ng=gates)
    except kit.KitError as error:
        raise DeviceError(str(error)) from None


def _row_shapes(layout, row):
    """Gate stripes and source/drain Metal1 strips of a placed row, left to right."""
    poly = kit.layer(layout, "GatPoly.drawing")
    metal = kit.layer(layout, "Metal1.drawing")
    activ = kit.layer(layout, "Activ.drawing")
    gates = sorted({s.dbox for s in row.shapes(poly).each() if s.is_box()}, key=lambda b: b.left)
    strips = sorted({s.dbox for s in row.shapes(metal).each() if s.is_box()}, key=lambda b: b.left)
    diffusion = db.Region(row.shapes(activ)).merged()
    return gates, strips, diffusion.bbox().to_dtype(layout.dbu)


def _gate_bar(painter, gates, top, upward):
    """Poly bar across the given gate stripes, contacted and covered in Metal1; returns the Metal1 box."""
    if upward:
        low = top + draw.POLY_SPACE
        high = low + POLY_BAR
    else:
        high = top - draw.POLY_SPACE
        low = high - POLY_BAR
    left = gates[0].left
    right = gates[-1].right
    for gate in gates:
        if upward:
            painter.rect("GatPoly.drawing", box(gate.left, gate.top, gate.right, high))
        else:
            painter.rect("GatPoly.drawing", box(gate.left, low, gate.right, gate.bottom))
    painter.rect("GatPoly.drawing", box(left, low, right, high))
    middle = (low + high) / 2
    span = max(right - left, draw.CONT + 2 * draw.CONT_IN_POLY)
    if right - left < span:
        left, right = (left + right - span) / 2, (left + right + span) / 2
        painter.rect("GatPoly.drawing", box(left, low, right, high))
    painter.contact_row("Cont.drawing", left + draw.CONT_IN_POLY, right - draw.CONT_IN_POLY, middle,
                        draw.CONT, draw.CONT_SPACE)
    metal = box(left, low, right, high)
    painter.rect("Metal1.drawing", metal)
    return metal


def single(layout, device="nmos", width=1.0, length=0.13, name=None):
    """One device with its gate brought up to a contacted bar. Returns (cell, ports) with port boxes in um."""
    row = _row(layout, device, width, length, 1)
    cell = layout.create_cell(name or f"{device}_single")
    cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))
    gates, strips, diffusion = _row_shapes(layout, row)
    painter = Painter(layout, cell)
    gate = _gate_bar(painter, gates, gates[0].top, upward=True)
    if len(strips) < 2:
        raise DeviceError("the kit's row has fewer than two contacted strips")
    return cell, {"G": gate, "S": strips[0], "D": strips[-1]}


def _pattern(pattern, units):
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
    """Interdigitated differential pair in one diffusion row.

    Each unit is two fingers with the drain in the middle, so neighbouring units share a
    source strip. Dummy gates at both row ends sit on the common source diffusion with
    their gates on the rail (the ring's net). Drains and source leave on Metal2 buses
    that run over the row; gates of A are contacted above it and of B below it.
    Returns (cell, ports) with ports D1, D2, G1, G2, S and, with a ring, RAIL.
    """
    if fingers < 2 or fingers % 2:
        raise DeviceError(f"fingers per device must be even and at least 2, got {fingers}")
    if dummies < 0:
        raise DeviceError(f"dummies per row end cannot be negative, got {dummies}")
    least = 3 * BUS + 2 * draw.M2_SPACE
    if finger_width < least - 1e-9:
        raise DeviceError(f"finger width {finger_width} um leaves no room for three Metal2 buses; use {least:.2f} um or more")
    units = fingers // 2
    pattern = _pattern(pattern, units)

    total = 2 * fingers + 2 * dummies
    row = _row(layout, device, finger_width, length, total)
    cell = layout.create_cell(name or f"pair_{device}")
    painter = Painter(layout, cell)
    cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))
    gates, strips, diffusion = _row_shapes(layout, row)
    if len(gates) != total or len(strips) != total + 1:
        raise DeviceError(f"the kit drew {len(gates)} gates and {len(strips)} strips for {total} fingers")

    # strip and gate owners
    strip_net = ["S"] * (total + 1)
    gate_net = ["RAIL"] * total
    for index, letter in enumerate(pattern):
        first = dummies + 2 * index
        net = "1" if letter == "A" else "2"
        gate_net[first] = gate_net[first + 1] = "G" + net
        strip_net[first + 1] = "D" + net

    # gate bars
    top = gates[0].top
    bottom = gates[0].bottom
    ports = {}
    ports["G1"] = _gate_bar(painter, [g for g, n in zip(gates, gate_net) if n == "G1"], top, upward=True)
    ports["G2"] = _gate_bar(painter, [g for g, n in zip(gates, gate_net) if n == "G2"], bottom, upward=False)
    rail_bars = []
    if dummies:
        rail_bars.append(_gate_bar(painter, gates[:dummies], top, upward=True))
        rail_bars.append(_gate_bar(painter, gates[-dummies:], top, upward=True))

    # buses over the row, D1 on top, S in the middle, D2 at the bottom
    low = diffusion.bottom + BUS / 2
    high = diffusion.top - BUS / 2
    levels = {"D1": snap(high), "S": snap((low + high) / 2), "D2": snap(low)}
    for net, y in levels.items():
        bus = box(diffusion.left, y - BUS / 2, diffusion.right, y + BUS / 2)
        painter.rect("Metal2.drawing", bus)
        ports[net] = bus
    for strip, net in zip(strips, strip_net):
        painter.via1(strip.center().x, levels[net])

    if ring:
        core = cell.dbbox()
        inner = core.enlarged(ring_space, ring_space)
        if device == "nmos":
            ring_cell = rings.substrate_ring(layout, inner, name=f"{cell.name}_ring")
        else:
            ring_cell = rings.nwell_ring(layout, inner, name=f"{cell.name}_ring")
        cell.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans()))
        width = 0.36
        metal = rings.metal_box(inner, width)
        ports["RAIL"] = box(metal.left, metal.bottom, metal.right, inner.bottom)

        # dummy gate straps out to the ring
        for bar in rail_bars:
            if bar.center().x < diffusion.center().x:
                painter.rect("Metal1.drawing", box(inner.left - 0.01, bar.bottom, bar.right, bar.top))
            else:
                painter.rect("Metal1.drawing", box(bar.left, bar.bottom, inner.right + 0.01, bar.top))
    elif rail_bars:
        ports["RAIL"] = rail_bars[0]
    return cell, ports
