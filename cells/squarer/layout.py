"""The squarer, assembled from the primitive generators with every size taken from sizes.toml."""

from itertools import combinations

import klayout.db as db

from cupel import capacitors, draw, groups, resistors, testcell
from cupel.draw import Painter, box, snap
from cupel.sizing import read_sizes

QUAD_NETS = {"M1": ("GP", "OUTN"), "M2": ("GN", "OUTN"), "M3": ("GR", "OUTP"), "M4": ("GR", "OUTP")}
WIRE = 0.3
BLOCK_GAP = 2.0
ROUTE_GAP = 1.5
RAIL_STRAP = 1.0
PIN = 1.0
GATE_WIRE = 1.5
TRUNK_TAP = 3.0
EXIT_HALF = 0.145
EXIT_LEAST = 0.6
EXIT_CLEAR = 0.45
M2_SPACE = draw.M2_SPACE


class LayoutError(RuntimeError):
    pass


def quad_pattern(units, rows):
    """Rows of the quad, top first: blocks of ABCD and DCBA in turn, each lower row the reverse of the one above.

    Every device then has as many units in each row, and the columns of its units in a row
    and in the reversed row add up to the row length, so all four centroids fall on the centre.
    """
    if units % rows:
        raise LayoutError(f"{units} units per device do not split evenly into {rows} rows")
    blocks = units // rows
    top = "".join("ABCD" if block % 2 == 0 else "DCBA" for block in range(blocks))
    return [top if row % 2 == 0 else top[::-1] for row in range(rows)]


def load_pattern(units):
    """A row of two resistors A and B with one centroid, in which A's columns are B's mirrored.

    A takes one column of each mirror pair, the first column among them, so the row read backwards
    with the letters swapped is the row itself, and the picks must add up to the row's mean for
    the centroids to meet.
    """
    columns = 2 * units
    for high in (set(chosen) for count in range(units) for chosen in combinations(range(1, units), count)):
        picks = [columns - 1 - pair if pair in high else pair for pair in range(units)]
        if 2 * sum(picks) == units * (columns - 1):
            return "".join("A" if column in picks else "B" for column in range(columns))
    raise LayoutError(f"no mirrored common-centroid row of two resistors with {units} units each")


def centroids(pattern):
    sums = {}
    for row, text in enumerate(pattern):
        for column, letter in enumerate(text):
            x, y, count = sums.get(letter, (0, 0, 0))
            sums[letter] = (x + column, y + row, count + 1)
    return {letter: (x / count, y / count) for letter, (x, y, count) in sums.items()}


class Floor:
    """The top cell with its painter, and placed blocks with their ports in top-cell coordinates."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.painter = Painter(layout, self.cell)

    def place(self, block, ports, trans):
        self.cell.insert(db.DCellInstArray(block.cell_index(), trans))
        return trans * block.dbbox(), {name: trans * shape for name, shape in ports.items()}

    def strap(self, a, b, vertical):
        """Metal1 strap between two ring bands, across the gap between their boxes."""
        if vertical:
            x = snap((max(a.left, b.left) + min(a.right, b.right)) / 2)
            low, high = sorted([a, b], key=lambda item: item.bottom)
            self.painter.rect("Metal1.drawing", box(x - RAIL_STRAP / 2, low.top - 0.3, x + RAIL_STRAP / 2, high.bottom + 0.3))
        else:
            y = snap((max(a.bottom, b.bottom) + min(a.top, b.top)) / 2)
            left, right = sorted([a, b], key=lambda item: item.left)
            self.painter.rect("Metal1.drawing", box(left.right - 0.3, y - RAIL_STRAP / 2, right.left + 0.3, y + RAIL_STRAP / 2))


def _free_span(cell, metal2, strap, y):
    """The stretch of a strap around y where a column of vias keeps its Metal2 a space from the quad's."""
    x = strap.center().x
    near = box(x - EXIT_HALF - M2_SPACE, strap.bottom, x + EXIT_HALF + M2_SPACE, strap.top)
    taken = db.Region(cell.begin_shapes_rec_touching(metal2, near.to_itype(cell.layout().dbu)))
    taken &= db.Region(near.to_itype(cell.layout().dbu))
    low, high = strap.bottom, strap.top
    for piece in taken.merged().each():
        extent = piece.bbox().to_dtype(cell.layout().dbu)
        if extent.top <= y:
            low = max(low, extent.top + M2_SPACE)
        elif extent.bottom >= y:
            high = min(high, extent.bottom - M2_SPACE)
        else:
            raise LayoutError(f"the exit at y = {y} lands on Metal2 of the quad at {extent}")
    low, high = snap(low + 0.005), snap(high - 0.005)
    if high - low < EXIT_LEAST:
        raise LayoutError(f"the strap at x = {x:.3f} has only {high - low:.2f} um free around y = {y}")
    return low, high


