import klayout.db as db
import pytest

from cupel import devices, groups, kit, testcell

PAIR = {"A": ("G1", "D1"), "B": ("G2", "D2")}
QUAD = {"A": ("GP", "OUTN"), "B": ("GN", "OUTN"), "C": ("GR", "OUTP"), "D": ("GR", "OUTP")}
TRIO = {"A": ("GA", "DA"), "B": ("GB", "DB"), "C": ("GC", "DC")}
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")


# connectivity

class Nets:
    """Flat nets of poly, contacts, Metal1, Via1 and Metal2; diffusion is left out so S and D stay apart."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_layer(kit.layer(layout, f"{name}.drawing"), name) for name in CONDUCTORS}
        for layer in self.layers.values():
            self.l2n.connect(layer)
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def at(self, conductor, point):
        net = self.l2n.probe_net(self.layers[conductor], point)
        return None if net is None else net.cluster_id


def port_nets(nets, ports, metal1=("RAIL",)):
    found = {}
    for name, shape in ports.items():
        found[name] = nets.at("Metal1" if name in metal1 else "Metal2", shape.center())
        assert found[name] is not None, name
    return found


def rows_of(flat, cell):
    """Diffusion rows of a group, top first, without the ring."""
    activ = flat(cell, "Activ.drawing")
    rows = [polygon for polygon in activ.each() if not polygon.holes()]
    return sorted(rows, key=lambda polygon: -polygon.bbox().center().y)


def row_nets(layout, flat, cell, nets, row, names):
    """Names of the nets on each gate and each source/drain strip of one row, left to right."""
    region = db.Region(row)
    gates = sorted((flat(cell, "GatPoly.drawing") & region).each(), key=lambda polygon: polygon.bbox().left)
    gate_names = [names.get(nets.at("GatPoly", polygon.bbox().center().to_dtype(layout.dbu)), "?") for polygon in gates]

    columns = {}
    for contact in (flat(cell, "Cont.drawing") & region).each():
        columns.setdefault(contact.bbox().center().x, contact.bbox().center())
    strip_names = [names.get(nets.at("Metal1", columns[x].to_dtype(layout.dbu)), "?") for x in sorted(columns)]
    return gate_names, strip_names


def expected(row, devices, source, dummies, rail="RAIL"):
    gate_names = [rail] * dummies
    strip_names = [source] * (dummies + 1)
    for name in row:
        gate, drain = devices[name]
        gate_names += [gate, gate]
        strip_names += [drain, source]
    gate_names += [rail] * dummies
    strip_names += [source] * dummies
    return gate_names, [rail if net == "RAIL" else net for net in strip_names]


def check_pattern(layout, flat, cell, ports, devices, pattern, source="S", dummies=2, metal1=("RAIL",)):
    nets = Nets(layout, cell)
    found = port_nets(nets, ports, metal1)
    assert len(set(found.values())) == len(found), found
    names = {net: name for name, net in found.items()}
    pattern = [pattern] if isinstance(pattern, str) else pattern
    rows = rows_of(flat, cell)
    assert len(rows) == len(pattern)
    for row, letters in zip(rows, pattern):
        assert row_nets(layout, flat, cell, nets, row, names) == expected(letters, devices, source, dummies)


# rows and pattern

@pytest.mark.parametrize("pattern, dummies", [
    (["ABBA", "BAAB"], 2), (["ABCD", "DCBA"], 2), ("AB", 1), (["AB", "BA"], 0), (["ABBA", "BA"], 3)])
def test_gates_per_row(layout, flat, pattern, dummies):
    devices_used = QUAD if "C" in "".join(pattern) else PAIR
    cell, _ = groups.matched_group(layout, devices=devices_used, pattern=pattern, dummies=dummies, ring=False)
    pattern = [pattern] if isinstance(pattern, str) else pattern
    rows = rows_of(flat, cell)
    assert len(rows) == len(pattern)
    gates = flat(cell, "GatPoly.drawing")
    for row, letters in zip(rows, pattern):
        assert (gates & db.Region(row)).count() == 2 * len(letters) + 2 * dummies


@pytest.mark.parametrize("devices_used, pattern, source, dummies, ring, length", [
    (PAIR, ["ABBA", "BAAB"], "S", 2, True, 0.5),
    (QUAD, ["ABCD", "DCBA"], "TAIL", 2, True, 0.5),
    (PAIR, ["ABBA", "BA"], "S", 1, False, 0.5),
    (TRIO, "ABCCBA", "S", 1, True, 0.5),
    (TRIO, ["ABC", "CBA"], "X", 0, False, 0.5),
    (PAIR, "AABB", "RAIL", 2, True, 0.5),
    (PAIR, ["AB", "BA"], "RAIL", 1, False, 0.5),
    (PAIR, ["AB", "BA"], "S", 1, True, 0.13),
    (PAIR, "ABBA", "S", 1, False, 0.13),
    ({"A": ("G1", "D1"), "B": ("RAIL", "D2")}, ["AB", "BA"], "S", 1, True, 0.13),
    ({"A": ("G1", "D1"), "B": ("RAIL", "D2")}, "AB", "S", 1, False, 0.13),
])
def test_pattern_from_geometry(layout, flat, devices_used, pattern, source, dummies, ring, length):
    cell, ports = groups.matched_group(layout, finger_width=2.0, length=length, devices=devices_used,
                                       pattern=pattern, source=source, dummies=dummies, ring=ring)
    check_pattern(layout, flat, cell, ports, devices_used, pattern, source, dummies)


def test_rows_are_one_diffusion_each(layout, flat):
    cell, _ = groups.matched_group(layout, devices=PAIR, pattern=["ABBA", "BAAB"], dummies=2, ring=False)
    rows = rows_of(flat, cell)
    assert len(rows) == 2
    gates = flat(cell, "GatPoly.drawing") & flat(cell, "Activ.drawing")
    for row in rows:
        inside = sorted(polygon.bbox().left for polygon in (gates & db.Region(row)).each())
        assert row.bbox().left < inside[0] and inside[-1] < row.bbox().right


@pytest.mark.parametrize("pattern", ["AB", ["ABBA", "BAAB"]])
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_dummies_on_one_rail_without_ring(layout, flat, device, pattern):
    cell, ports = groups.matched_group(layout, device, devices=PAIR, pattern=pattern, dummies=2, ring=False)
    nets = Nets(layout, cell)
    rail = nets.at("Metal1", ports["RAIL"].center())
    gates = flat(cell, "GatPoly.drawing")
    for row in rows_of(flat, cell):
        inside = sorted((gates & db.Region(row)).each(), key=lambda polygon: polygon.bbox().left)
        for polygon in inside[:2] + inside[-2:]:
            assert nets.at("GatPoly", polygon.bbox().center().to_dtype(layout.dbu)) == rail


def test_two_pmos_rows_share_one_well(layout, flat):
    cell, _ = groups.matched_group(layout, "pmos", devices=PAIR, pattern=["ABBA", "BAAB"], ring=False)
    assert flat(cell, "NWell.drawing").count() == 1
    assert (flat(cell, "Activ.drawing") - flat(cell, "NWell.drawing")).is_empty()


# ring and ports

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_ring_closed_around_rows(layout, flat, device):
    cell, ports = groups.matched_group(layout, device, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL")
    rows = db.Region(rows_of(flat, cell))
    for name in ("Activ.drawing", "Metal1.drawing"):
        closed = [polygon for polygon in flat(cell, name).each() if polygon.holes()]
        assert len(closed) == 1 and closed[0].holes() == 1
        hole = db.Region(db.Polygon(list(closed[0].each_point_hole(0))))
        assert (rows - hole).is_empty()
        for metal in ("Metal2.drawing", "GatPoly.drawing"):
            assert (flat(cell, metal) - hole - db.Region(closed[0])).is_empty()
    assert "RAIL" in ports


def test_ports_one_per_net_on_metal(layout, flat):
    cell, ports = groups.matched_group(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL")
    assert set(ports) == {"GP", "GN", "GR", "OUTN", "OUTP", "TAIL", "RAIL"}
    metal2 = flat(cell, "Metal2.drawing")
    metal1 = flat(cell, "Metal1.drawing")
    for name, shape in ports.items():
        drawn = metal1 if name == "RAIL" else metal2
        assert (db.Region(shape.to_itype(layout.dbu)) - drawn).is_empty(), name


def test_source_on_rail_has_no_port_of_its_own(layout):
    _, ports = groups.matched_group(layout, devices=PAIR, pattern="ABBA", source="RAIL")
    assert set(ports) == {"G1", "G2", "D1", "D2", "RAIL"}


def test_no_rail_without_ring_or_dummies(layout):
    _, ports = groups.matched_group(layout, devices=PAIR, pattern="AB", dummies=0, ring=False)
    assert set(ports) == {"G1", "G2", "D1", "D2", "S"}


def test_unequal_unit_counts_are_allowed(layout, flat):
    cell, ports = groups.matched_group(layout, devices=PAIR, pattern="AAB", dummies=1)
    check_pattern(layout, flat, cell, ports, PAIR, "AAB", dummies=1)


def test_names_longer_than_a_letter(layout, flat):
    named = {"M1": ("G1", "D1"), "M2": ("G2", "D2")}
    cell, ports = groups.matched_group(layout, devices=named, pattern=[["M1", "M2", "M2", "M1"]], dummies=1)
    check_pattern(layout, flat, cell, ports, named, [["M1", "M2", "M2", "M1"]], dummies=1)


# bad parameters

@pytest.mark.parametrize("params, message", [
    ({"device": "nfet"}, "device must be one of nmos, pmos"),
    ({"finger_width": 0.0}, "must be positive"),
    ({"length": -1.0}, "must be positive"),
    ({"length": 0.10}, "Lmin"),
    ({"dummies": -1}, "cannot be negative"),
    ({"dummies": 1.5}, "cannot be negative or fractional"),
    ({"devices": {}}, "non-empty dict"),
    ({"devices": {"A": ("G1",)}}, r"needs \(gate_net, drain_net\)"),
    ({"devices": {"A": ("G1", "S"), "B": ("G2", "D2")}}, "drain on the source net S"),
    ({"devices": {"A": ("G 1", "D1"), "B": ("G2", "D2")}}, "net name without spaces"),
    ({"pattern": "ABX"}, "unknown devices X"),
    ({"pattern": ["AB", "BA", "AB"]}, "3 rows; a group takes one or two"),
    ({"pattern": []}, "one row or a list"),
    ({"pattern": ["AB", ""]}, "row 2 of the pattern is empty"),
    ({"pattern": "AAAA"}, "device B has no unit"),
    ({"finger_width": 1.0}, "no room for three Metal2 buses; use 1.29 um"),
    ({"devices": TRIO, "pattern": "ABC", "finger_width": 1.5}, "no room for four Metal2 buses; use 1.79 um"),
    ({"ring_space": 0.1}, "ring space"),
])
def test_bad_parameters(layout, params, message):
    arguments = {"devices": PAIR, "pattern": ["ABBA", "BAAB"]}
    arguments.update(params)
    with pytest.raises(devices.DeviceError, match=message):
        groups.matched_group(layout, **arguments)


def test_rejected_group_leaves_layout_alone(layout):
    before = layout.cells()
    with pytest.raises(devices.DeviceError):
        groups.matched_group(layout, devices=PAIR, pattern="ABX")
    with pytest.raises(devices.DeviceError):
        groups.matched_group(layout, devices=PAIR, pattern="AB", finger_width=1.0)
    assert layout.cells() == before


# test cells

CELLS = {
    "pair_cc_test": (PAIR, ["ABBA", "BAAB"], "S", {"D1", "D2", "G1", "G2", "S", "VSS"}),
    "quad_test": (QUAD, ["ABCD", "DCBA"], "TAIL", {"OUTN", "OUTP", "GP", "GN", "GR", "TAIL", "VSS"}),
}


def labels(layout, cell):
    """(text, metal, point) of every pin label in the cell, in um."""
    table = {number: name for name, number in kit.layer_table().items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal, _, purpose = table.get((info.layer, info.datatype), "").partition(".")
        if purpose != "pin":
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
                found.append((shape.text_string, metal, point.to_dtype(layout.dbu)))
            iterator.next()
    return found


def check_labelled_cell(layout, flat, top, devices_used, pattern, source, names):
    """The schematic's nets, read from the labels, sit on the gates and strips that the pattern gives."""
    found = labels(layout, top)
    assert {text for text, _, _ in found} == names
    nets = Nets(layout, top)
    by_net = {nets.at(metal, point): text for text, metal, point in found}
    assert len(by_net) == len(names)
    pattern = [pattern] if isinstance(pattern, str) else pattern
    for row, letters in zip(rows_of(flat, top), pattern):
        gate_names, strip_names = expected(letters, devices_used, source, 2, rail="VSS")
        strip_names = ["VSS" if net == "RAIL" else net for net in strip_names]
        assert row_nets(layout, flat, top, nets, row, by_net) == (gate_names, strip_names)


