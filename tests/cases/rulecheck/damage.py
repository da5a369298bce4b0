"""Shared steps of the planted rulecheck cases: read a clean GDS flat, cut shapes, write the damaged copy."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cupel import kit  # noqa: E402


class Flat:
    """The top cell of a GDS, flattened, with kit layers read and written as regions."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.top.flatten(-1, True)

    def index(self, name):
        number, datatype = kit.layer_table()[name]
        return self.layout.layer(number, datatype)

    def region(self, name):
        return db.Region(self.top.shapes(self.index(name))).merged()

    def cut(self, name, region):
        shapes = self.top.shapes(self.index(name))
        kept = db.Region(shapes) - region
        shapes.clear()
        shapes.insert(kept)

    def box(self, x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))

    def microns(self, item):
        return item.to_dtype(self.layout.dbu)

    def ring(self):
        """The tap ring: the Activ polygon with a hole, and its outer and inner boxes in um."""
        loops = [polygon for polygon in self.region("Activ.drawing").each() if polygon.holes()]
        if len(loops) != 1:
            raise SystemExit(f"expected one Activ ring, found {len(loops)}")
        loop = loops[0]
        hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
        return db.Region(loop), self.microns(loop.bbox()), self.microns(hole)

    def remove(self, region, layers):
        for name in layers:
            self.cut(name, region)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


RING_LAYERS = ("Activ.drawing", "Metal1.drawing", "Cont.drawing", "pSD.drawing")


def remove_ring(flat):
    band, _, _ = flat.ring()
    flat.remove(band.sized(int(0.05 / flat.layout.dbu)), RING_LAYERS)


def cut_ring(flat, length=1.0):
    """A cut through the right side of the ring, halfway up."""
    _, outer, hole = flat.ring()
    middle = (outer.bottom + outer.top) / 2
    flat.remove(flat.box(hole.right, middle - length / 2, outer.right + 0.1, middle + length / 2), RING_LAYERS)


def bare_ring_side(flat):
    """Every contact of the ring's right side removed, Activ and Metal1 left whole."""
    _, outer, hole = flat.ring()
    flat.cut("Cont.drawing", flat.box(hole.right, hole.bottom, outer.right, hole.top))


def ring_to_nwell(flat):
    """The substrate ring turned into an n-well ring: its pSD cut away and an NWell band drawn 0.3 um around it."""
    band, _, _ = flat.ring()
    flat.cut("pSD.drawing", band.sized(int(0.1 / flat.layout.dbu)))
    flat.top.shapes(flat.index("NWell.drawing")).insert(band.sized(int(0.3 / flat.layout.dbu)))


def ring_to_substrate(flat):
    """The n-well ring turned into a substrate ring: the NWell cut away 0.3 um around it and pSD drawn over it."""
    band, _, _ = flat.ring()
    flat.cut("NWell.drawing", band.sized(int(0.3 / flat.layout.dbu)))
    flat.top.shapes(flat.index("pSD.drawing")).insert(band.sized(int(0.03 / flat.layout.dbu)))


def gate_rows(flat):
    """Every diffusion row with gates, the top one first, as (row box, gate boxes from left to right) in GDS units."""
    gates = flat.region("GatPoly.drawing") & flat.region("Activ.drawing")
    rows = []
    for island in flat.region("Activ.drawing").each():
        inside = sorted((gate.bbox() for gate in gates.each() if not (db.Region(gate) & db.Region(island)).is_empty()),
                        key=lambda box: box.left)
        if inside:
            rows.append((island.bbox(), inside))
    return sorted(rows, key=lambda row: -row[0].top)


def _gate_cut(flat, gate, row):
    """The gate's GatPoly over the row and 0.1 um beyond it, which cuts the gate from the diffusion."""
    return db.Region(db.Box(gate.left, row.bottom - 100, gate.right, row.top + 100))


def remove_gates(flat, count, end, rows=None):
    """The count outermost gates at one end (0 left, 1 right) of the chosen rows (all by default, 0 the top one)."""
    for index, (row, inside) in enumerate(gate_rows(flat)):
        if rows is not None and index not in rows:
            continue
        chosen = inside[:count] if end == 0 else inside[-count:]
        for gate in chosen:
            flat.cut("GatPoly.drawing", _gate_cut(flat, gate, row))


def _nth_gate(flat, position, end, row):
    row, inside = gate_rows(flat)[row]
    return row, inside[position] if end == 0 else inside[-1 - position]


def remove_gate(flat, position, end, row=0):
    """One gate of a row, counted from one end (0 left, 1 right), 0 the outermost."""
    row, gate = _nth_gate(flat, position, end, row)
    flat.cut("GatPoly.drawing", _gate_cut(flat, gate, row))


def redraw_gate(flat, position, end, length, row=0):
    """One gate of a row redrawn at another length about its own centre, joined to its poly beyond the row."""
    row, gate = _nth_gate(flat, position, end, row)
    cut = _gate_cut(flat, gate, row)
    flat.cut("GatPoly.drawing", cut)
    half = int(round(length / 2 / flat.layout.dbu))
    middle = (gate.left + gate.right) // 2
    box = cut.bbox()
    flat.top.shapes(flat.index("GatPoly.drawing")).insert(db.Box(middle - half, box.bottom, middle + half, box.top))


def remove_strips(flat, count, end):
    """The count outermost rppd bodies at one end (0 left, 1 right) with their heads, contacts and Metal1."""
    bodies = sorted((polygon.bbox() for polygon in flat.region("PolyRes.drawing").each()), key=lambda box: box.left)
    chosen = bodies[:count] if end == 0 else bodies[-count:]
    for body in chosen:
        area = db.Region(body.enlarged(0, int(0.6 / flat.layout.dbu)))
        flat.remove(area, ("PolyRes.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"))


def remove_unit(flat, row, column):
    """The MIM unit at a row and column of the unit grid, counted from the bottom left (negative from the top right)."""
    plates = [polygon.bbox() for polygon in flat.region("MIM.drawing").each()]
    bottoms = sorted({box.bottom for box in plates})
    lefts = sorted({box.left for box in plates})
    chosen = [box for box in plates if box.bottom == bottoms[row] and box.left == lefts[column]]
    if len(chosen) != 1:
        raise SystemExit(f"no single MIM unit in row {row}, column {column}")
    flat.remove(db.Region(chosen[0]), ("MIM.drawing", "Vmim.drawing"))


def main(change):
    if len(sys.argv) != 3:
        raise SystemExit(f"usage: {Path(sys.argv[0]).name} CLEAN.gds DAMAGED.gds")
    flat = Flat(sys.argv[1])
    change(flat)
    flat.write(sys.argv[2])
