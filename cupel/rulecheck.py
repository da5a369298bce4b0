"""Layout check of the matched groups declared in the schematics: guard ring and row-end dummies."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cupel import kit

KINDS = ("mos", "rppd", "cmim")
# Longest stretch of ring without a contact (um), well inside the 6 um the kit allows a tie (LU.c)
MAX_CONTACT_GAP = 2.0
TOLERANCE = 0.005

LAYOUT = "build/gds/{cell}.gds"
NETLIST = "build/netlist/{cell}.cdl"
LVSDB = "build/klvs/{cell}/{cell}.lvsdb"

NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.\[\]<>:]*$")
NETS_PER_DEVICE = {"M": 4, "C": 2, "R": 2}
SIDES = (("left of", "right of"), ("below", "above"))


class RulecheckError(RuntimeError):
    pass


@dataclass
class Group:
    name: str
    kind: str
    devices: list


# Declarations

def _joined_lines(text):
    """Netlist lines with '+' continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def parse_declarations(text, source="netlist"):
    groups = []
    seen_devices = {}
    seen_groups = set()
    for number, line in _joined_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("*.match"):
            continue
        where = f"{source} line {number}"
        if words[0].lower() != "*.matched":
            raise RulecheckError(f"{where}: bad declaration keyword '{words[0]}', expected '*.matched'")
        if len(words) < 3:
            raise RulecheckError(f"{where}: bad declaration '{line}', expected '*.matched NAME KIND DEVICE DEVICE ...'")
        name, kind, devices = words[1], words[2].lower(), words[3:]
        if kind not in KINDS:
            raise RulecheckError(f"{where}: group {name} has unknown kind '{words[2]}', expected one of {', '.join(KINDS)}")
        if len(devices) < 2:
            raise RulecheckError(f"{where}: group {name} names {len(devices)} device(s), a matched group needs at least two")
        for device in [name] + devices:
            if not NAME.match(device):
                raise RulecheckError(f"{where}: bad name '{device}' in the declaration")
        if name.lower() in seen_groups:
            raise RulecheckError(f"{where}: group {name} is declared twice")
        seen_groups.add(name.lower())
        for device in devices:
            if device.upper() in seen_devices:
                raise RulecheckError(f"{where}: device {device} is named twice (also in group {seen_devices[device.upper()]})")
            seen_devices[device.upper()] = name
        groups.append(Group(name, kind, devices))
    if not groups:
        raise RulecheckError(f"{source} declares no matched group (no '*.matched' line)")
    return groups


@dataclass
class NetlistDevice:
    name: str
    model: str
    nets: list
    substrate: str = ""


def parse_devices(text):
    """M, C and R lines of an LVS netlist as {name without prefix: NetlistDevice}, and the subcircuit pins."""
    devices = {}
    pins = set()
    for _, line in _joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            pins |= {word.upper() for word in words[2:] if "=" not in word}
            continue
        prefix = words[0][0].upper()
        if prefix not in NETS_PER_DEVICE or len(words[0]) < 2:
            continue
        count = NETS_PER_DEVICE[prefix]
        nets = [word.upper() for word in words[1:1 + count]]
        rest = words[1 + count:]
        bracketed = [match.group(1) for word in rest if (match := re.fullmatch(r"\$\[(\w+)\]", word))]
        if bracketed:
            model = bracketed[0]
        elif prefix == "R":
            model = rest[1] if len(rest) > 1 else ""
        else:
            model = rest[0] if rest else ""
        substrate = next((word.split("=", 1)[1].upper() for word in rest if word.upper().startswith("$SUB=")), "")
        name = words[0][1:].upper()
        devices[name] = NetlistDevice(name, model.lower(), nets, substrate)
    return devices, pins