@pytest.mark.parametrize("name", CELLS)
def test_cell_wiring_from_labels(layout, flat, build_cell, name):
    devices_used, pattern, source, names = CELLS[name]
    top = build_cell(name)
    check_labelled_cell(layout, flat, top, devices_used, pattern, source, names)


def snapshot(layout, cell):
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            shapes[(info.layer, info.datatype)] = (region.merged().area(), region.count(), texts)
    return sorted(item.name for item in layout.each_cell()), cell.bbox(), shapes


def round_trip(layout, top, path):
    testcell.write(layout, top, path)
    copy = db.Layout()
    copy.read(str(path))
    assert copy.dbu == layout.dbu
    return snapshot(copy, copy.cell(top.name))


@pytest.mark.parametrize("name", CELLS)
def test_cell_gds_round_trip(layout, build_cell, tmp_path, name):
    top = build_cell(name)
    assert round_trip(layout, top, tmp_path / f"{name}.gds") == snapshot(layout, top)


@pytest.mark.parametrize("name", CELLS)
def test_cell_is_ringed(layout, flat, build_cell, name):
    top = build_cell(name)
    closed = [polygon for polygon in flat(top, "Activ.drawing").each() if polygon.holes()]
    assert len(closed) == 1
    ring = db.Region(closed)
    assert (ring - flat(top, "pSD.drawing")).is_empty()


