"""MOS rows from the kit PCell: a single contacted device and the row helpers."""

import klayout.db as db

from cupel import draw, kit
from cupel.draw import Painter, box, snap

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Gate bars sit one poly space above the PCell's own gate ends
POLY_BAR = draw.CONT + 2 * draw.CONT_IN_POLY
BUS = draw.VIA1 + 2 * draw.VIA1_END


class DeviceError(ValueError):
    pass


def row_cell(layout, device, finger_width, length, gates):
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


def row_shapes(layout, row):
    """Gate stripes and source/drain Metal1 strips of a placed row, left to right."""
    poly = kit.layer(layout, "GatPoly.drawing")
    metal = kit.layer(layout, "Metal1.drawing")
    activ = kit.layer(layout, "Activ.drawing")
    gates = sorted({s.dbox for s in row.shapes(poly).each() if s.is_box()}, key=lambda b: b.left)
    strips = sorted({s.dbox for s in row.shapes(metal).each() if s.is_box()}, key=lambda b: b.left)
    diffusion = db.Region(row.shapes(activ)).merged()
    return gates, strips, diffusion.bbox().to_dtype(layout.dbu)


def gate_bar(painter, gates, top, upward):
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

    # A bar exactly one cut wide can lose its only cut to rounding in the count, so the far end
    # is nudged out by much less than the grid
    cuts = painter.contact_row("Cont.drawing", left + draw.CONT_IN_POLY, right - draw.CONT_IN_POLY + 1e-6, middle,
                               draw.CONT, draw.CONT_SPACE)
    if cuts < 1:
        raise DeviceError(f"gate bar from {left:.3f} to {right:.3f} um holds no contact")
    metal = box(left, low, right, high)
    painter.rect("Metal1.drawing", metal)
    return metal


def single(layout, device="nmos", width=1.0, length=0.13, name=None):
    """One device with its gate brought up to a contacted bar. Returns (cell, ports) with port boxes in um."""
    row = row_cell(layout, device, width, length, 1)
    cell = layout.create_cell(name or f"{device}_single")
    cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))
    gates, strips, diffusion = row_shapes(layout, row)
    painter = Painter(layout, cell)
    gate = gate_bar(painter, gates, gates[0].top, upward=True)
    if len(strips) < 2:
        raise DeviceError("the kit's row has fewer than two contacted strips")
    return cell, {"G": gate, "S": strips[0], "D": strips[-1]}