def combined(devices, pins):
    """Devices as KLayout combines them before comparing, as {device name: names combined with it}.

    Devices of one model combine in parallel, and two-terminal devices of one model also in series
    through a net that no other terminal and no pin touches.
    """
    parts = [(device.model, device.substrate, list(device.nets), {device.name}) for device in devices.values()]
    merging = True
    while merging:
        merging = False
        uses = Counter(net for part in parts for net in part[2]) + Counter(part[1] for part in parts)
        for first, second in ((a, b) for a in range(len(parts)) for b in range(a + 1, len(parts))):
            model, substrate, nets, names = parts[first]
            if (model, substrate, len(nets)) != (parts[second][0], parts[second][1], len(parts[second][2])):
                continue
            other = parts[second][2]
            shared = set(nets) & set(other)
            if sorted(nets) == sorted(other):
                merged = nets
            elif len(nets) == 2 and len(shared) == 1 and (net := shared.pop()) not in pins and uses[net] == 2:
                merged = [item for item in nets + other if item != net]
            else:
                continue
            parts[first] = (model, substrate, merged, names | parts[second][3])
            del parts[second]
            merging = True
            break
    return {name: frozenset(part[3]) for part in parts for name in part[3]}


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RulecheckError(f"netlist {path} not found")
    text = path.read_text(errors="replace")
    return parse_declarations(text, path.name), parse_devices(text)


def ring_kind(group, devices):
    """The tap ring a group needs, as (ring kind, what needs it): n-well for pmos, substrate for the rest.

    devices are the netlist devices as {name without prefix: NetlistDevice}. A group of mos devices
    takes its ring from the models of its devices, and may not mix nmos and pmos.
    """
    models = {}
    for name in group.devices:
        device = devices.get(name.upper())
        if device is None:
            raise RulecheckError(f"group {group.name}: device {name} is not in the schematic netlist")
        models[name] = device.model
    if group.kind == "mos":
        polarity = {}
        for name, model in models.items():
            if "pmos" in model:
                polarity[name] = "pmos"
            elif "nmos" in model:
                polarity[name] = "nmos"
            else:
                raise RulecheckError(f"group {group.name}: device {name} has the model '{model}', "
                                     "which names neither nmos nor pmos")
        if len(set(polarity.values())) > 1:
            first = next(name for name in polarity if polarity[name] == "nmos")
            second = next(name for name in polarity if polarity[name] == "pmos")
            raise RulecheckError(f"group {group.name} mixes nmos and pmos devices ({first} is {models[first]}, "
                                 f"{second} is {models[second]})")
        wanted = "n-well" if set(polarity.values()) == {"pmos"} else "substrate"
    else:
        model = {"rppd": "rppd", "cmim": "cap_cmim"}[group.kind]
        for name, found in models.items():
            if found != model:
                raise RulecheckError(f"group {group.name}: device {name} is a {found or 'device without a model'}, "
                                     f"not a {group.kind} device")
        wanted = "substrate"
    return wanted, f"{'/'.join(sorted(set(models.values())))} devices"


# Device location through the lvsdb

@dataclass
class Unit:
    """One placed part of a layout device (a finger, a strip, a plate) as a region in GDS units."""
    device: str
    region: db.Region


def _kind_fits(kind, device_class):
    name = device_class.lower()
    if kind == "mos":
        return "mos" in name
    if kind == "rppd":
        return name == "rppd"
    return name == "cap_cmim"


def _net_shapes(lvs, net, within):
    """Shapes of a layout net on the extraction layers that lie wholly on the GDS region within."""
    found = db.Region()
    for name in lvs.layer_names():
        shapes = lvs.shapes_of_net(net, lvs.layer_by_name(name), True)
        if not shapes.is_empty() and (shapes - within).is_empty():
            found += shapes
    return found.merged()


def _gates_by_nets(lvs, device, geometry):
    """Gates of a MOS device that the deck rebuilt without geometry, as a region in GDS units.

    The kit deck's RF model mapping replaces each device inside an rfnmos ring by a copy that
    keeps its nets but drops its abstract, so its gates are found from the nets instead: a gate
    whose poly carries the gate net and whose diffusion on either side carries the source or drain.
    """
    terminals = {item.name.upper(): device.net_for_terminal(item.id())
                 for item in device.device_class().terminal_definitions()}
    if any(terminals.get(name) is None for name in ("G", "S", "D")):
        raise RulecheckError(f"layout device {device.expanded_name()} has no geometry and no gate, source "
                             "and drain nets to find it by")
    poly = geometry["poly"]
    diffusion = geometry["activ"] - poly
    gate_poly = _net_shapes(lvs, terminals["G"], poly)
    channel = _net_shapes(lvs, terminals["S"], diffusion) + _net_shapes(lvs, terminals["D"], diffusion)
    gates = (geometry["poly"] & geometry["activ"]).merged()
    found = gates.interacting(gate_poly).interacting(channel.merged())
    if found.is_empty():
        raise RulecheckError(f"layout device {device.expanded_name()} has no geometry, and no gate in the GDS "
                             "carries its gate, source and drain nets")
    return [found]