# gate track order, strap sides and the ring mark

def test_gate_order_per_row(layout):
    orders = [["GP", "GR", "GN"], ["GN", "GR", "GP"]]
    cell, ports, _, _ = groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", gate_order=orders)
    # The first track of a gate net is the upper row's, which runs upward from the bars
    assert ports["GP"].center().y < ports["GR"].center().y < ports["GN"].center().y


@pytest.mark.parametrize("orders", [
    [["GP", "GR", "GN"]],
    [["GP", "GR"], ["GN", "GR", "GP"]],
    [["GP", "GR", "GN", "GX"], ["GN", "GR", "GP"]],
    [["GP", "GP", "GN"], ["GN", "GR", "GP"]],
])
def test_gate_order_must_name_each_gate_net(layout, orders):
    with pytest.raises(devices.DeviceError, match="gate_order"):
        groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", gate_order=orders)


def test_strap_on_both_sides(layout, flat):
    sides = {"left": ["GR", "TAIL", "OUTP", "GP"], "right": ["GR", "TAIL", "OUTN", "GN"]}
    cell, ports, _, straps = groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", straps=sides)
    assert set(straps) == {(net, side) for side, nets in sides.items() for net in nets}

    # mirror images about the group's centre, innermost first
    centre = cell.dbbox().center().x
    for left, right in zip(sides["left"], sides["right"]):
        assert centre - straps[(left, "left")].center().x == pytest.approx(straps[(right, "right")].center().x - centre)
    assert straps[("GR", "left")].center().x > straps[("GP", "left")].center().x

    # a net strapped on both sides has its tracks running from one strap to the other
    nets = Nets(layout, cell)
    assert nets.at("Metal1", straps[("GR", "left")].center()) == nets.at("Metal1", straps[("GR", "right")].center())
    assert nets.at("Metal1", straps[("GP", "left")].center()) == nets.at("Metal2", ports["GP"].center())