def _exit_column(paint, x, span, metal):
    """Via1 cuts down the strap and a via array up to the exit metal, over the free span."""
    low, high = span
    area = box(snap(x - EXIT_HALF), low, snap(x + EXIT_HALF), high)
    paint.via_array(area, "Metal2", metal, margin=draw.VIA1_END)
    for bottom in draw.pitched(low + draw.VIA1_END, high - draw.VIA1_END, draw.VIA, draw.VIA_SPACE):
        paint.rect("Via1.drawing", box(snap(x - draw.VIA / 2), bottom, snap(x - draw.VIA / 2) + draw.VIA,
                                       bottom + draw.VIA))


def build(layout, sizes=None, plan=None):
    """The top cell. A dict given as plan receives the box of every block and the exits from the quad."""
    sizes = sizes or read_sizes()
    quad, tail, load = sizes["quad"], sizes["tail"], sizes["load"]
    coupling, replica, gate, bias = sizes["coupling"], sizes["replica"], sizes["gate"], sizes["bias"]
    floor = Floor(layout, "squarer")
    paint = floor.painter

    # quad in its rfnmos ring
    rows = quad["rows"]
    pattern = quad_pattern(quad["ng"] // 2, rows)
    points = centroids(pattern)
    if len({points[letter] for letter in "ABCD"}) != 1:
        raise LayoutError(f"quad pattern {pattern} does not share one centroid")
    letters = dict(zip("ABCD", QUAD_NETS))
    cell, ports, _, straps = groups.build(
        layout, "nmos", finger_width=quad["finger_um"], length=quad["l_um"],
        devices={letter: QUAD_NETS[name] for letter, name in letters.items()}, pattern=pattern, source="TAIL",
        dummies=quad["dummy_ng"], ring=True, name="squarer_quad",
        gate_order=[["GP", "GR", "GN"] if row % 2 == 0 else ["GN", "GR", "GP"] for row in range(rows)],
        straps={"left": ["GP", "TAIL", "GR", "OUTP"], "right": ["GN", "TAIL", "GR", "OUTN"]}, marker="rfnmos",
        doubled=["GP", "GN"])
    quad_box, quad_ports = floor.place(cell, ports, db.DTrans())

    # Exits from the straps. The buses of the top row are TAIL in the middle with OUTN above
    # and OUTP below, and the bottom row is the top row turned about the centre. The outputs
    # leave at the level of the top row's OUTP bus, which ends at the OUTP strap, so OUTP
    # lands on its own via there and OUTN on bare strap. GP and GN leave from their Metal3.
    outn, tail_bus, outp = (snap(ports[net].center().y) for net in ("OUTN", "TAIL", "OUTP"))
    low = snap(-(tail_bus + outp) / 2)
    exits = {"GP": (low, "left"), "GN": (low, "right"), "OUTP": (outp, "left"), "OUTN": (outp, "right"),
             "GR": (snap((tail_bus + outn) / 2), "left"), "TAIL": (snap((tail_bus - outp) / 2), "right")}
    exit_points = {}
    for net, (y, side) in exits.items():
        strap = straps[(net, side)]
        if not strap.bottom < y < strap.top:
            raise LayoutError(f"exit of {net} at y = {y} is off its strap")
        exit_points[net] = (snap(strap.center().x), y)
    for net in ("OUTP", "OUTN"):
        paint.via_stack(*exit_points[net], "Metal1", "Metal3")

    # GR and TAIL go up to Metal4 through a column of vias on each strap. Both sides get the
    # same columns up to Metal3, so GP and GN see the same neighbours, and the routed side goes
    # on to Metal4, which the other net's exit crosses.
    metal2 = paint.layer("Metal2.drawing")
    for net in ("GR", "TAIL"):
        y = exits[net][0]
        spans = [_free_span(cell, metal2, straps[(net, side)], y) for side in ("left", "right")]
        bottom, top = max(span[0] for span in spans), min(span[1] for span in spans)
        for other in ("OUTP", "OUTN"):
            if abs(exits[other][0] - y) < 4 * EXIT_CLEAR:
                if exits[other][0] > y:
                    top = min(top, snap(exits[other][0] - EXIT_CLEAR))
                else:
                    bottom = max(bottom, snap(exits[other][0] + EXIT_CLEAR))
        if top - bottom < EXIT_LEAST:
            raise LayoutError(f"no room for the exit column of {net} around y = {y}")
        for side in ("left", "right"):
            routed = side == exits[net][1]
            _exit_column(paint, snap(straps[(net, side)].center().x), (bottom, top), "Metal4" if routed else "Metal3")

    # load array above the quad, RLP and RLN mirrored so that both start at the top
    cell, ports = resistors.resistor_array(layout, load["w_um"], load["l_um"], load["units"],
                                           pattern=load_pattern(load["units"]),
                                           dummies=load["dummies"], ring=True, name="squarer_loads", start="top")
    local = cell.dbbox()
    trans = db.DTrans(db.DVector(snap(-local.center().x), snap(quad_box.top + BLOCK_GAP - local.bottom)))
    load_box, load_ports = floor.place(cell, ports, trans)

    # gate resistors below the quad: RBP, RBR1, RBR2, RBN, bias ends at the top
    cell, ports = resistors.resistor_array(layout, gate["w_um"], gate["l_um"], 1, pattern="ABCD",
                                           dummies=gate["dummies"], ring=True, name="squarer_gate", start="top")
    local = cell.dbbox()
    trans = db.DTrans(db.DVector(snap(-local.center().x), snap(quad_box.bottom - BLOCK_GAP - local.top)))
    gate_box, gate_ports = floor.place(cell, ports, trans)

    # coupling array below, turned so that the top-plate trunks face the quad
    cell, ports = capacitors.cmim_array(layout, coupling["unit_um"], coupling["units"], 2, coupling["rows"],
                                        frame=coupling["frame"], ring=True, name="squarer_coupling")
    turned = db.DTrans(3, False, 0, 0) * cell.dbbox()
    trans = db.DTrans(3, False, snap(-turned.center().x), snap(gate_box.bottom - BLOCK_GAP - turned.top))
    coupling_box, coupling_ports = floor.place(cell, ports, trans)

    # replica capacitor left of the coupling array, its trunk on top
    if replica["units"] % 2:
        raise LayoutError(f"{replica['units']} replica units do not fill two rows")
    cell, ports = capacitors.cmim_array(layout, replica["unit_um"], replica["units"], 1, 2, frame=0, ring=True,
                                        name="squarer_replica")
    turned = db.DTrans(3, False, 0, 0) * cell.dbbox()
    trans = db.DTrans(3, False, snap(coupling_box.left - BLOCK_GAP - turned.right), snap(coupling_box.top - turned.top))
    replica_box, replica_ports = floor.place(cell, ports, trans)

    # tail mirror right of the quad, turned upright
    cell, ports = groups.mirror(layout, "nmos", tail["unit_w_um"] / tail["unit_ng"], tail["unit_l_um"], tail["ratio"],
                                dummies=tail["dummy_ng"], ring=True, diode=True, name="squarer_tail")
    turned = db.DTrans(1, False, 0, 0) * cell.dbbox()
    trans = db.DTrans(1, False, snap(quad_box.right + 3 * ROUTE_GAP + 2 - turned.left), snap(-turned.center().y))
    tail_box, tail_ports = floor.place(cell, ports, trans)

    # bias resistor above the mirror, its REF end over the mirror's IN bus
    cell, ports = resistors.resistor_array(layout, bias["w_um"], bias["l_um"], bias["units"], pattern="A" * bias["units"],
                                           dummies=bias["dummies"], ring=True, name="squarer_bias", start="bottom")
    local = cell.dbbox()
    reference = tail_ports["IN"]
    dx = snap(reference.center().x - ports["A2"].center().x)
    trans = db.DTrans(db.DVector(dx, snap(tail_box.top + BLOCK_GAP - local.bottom)))
    bias_box, bias_ports = floor.place(cell, ports, trans)

    # gate nets: GP and GN leave their straps outward, run down beside the quad to the
    # coupling trunks and on to the gate resistors, as mirror images
    width = WIRE
    west = snap(quad_box.left - ROUTE_GAP - GATE_WIRE / 2)
    east = snap(quad_box.right + ROUTE_GAP + GATE_WIRE / 2)
    trunk_a, trunk_b = coupling_ports["TA"], coupling_ports["TB"]
    gate_p, gate_n = gate_ports["A2"].center(), gate_ports["D2"].center()
    y_a, y_b = snap(trunk_a.center().y), snap(trunk_b.center().y)
    x, y = exit_points["GP"]
    paint.wire("Metal3", [(x, y), (west, y), (west, y_a), (gate_p.x, y_a)], GATE_WIRE)
    paint.via_array(box(trunk_a.left, trunk_a.bottom, trunk_a.left + TRUNK_TAP, trunk_a.top), "Metal3", "TopMetal1")
    paint.via_stack(gate_p.x, gate_p.y, "Metal1", "Metal3")
    paint.wire("Metal3", [(gate_p.x, gate_p.y), (gate_p.x, y_a)], width)
    x, y = exit_points["GN"]
    paint.wire("Metal3", [(x, y), (east, y), (east, y_b), (gate_n.x, y_b)], GATE_WIRE)
    paint.via_array(box(trunk_b.right - TRUNK_TAP, trunk_b.bottom, trunk_b.right, trunk_b.top), "Metal3", "TopMetal1")
    paint.via_stack(gate_n.x, gate_n.y, "Metal1", "Metal3")
    paint.wire("Metal3", [(gate_n.x, gate_n.y), (gate_n.x, y_b)], width)
    paint.label("Metal3", "GP", box(west - width / 2, low - 2, west + width / 2, low - 1))
    paint.label("Metal3", "GN", box(east - width / 2, low - 2, east + width / 2, low - 1))

    # GR on Metal4 to RBR1 and RBR2 and to the replica's trunk
    far_west = snap(quad_box.left - 4 * ROUTE_GAP)
    x, y = exit_points["GR"]
    replica_bus = snap((gate_box.bottom + coupling_box.top) / 2)
    resistor_r1, resistor_r2 = gate_ports["B2"].center(), gate_ports["C2"].center()
    trunk_r = replica_ports["TA"]
    x_r = snap(trunk_r.right - TRUNK_TAP / 2)
    paint.wire("Metal4", [(x, y), (far_west, y), (far_west, replica_bus), (x_r, replica_bus),
                          (x_r, snap(trunk_r.center().y))], width)
    paint.wire("Metal4", [(far_west, resistor_r1.y), (resistor_r2.x, resistor_r2.y)], width)
    paint.via_array(box(trunk_r.right - TRUNK_TAP, trunk_r.bottom, trunk_r.right, trunk_r.top), "Metal4", "TopMetal1")
    for point in (resistor_r1, resistor_r2):
        paint.via_stack(point.x, point.y, "Metal1", "Metal4")
    paint.label("Metal4", "GR", box(far_west - width / 2, y - 2, far_west + width / 2, y - 1))

    # replica's bottom plates down to its ring
    trunk_r = replica_ports["BA"]
    band = replica_box.bottom + 0.03 + capacitors.RING_WIDTH / 2
    for index in range(4):
        x = snap(trunk_r.left + (index + 0.5) * trunk_r.width() / 4)
        paint.wire("Metal5", [(x, snap(trunk_r.center().y)), (x, snap(band))], 1.0)
        paint.via_stack(x, snap(band), "Metal1", "Metal5")

    # TAIL on Metal4 to the mirror's output bus
    x, y = exit_points["TAIL"]
    out = tail_ports["OUT"]
    x_out = snap(out.center().x)
    paint.wire("Metal4", [(x, y), (x_out, y)], width)
    paint.via_stack(x_out, y, "Metal2", "Metal4")
    paint.label("Metal4", "TAIL", box(x + 1, y - width / 2, x + 2, y + width / 2))

    # outputs up to the loads and on to the top edge
    top = snap(max(load_box.top, bias_box.top, quad_box.top))
    pins = {}
    for net, terminal, side in (("OUTP", "A1", west), ("OUTN", "B2", east)):
        x, y = exit_points[net]
        pad = load_ports[terminal].center()
        paint.wire("Metal3", [(x, y), (side, y), (side, pad.y), (pad.x, pad.y), (pad.x, top - width / 2)], width)
        paint.via_stack(pad.x, pad.y, "Metal1", "Metal3")
        pins[net] = ("Metal3", box(pad.x - width / 2, top - PIN, pad.x + width / 2, top))

    # VDD between the loads' inner ends and up to the top edge
    vdd_p, vdd_n = load_ports["A2"].center(), load_ports["B1"].center()
    for point in (vdd_p, vdd_n):
        paint.via1(point.x, point.y)
    paint.wire("Metal2", [(vdd_n.x, vdd_n.y), (vdd_p.x, vdd_p.y)], 0.29)
    middle = snap((vdd_n.x + vdd_p.x) / 2)
    paint.rect("Metal2.drawing", box(middle - width / 2, vdd_n.y, middle + width / 2, top))
    pins["VDD"] = ("Metal2", box(middle - width / 2, top - PIN, middle + width / 2, top))

    # IBIAS from the gate resistors' top ends round the mirror to RV and the right edge
    bias_x = snap(tail_box.right + ROUTE_GAP)
    right = snap(coupling_box.right)
    ends = [gate_ports[name].center() for name in ("A1", "B1", "C1", "D1")]
    for point in ends:
        paint.via_stack(point.x, point.y, "Metal1", "Metal4")
    start = bias_ports["A1"].center()
    paint.wire("Metal4", [(ends[0].x, ends[0].y), (bias_x, ends[0].y), (bias_x, start.y), (start.x, start.y)], width)
    paint.via_stack(start.x, start.y, "Metal1", "Metal4")
    paint.wire("Metal4", [(bias_x, start.y), (right - width / 2, start.y)], width)
    pins["IBIAS"] = ("Metal4", box(right - PIN, start.y - width / 2, right, start.y + width / 2))

    # REF from the mirror's input bus up to the far end of RV
    reference_end = bias_ports["A2"].center()
    paint.via1(reference_end.x, reference_end.y)
    paint.wire("Metal2", [(snap(reference.center().x), reference.top - width / 2), (reference_end.x, reference_end.y)],
               width)
    paint.label("Metal2", "REF", box(reference_end.x - width / 2, reference.top + 0.5, reference_end.x + width / 2,
                                     reference.top + 1.5))

    # inputs from the ends of the bottom-plate trunks down to the bottom edge
    bottom = snap(coupling_box.bottom)
    for net, trunk, sign in (("INP", coupling_ports["BA"], -1), ("INN", coupling_ports["BB"], 1)):
        end = trunk.left if sign < 0 else trunk.right
        x = snap(end + sign * 2.7)
        y = snap(trunk.center().y)
        paint.wire("Metal5", [(snap(end - sign * 0.5), y), (x, y), (x, bottom + 0.5)], 1.0)
        pins[net] = ("Metal5", box(x - 0.5, bottom, x + 0.5, bottom + PIN))

    # substrate rings joined on Metal1, VSS at the bottom edge
    floor.strap(quad_box, load_box, True)
    floor.strap(quad_box, gate_box, True)
    floor.strap(gate_box, coupling_box, True)
    floor.strap(quad_box, tail_box, False)
    floor.strap(tail_box, bias_box, True)
    floor.strap(coupling_box, replica_box, False)
    band = coupling_ports["RAIL"]
    pins["VSS"] = ("Metal1", box(-PIN / 2, band.bottom, PIN / 2, band.bottom + band.width()))

    for net, (metal, shape) in pins.items():
        paint.label(metal, net, shape)
    if plan is not None:
        plan.update({"quad": quad_box, "loads": load_box, "gate": gate_box, "coupling": coupling_box,
                     "replica": replica_box, "tail": tail_box, "bias": bias_box, "exits": exit_points,
                     "pins": pins, "cell": floor.cell.dbbox()})
    return floor.cell


if __name__ == "__main__":
    testcell.main(build)