def _footprint(lvs, device, geometry):
    """Every terminal shape of a layout device and of the devices combined into it, in GDS units."""
    if device.device_abstract is None:
        return _gates_by_nets(lvs, device, geometry)
    dbu = geometry.dbu
    internal = lvs.internal_layout()
    placements = [(device.device_abstract, device.trans)]
    placements += [(item.device_abstract, device.trans * item.trans) for item in device.each_combined_abstract()]
    units = []
    for abstract, trans in placements:
        cell = internal.cell(abstract.cell_index())
        region = db.Region()
        for index in internal.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_polygon() or shape.is_box() or shape.is_path():
                    polygon = trans * shape.polygon.to_dtype(internal.dbu)
                    region.insert(polygon.to_itype(dbu))
        units.append(region.merged())
    return units


def locate(lvsdb, cell, groups, netlist_devices, geometry):
    """Units of every declared device, as {device name: [Unit]}."""
    path = Path(lvsdb)
    if not path.is_file():
        raise RulecheckError(f"no lvsdb at {path}, run 'make klvs' first")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise RulecheckError(f"unreadable lvsdb {path} ({str(error).splitlines()[0] if str(error) else 'read error'})") from None
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        raise RulecheckError(f"lvsdb {path} holds no comparison")

    top = None
    for pair in xref.each_circuit_pair():
        if pair.first() is not None and pair.second() is not None and pair.first().name.lower() == cell.lower():
            top = pair
            break
    if top is None:
        raise RulecheckError(f"lvsdb {path} does not compare {cell} with its schematic")
    layout_top = lvs.netlist().circuit_by_name(top.first().name)
    schematic_top = lvs.reference.circuit_by_name(top.second().name)

    schematic = {device.expanded_name().upper(): device for device in schematic_top.each_device()}
    partner = {}
    for pair in xref.each_device_pair(top):
        if pair.first() is not None and pair.second() is not None:
            partner[pair.second().expanded_name().upper()] = layout_top.device_by_id(pair.first().id())

    # KLayout combines parallel and series devices on both sides and keeps
    # one name of each set, so a declared device that is missing from the
    # comparison is traced to the surviving device of its set.
    clusters = combined(*netlist_devices)
    resolved = {}
    for group in groups:
        for name in group.devices:
            key = name.upper()
            device = schematic.get(key)
            if device is None:
                if key not in clusters:
                    raise RulecheckError(f"group {group.name}: device {name} is not in the schematic netlist")
                survivors = [member for member in clusters[key] if member in schematic]
                if len(survivors) != 1:
                    raise RulecheckError(f"group {group.name}: device {name} was combined away in the LVS run and "
                                         f"cannot be traced ({len(survivors)} candidates)")
                device = schematic[survivors[0]]
            if not _kind_fits(group.kind, device.device_class().name):
                raise RulecheckError(f"group {group.name}: device {name} is a {device.device_class().name}, "
                                     f"not a {group.kind} device")
            resolved[name] = device.expanded_name().upper()

    group_of = {name: group.name for group in groups for name in group.devices}
    kinds = {name: group.kind for group in groups for name in group.devices}
    units = {}
    hosts = {}
    for name, host in resolved.items():
        hosts.setdefault(host, []).append(name)
    paired = {device.id() for device in partner.values()}
    for name, host in resolved.items():
        layout_devices = [partner[host]] if host in partner else _by_net_names(layout_top, kinds[name], schematic[host], paired)
        if not layout_devices:
            raise RulecheckError(f"group {group_of[name]}: declared device {name} is not found in the layout "
                                 "(the lvsdb pairs no layout device with it, and no unpaired layout device has "
                                 "its terminals on nets of the same names)")
        label = "/".join(sorted(hosts[host], key=str.upper))
        units[name] = [Unit(label, region) for device in layout_devices for region in _footprint(lvs, device, geometry)]
    return units


def _terminal_nets(device):
    """Names of the nets on a device's terminals, as {terminal name: net name or None}."""
    nets = {}
    for item in device.device_class().terminal_definitions():
        net = device.net_for_terminal(item.id())
        nets[item.name.upper()] = net.expanded_name().upper() if net is not None else None
    return nets