@pytest.mark.parametrize("sides", [
    {"left": ["GR", "TAIL", "OUTP"], "right": ["OUTN", "GN"]},
    {"left": ["GR", "GR", "TAIL", "OUTP", "GP"], "right": ["OUTN", "GN"]},
    {"left": ["GR", "TAIL", "OUTP", "GP"], "right": ["OUTN", "GN", "GX"]},
    {"middle": ["GR"]},
])
def test_straps_must_place_each_joined_net(layout, sides):
    with pytest.raises(devices.DeviceError, match="straps"):
        groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", straps=sides)


def test_ring_mark(layout, flat):
    cell, _, _, _ = groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", marker="rfnmos")
    texts = [shape for shape in cell.each_shape(kit.layer(layout, "TEXT.drawing")) if shape.is_text()]
    assert [shape.text_string for shape in texts] == ["rfnmos"]

    # on the ring's tap diffusion, so the kit deck's ring with its holes interacts with it
    point = texts[0].text.trans.disp
    ring = db.Region([polygon for polygon in flat(cell, "Activ.drawing").each() if polygon.holes()])
    assert ring.count() == 1
    assert not (ring & db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


@pytest.mark.parametrize("marker, ring", [("rfnmos", False), ("", True), ("  ", True)])
def test_ring_mark_needs_a_ring_and_a_text(layout, marker, ring):
    with pytest.raises(devices.DeviceError, match="marker"):
        groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", ring=ring, marker=marker)


def test_doubled_nets_get_metal3(layout, flat):
    sides = {"left": ["GP", "TAIL", "GR", "OUTP"], "right": ["GN", "TAIL", "GR", "OUTN"]}
    cell, ports, _, straps = groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", straps=sides,
                                          doubled=["GP", "GN"])
    metal3 = flat(cell, "Metal3.drawing")
    assert metal3.count() == 2
    assert not metal3.interacting(db.Region(ports["GP"].to_itype(layout.dbu))).is_empty()
    assert metal3.interacting(db.Region(ports["GR"].to_itype(layout.dbu))).is_empty()
    for net, side in (("GP", "left"), ("GN", "right")):
        assert not (metal3 & db.Region(straps[(net, side)].to_itype(layout.dbu))).is_empty()
    assert flat(cell, "Via2.drawing").count() > 8


def test_doubled_net_must_exist(layout):
    with pytest.raises(devices.DeviceError, match="doubled names nets the group does not have: GX"):
        groups.build(layout, devices=QUAD, pattern=["ABCD", "DCBA"], source="TAIL", doubled=["GP", "GX"])