def _by_net_names(layout_top, kind, schematic_device, paired):
    """Unpaired layout devices that carry a schematic device's nets by name.

    When a layout no longer matches its schematic (the quad drawn without the ring that makes it
    RF, say), the comparison may pair neither devices nor nets, but labelled nets keep their names.
    A layout device of the group's kind is taken as the schematic device when its nets have the
    same names: for a MOS device the gate net, and the source and drain nets in either order; for
    a resistor its two ends in either order; for a capacitor its top and bottom plates. The
    substrate or bulk terminal is not compared. A device with a compared terminal on an unnamed net stays
    unfound.
    """
    def compared(device):
        nets = _terminal_nets(device)
        if kind == "mos":
            return {name: nets.get(name) for name in ("G", "S", "D")}
        return {name: net for name, net in nets.items() if not name.endswith("SUB") and name != "W"}

    def ends(device):
        nets = compared(device)
        if kind == "mos":
            return nets["G"], frozenset((nets["S"], nets["D"]))
        if kind == "rppd":
            return frozenset(nets.values()), len(nets)
        return tuple(sorted(nets.items()))

    wanted = compared(schematic_device)
    if not wanted or any(net is None or net.startswith("$") for net in wanted.values()):
        return []
    key = ends(schematic_device)
    return [device for device in layout_top.each_device()
            if device.id() not in paired and _kind_fits(kind, device.device_class().name) and ends(device) == key]


# GDS geometry

LAYERS = {
    "activ": "Activ.drawing", "poly": "GatPoly.drawing", "contact": "Cont.drawing", "metal1": "Metal1.drawing",
    "psd": "pSD.drawing", "nsd": "nSD.drawing", "nwell": "NWell.drawing", "polyres": "PolyRes.drawing",
    "salblock": "SalBlock.drawing", "mim": "MIM.drawing", "metal5": "Metal5.drawing", "topmetal1": "TopMetal1.drawing",
}


@dataclass(eq=False)
class Feature:
    """A gate, a resistor strip or a MIM plate found in the GDS."""
    polygon: db.Polygon
    box: db.DBox
    device: str = ""
    group: str = ""

    def center(self, axis):
        point = self.box.center()
        return point.x if axis == 0 else point.y

    def low(self, axis):
        return self.box.left if axis == 0 else self.box.bottom

    def high(self, axis):
        return self.box.right if axis == 0 else self.box.top

    def extent(self, axis):
        return self.box.width() if axis == 0 else self.box.height()


class Geometry:
    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise RulecheckError(f"layout {path} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RulecheckError(f"unreadable layout {path} ({str(error).splitlines()[0]})") from None
        if not self.layout.has_cell(cell):
            raise RulecheckError(f"layout {path} has no cell {cell}")
        self.top = self.layout.cell(cell)
        self.dbu = self.layout.dbu
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            number, datatype = kit.layer_table()[LAYERS[name]]
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def microns(self, item):
        return item.to_dtype(self.dbu)

    def features(self, kind):
        if kind == "mos":
            region = self["poly"] & self["activ"]
        elif kind == "rppd":
            body = (self["polyres"] & self["psd"] & self["salblock"]) - self["nsd"]
            region = body.merged().interacting(self["poly"])
        else:
            region = self["mim"].overlapping(self["metal5"]).overlapping(self["topmetal1"])
        return [Feature(polygon, self.microns(polygon.bbox())) for polygon in region.merged().each()]

    def where(self, box):
        box = self.microns(box) if isinstance(box, db.Box) else box
        return f"({box.left:.2f},{box.bottom:.2f};{box.right:.2f},{box.top:.2f})"


def claim(geometry, features, units, group):
    """Mark the features that each unit covers; a unit that covers none means the lvsdb does not fit the GDS."""
    claimed = []
    for name, parts in units.items():
        for unit in parts:
            found = [item for item in features if not (db.Region(item.polygon) & unit.region).is_empty()]
            stray = [item for item in found if not (db.Region(item.polygon) - unit.region).is_empty()]
            if not found or stray:
                raise RulecheckError(f"group {group.name}: the lvsdb places {unit.device} at {geometry.where(unit.region.bbox())}, "
                                     f"where the GDS holds no matching {group.kind} part (lvsdb older than the GDS?)")
            for item in found:
                item.device = unit.device
                item.group = group.name
            claimed += found
    return claimed


def _plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


# Rules 1 and 2: ring

def _closed_around(region, inside):
    """Polygons of region with a hole that holds all of inside, innermost first, as (hole area, polygon)."""
    loops = []
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (inside - opening).is_empty():
                loops.append((opening.area(), polygon))
    return sorted(loops, key=lambda item: item[0])


def check_ring(geometry, inside, max_gap=MAX_CONTACT_GAP, wanted=None, needs="the group"):
    """Problems of the ring around the region inside, and the kind of ring found.

    The innermost closed ring is judged. With wanted ('substrate' or 'n-well') it must be of that kind,
    and needs says whose devices need it, for the message.
    """
    taps = {
        "substrate": ((geometry["activ"] & geometry["psd"]) - geometry["nwell"]) - geometry["poly"],
        "n-well": ((geometry["activ"] & geometry["nwell"]) - geometry["psd"]) - geometry["poly"],
    }
    loops = []
    for kind, tap in taps.items():
        loops += [(area, kind, polygon) for area, polygon in _closed_around(tap & geometry["metal1"], inside)]
    if not loops:
        activ = any(_closed_around(tap, inside) for tap in taps.values())
        metal = bool(_closed_around(geometry["metal1"], inside))
        if activ and metal:
            reason = "tap Activ and Metal1 each close, but not over each other"
        elif activ:
            reason = "tap Activ closes, Metal1 does not"
        elif metal:
            reason = "Metal1 closes, tap Activ does not"
        else:
            reason = "neither tap Activ nor Metal1 closes around it"
        return [f"R1 no closed ring of tap Activ and Metal1 around the group ({reason})"], None

    _, kind, polygon = min(loops, key=lambda item: item[0])
    if wanted is not None and kind != wanted:
        closes = any(item[1] == wanted for item in loops)
        further = f" ({_article(wanted)} {wanted} ring closes further out)" if closes else ""
        return [f"R1 the innermost ring around the group is {_article(kind)} {kind} ring, where {needs} "
                f"need {_article(wanted)} {wanted} ring{further}"], kind
    band = db.Region(polygon)
    contacts = geometry["contact"] & band
    half = int(round(max_gap / 2 / geometry.dbu))
    bare = (band - contacts.sized(half)).merged()
    problems = [f"R2 {kind} ring runs over {max_gap:g} um without a contact at {geometry.where(piece.bbox())}"
                for piece in bare.each()]
    return problems, kind


def _article(kind):
    return {"n-well": "an", "substrate": "a"}[kind]


# Rules 3 to 5: dummies

def _row_axis(island, gates):
    """0 for a row along x, 1 along y: the gate edges that lie on the diffusion edge run along the row."""
    edges = db.Region(island).edges()
    along = [0, 0]
    for gate in gates:
        for edge in db.Edges(gate.polygon) & edges:
            along[0 if edge.dy() == 0 else 1] += edge.length()
    if along[0] == along[1]:
        box = island.bbox()
        return 0 if box.width() >= box.height() else 1
    return 0 if along[0] > along[1] else 1


def _gate_size(gate, axis):
    return f"L {gate.extent(axis):.2f} x W {gate.extent(1 - axis):.2f} um"


def check_mos(geometry, gates, group):
    """R3: beyond the group's outermost gate at each end of every diffusion row, the next gate is a free
    gate of the group's L and finger width at the row's pitch."""
    rows = []
    for island in geometry["activ"].each():
        area = db.Region(island)
        inside = [gate for gate in gates if not (db.Region(gate.polygon) & area).is_empty()]
        ours = [gate for gate in inside if gate.group == group.name]
        if ours:
            axis = _row_axis(island, ours)
            rows.append((island, axis, sorted(inside, key=lambda gate: gate.center(axis)), ours))

    # The pitch an end gate sees on its inner side; a row with one group gate takes those of the other rows
    def inner_pitch(members, index, step, axis):
        return abs(members[index + step].center(axis) - members[index].center(axis))

    pitches = {}
    for row, (_, axis, members, ours) in enumerate(rows):
        indices = [index for index, gate in enumerate(members) if gate in ours]
        if len(indices) > 1:
            pitches[row] = (inner_pitch(members, indices[0], 1, axis), inner_pitch(members, indices[-1], -1, axis))
    shared = sorted({round(pitch, 3) for pair in pitches.values() for pitch in pair})

    problems = []
    for row, (island, axis, members, ours) in enumerate(rows):
        indices = [index for index, gate in enumerate(members) if gate in ours]
        where = geometry.where(island.bbox())
        ends = ((SIDES[axis][0], indices[0], members[:indices[0]][::-1], 0),
                (SIDES[axis][1], indices[-1], members[indices[-1] + 1:], 1))
        for side, index, beyond, end in ends:
            gate = members[index]
            if not any(not item.group for item in beyond):
                problems.append(f"R3 no dummy gate {side} {gate.device} in the diffusion row {where}")
                continue
            nearest = beyond[0]
            distance = abs(nearest.center(axis) - gate.center(axis))
            allowed = [pitches[row][end]] if row in pitches else shared
            if nearest.group:
                problems.append(f"R3 the gate {side} {gate.device} in the diffusion row {where} "
                                f"belongs to group {nearest.group}")
            elif (abs(nearest.extent(axis) - gate.extent(axis)) > TOLERANCE
                  or abs(nearest.extent(1 - axis) - gate.extent(1 - axis)) > TOLERANCE):
                problems.append(f"R3 the gate {side} {gate.device} in the diffusion row {where} is "
                                f"{_gate_size(nearest, axis)}, the group's {_gate_size(gate, axis)}")
            elif allowed and all(abs(distance - pitch) > TOLERANCE for pitch in allowed):
                pitch = " or ".join(f"{pitch:.2f}" for pitch in allowed)
                problems.append(f"R3 the nearest gate {side} {gate.device} in the diffusion row {where} is "
                                f"{distance:.2f} um from it centre to centre, off the row's pitch of {pitch} um")
    return problems, _plural(len(rows), "row")


def _clusters(items, axis):
    """Items grouped by overlapping extent on axis."""
    ordered = sorted(items, key=lambda item: item.low(axis))
    clusters = []
    for item in ordered:
        if clusters and item.low(axis) < clusters[-1][1] - 1e-9:
            clusters[-1][0].append(item)
            clusters[-1][1] = max(clusters[-1][1], item.high(axis))
        else:
            clusters.append([[item], item.high(axis)])
    return [members for members, _ in clusters]


def _lines(features, ours, along):
    """Lines of features along an axis that hold a part of the group, as (members sorted along it, group members)."""
    across = 1 - along
    lines = []
    for cluster in _clusters(ours, across):
        low = min(item.low(across) for item in cluster)
        high = max(item.high(across) for item in cluster)
        members = [item for item in features if item.low(across) < high - 1e-9 and item.high(across) > low + 1e-9]
        lines.append((sorted(members, key=lambda item: item.center(along)), cluster))
    return lines


def _widest_space(members, ours, along):
    """Widest space between neighbours from the first to the last group part of a line, None for a single part."""
    indices = [index for index, item in enumerate(members) if item in ours]
    if indices[0] == indices[-1]:
        return None
    stretch = members[indices[0]:indices[-1] + 1]
    return max(following.low(along) - previous.high(along) for previous, following in zip(stretch, stretch[1:]))


def check_line_ends(rule, noun, line_name, features, group, along, same_size):
    """Rule for rppd rows and cmim rows and columns: a free part of the group's kind beyond each end of every line."""
    ours = [item for item in features if item.group == group.name]
    lines = _lines(features, ours, along)
    spaces = [space for members, cluster in lines if (space := _widest_space(members, cluster, along)) is not None]
    shared = max(spaces) if spaces else None

    problems = []
    for members, cluster in lines:
        space = _widest_space(members, cluster, along)
        limit = space if space is not None else shared
        first = min(cluster, key=lambda item: item.center(along))
        last = max(cluster, key=lambda item: item.center(along))
        where = f"{line_name} at {'y' if along == 0 else 'x'} = {first.center(1 - along):.2f}"
        ends = (
            (SIDES[along][0], first, [item for item in members if item.center(along) < first.center(along)], -1),
            (SIDES[along][1], last, [item for item in members if item.center(along) > last.center(along)], 1),
        )
        for side, end, beyond, sign in ends:
            if not beyond:
                problems.append(f"{rule} no dummy {noun} {side} {end.device} in the {where}")
                continue
            nearest = min(beyond, key=lambda item: sign * item.center(along))
            gap = nearest.low(along) - end.high(along) if sign > 0 else end.low(along) - nearest.high(along)
            if nearest.group:
                problems.append(f"{rule} the {noun} {side} {end.device} in the {where} belongs to group {nearest.group}")
            elif same_size and (abs(nearest.extent(along) - end.extent(along)) > TOLERANCE
                                or abs(nearest.extent(1 - along) - end.extent(1 - along)) > TOLERANCE):
                problems.append(f"{rule} the {noun} {side} {end.device} in the {where} is "
                                f"{nearest.extent(along):.2f} x {nearest.extent(1 - along):.2f} um, the group's "
                                f"{end.extent(along):.2f} x {end.extent(1 - along):.2f} um")
            elif limit is not None and gap > limit + TOLERANCE:
                problems.append(f"{rule} the nearest {noun} {side} {end.device} in the {where} is {gap:.2f} um away, "
                                f"wider than the group's widest space of {limit:.2f} um")
    return problems, len(lines)


def _strip_axis(geometry, strip):
    """0 when the strip's current runs along x, 1 along y: the poly heads stick out of the resistor body along it."""
    poly = geometry["poly"].interacting(db.Region(strip.polygon)).bbox()
    body = strip.polygon.bbox()
    outside = (poly.width() - body.width(), poly.height() - body.height())
    if outside[0] == outside[1]:
        return 0 if body.width() > body.height() else 1
    return 0 if outside[0] > outside[1] else 1


def check_rppd(geometry, strips, group):
    axes = {id(strip): _strip_axis(geometry, strip) for strip in strips}
    ours = [strip for strip in strips if strip.group == group.name]
    problems = []
    rows = 0
    for axis in sorted({axes[id(strip)] for strip in ours}):
        same = [strip for strip in strips if axes[id(strip)] == axis]
        found, count = check_line_ends("R4", "strip", "strip row", same, group, 1 - axis, same_size=True)
        problems += found
        rows += count
    return problems, _plural(rows, "row")


def check_cmim(geometry, plates, group):
    rows, row_count = check_line_ends("R5", "unit", "unit row", plates, group, 0, same_size=False)
    columns, column_count = check_line_ends("R5", "unit", "unit column", plates, group, 1, same_size=False)
    return rows + columns, f"{_plural(row_count, 'row')} and {_plural(column_count, 'column')}"


# Verdicts

@dataclass
class Result:
    cell: str
    group: str = ""
    problems: list = field(default_factory=list)
    error: str = ""
    summary: str = ""
    not_judged: str = ""

    @property
    def passed(self):
        return not self.error and not self.problems

    def line(self):
        if self.error:
            return f"rulecheck {self.cell}: ERROR, {self.error}"
        if self.not_judged:
            return f"rulecheck {self.cell}: not judged, {self.not_judged}"
        if self.problems:
            return f"rulecheck {self.cell} {self.group}: FAIL, " + ", ".join(self.problems)
        return f"rulecheck {self.cell} {self.group}: pass, {self.summary}"


PARTS = {"mos": "gate", "rppd": "strip", "cmim": "unit"}


def check_cell(cell, layout, netlist, lvsdb):
    """One result per declared group, or a single error result."""
    try:
        groups, devices = read_netlist(netlist)
        geometry = Geometry(layout, cell)
        units = locate(lvsdb, cell, groups, devices, geometry)
        rings = {group.name: ring_kind(group, devices[0]) for group in groups}
        features = {kind: geometry.features(kind) for kind in {group.kind for group in groups}}
        claimed = {}
        for group in groups:
            parts = {name: units[name] for name in group.devices}
            claimed[group.name] = claim(geometry, features[group.kind], parts, group)
    except (RulecheckError, kit.KitError) as error:
        return [Result(cell, error=str(error))]

    results = []
    for group in groups:
        inside = db.Region()
        for name in group.devices:
            for unit in units[name]:
                inside += unit.region
        for item in claimed[group.name]:
            inside.insert(item.polygon)
        wanted, needs = rings[group.name]
        problems, ring = check_ring(geometry, inside.merged(), wanted=wanted, needs=needs)

        check = {"mos": check_mos, "rppd": check_rppd, "cmim": check_cmim}[group.kind]
        found, lines = check(geometry, features[group.kind], group)
        problems += found

        count = len({id(item) for item in claimed[group.name]})
        summary = (f"{group.kind}, {_plural(len(group.devices), 'device')}, "
                   f"{_plural(count, PARTS[group.kind])} in {lines}, {ring} ring")
        results.append(Result(cell, group.name, problems, summary=summary))
    return results


# Cells without a layout

PENDING = "signoff/pending"
PENDING_KEY = re.compile(r"[^:\s]+:[^:\s]+(:\S+)?$")


def layout_row(cell):
    """The key of the pending row that stands for a cell's missing layout."""
    return f"unbuilt:cell:{cell}_layout"


def read_pending(path):
    """Rows of the pending list as {key: reason}, read as signoff reads them, with every key checked."""
    path = Path(path)
    if not path.is_file():
        raise RulecheckError(f"no pending list at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RulecheckError(f"unreadable pending list {path} ({error.__class__.__name__})") from None
    rows = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1] if len(words) > 1 else "").strip(" \t\r|#")
        if not PENDING_KEY.match(key):
            raise RulecheckError(f"{path} line {number}: '{key}' is not a key NAME:CHECK or NAME:CHECK:ITEM")
        if key in rows:
            raise RulecheckError(f"{path} line {number}: the row {key} is listed twice")
        rows[key] = reason
    return rows


def unbuilt(cell, layout, netlist, pending):
    """The result of a cell whose layout is missing: not judged when the pending list holds its layout row."""
    try:
        groups, (devices, _) = read_netlist(netlist)
        for group in groups:
            ring_kind(group, devices)
        rows = read_pending(pending)
    except RulecheckError as error:
        return Result(cell, error=str(error))
    key = layout_row(cell)
    names = ", ".join(group.name for group in groups)
    if key not in rows:
        return Result(cell, error=f"layout {layout} not found, and {pending} holds no row {key} "
                                  f"for the {_plural(len(groups), 'group')} declared ({names})")
    reason = rows[key]
    if len(reason.split()) < 3:
        return Result(cell, error=f"{pending}: the row {key} needs its reason, in three words or more")
    return Result(cell, not_judged=f"no layout {layout}, so its {_plural(len(groups), 'declared group')} "
                                   f"({names}) are not checked; {pending} holds {key}: {reason}")


# Cells that declare a group

DECLARES = re.compile(r"\*\.match", re.IGNORECASE)


def declared_cells(folder):
    """Cells whose schematic folder/CELL/CELL.sch holds a declaration (or a line that tries to be one)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RulecheckError(f"no cells folder at {folder}")
    cells = sorted(path.parent.name for path in folder.glob("*/*.sch")
                   if path.stem == path.parent.name and DECLARES.search(path.read_text(errors="replace")))
    if not cells:
        raise RulecheckError(f"no schematic under {folder} declares a matched group")
    return cells


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.rulecheck",
        description="Check the guard ring and row-end dummies of the matched groups declared in each cell's schematic.",
    )
    parser.add_argument("cells", nargs="*", metavar="CELL", help="top cell")
    parser.add_argument("--all", action="store_true",
                        help="every cell whose schematic FOLDER/CELL/CELL.sch declares a group, instead of CELL")
    parser.add_argument("--cells-dir", default="cells", metavar="FOLDER",
                        help="folder of the cells for --all (default cells)")
    parser.add_argument("--layout", default=LAYOUT, help=f"GDS path, {{cell}} is replaced (default {LAYOUT})")
    parser.add_argument("--netlist", default=NETLIST, help=f"LVS netlist with the declarations (default {NETLIST})")
    parser.add_argument("--lvsdb", default=LVSDB, help=f"KLayout LVS database of the cell (default {LVSDB})")
    parser.add_argument("--pending", default=PENDING,
                        help=f"pending list read for a cell without a layout (default {PENDING})")
    options = parser.parse_args(argv)
    if bool(options.cells) == options.all:
        parser.error("name the cells or give --all, not both")

    if options.all:
        try:
            cells = declared_cells(options.cells_dir)
        except RulecheckError as error:
            print(f"rulecheck: ERROR, {error}", flush=True)
            return 1
    else:
        cells = options.cells

    passed = True
    for cell in cells:
        layout, netlist, lvsdb = [template.replace("{cell}", cell)
                                  for template in (options.layout, options.netlist, options.lvsdb)]
        if Path(layout).exists():
            results = check_cell(cell, layout, netlist, lvsdb)
        else:
            results = [unbuilt(cell, layout, netlist, options.pending)]
        for result in results:
            print(result.line(), flush=True)
            passed = passed and result.passed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
