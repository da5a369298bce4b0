import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from cupel import groups, kit, klvs, rulecheck, testcell
from cupel.rulecheck import Feature, Group, RulecheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rulecheck"
CELLS = ("pair_id_test", "quad_test", "pair_cc_test", "mirror_test", "resarray_test", "caparray_test", "squarer")

# The pmos pair: pair_id_test drawn with pmos devices in an n-well ring, built by the tests
PMOS = "pmos_pair"

NWELL_AROUND_NMOS = "R1 the innermost ring around the group is an n-well ring, where sg13_lv_nmos devices need a substrate ring"

# Planted layouts: script, clean cell it damages (or PMOS), and a word the verdict must hold
PLANTED = {
    "mos_ring_removed": ("pair_id_test", "R1 no closed ring"),
    "mos_ring_gap": ("pair_id_test", "R1 no closed ring"),
    "mos_ring_bare_side": ("pair_id_test", "R2 substrate ring runs over 2 um without a contact"),
    "mos_ring_nwell": ("pair_id_test", NWELL_AROUND_NMOS),
    "quad_ring_nwell": ("quad_test", NWELL_AROUND_NMOS),
    "pmos_ring_substrate": (PMOS, "R1 the innermost ring around the group is a substrate ring, "
                                  "where sg13_lv_pmos devices need an n-well ring"),
    "mos_dummy_left": ("pair_id_test", "R3 no dummy gate left of M1 "),
    "mos_dummy_right": ("pair_id_test", "R3 no dummy gate right of M2 "),
    "mos_dummy_inner_left": ("pair_id_test", "R3 the nearest gate left of M1 in the diffusion row (-8.43,0.00;8.43,2.00) "
                                             "is 2.76 um from it centre to centre, off the row's pitch of 1.38 um"),
    "mos_dummy_short": ("pair_id_test", "R3 the gate left of M1 in the diffusion row (-8.43,0.00;8.43,2.00) is "
                                        "L 0.13 x W 2.00 um, the group's L 1.00 x W 2.00 um"),
    "quad_dummy_lower_left": ("quad_test", "R3 no dummy gate left of M3/M4 in the diffusion row (-8.43,-2.27;8.43,-0.27)"),
    "quad_dummy_lower_inner_right": ("quad_test", "R3 the nearest gate right of M1 in the diffusion row "
                                                  "(-8.43,-2.27;8.43,-0.27) is 2.76 um from it centre to centre"),
    "rppd_ring_nwell": ("resarray_test", "R1 the innermost ring around the group is an n-well ring, "
                                         "where rppd devices need a substrate ring"),
    "cmim_ring_nwell": ("caparray_test", "R1 the innermost ring around the group is an n-well ring, "
                                         "where cap_cmim devices need a substrate ring"),
    "rppd_ring_removed": ("resarray_test", "R1 no closed ring"),
    "rppd_ring_gap": ("resarray_test", "R1 no closed ring"),
    "rppd_dummy_first": ("resarray_test", "R4 no dummy strip left of"),
    "rppd_dummy_last": ("resarray_test", "R4 no dummy strip right of"),
    "cmim_ring_removed": ("caparray_test", "R1 no closed ring"),
    "cmim_ring_gap": ("caparray_test", "R1 no closed ring"),
    "cmim_dummy_first": ("caparray_test", "R5 no dummy unit left of"),
    "cmim_dummy_last": ("caparray_test", "R5 no dummy unit right of"),
    "cmim_dummy_bottom": ("caparray_test", "R5 no dummy unit below"),
    "cmim_dummy_top": ("caparray_test", "R5 no dummy unit above"),
    "mos_layout_moved": ("pair_id_test", "lvsdb older than the GDS"),
    # The quad inside its rfnmos ring, whose devices the deck rebuilds without geometry
    "squarer_quad_dummy_left": ("squarer", "rulecheck squarer quad: FAIL, R3 no dummy gate left of M1 in the "
                                           "diffusion row ("),
}

# Planted layouts that pass by the rules, and the verdict they get
PASSING = {
    # R3 asks for one free gate at the row's pitch, so the outer of two dummy gates is not required
    "mos_dummy_outer_left": ("pair_id_test", "rulecheck pair_id_test pair: pass, mos, 2 devices, 8 gates in 1 row, "
                                             "substrate ring"),
}

# Planted netlists of pair_id_test and a word the error must hold; the first needs its own LVS run
NETLISTS = {
    "pair_id_test_extra.cdl": "declared device M3 is not found in the layout",
    "pair_id_test_absent.cdl": "device M7 is not in the schematic netlist",
    "pair_id_test_garbled.cdl": "bad name 'M1,'",
}


def built(cell):
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    netlist = ROOT / "build" / "netlist" / f"{cell}.cdl"
    missing = [str(path) for path in (layout, netlist) if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing, run 'make layouts netlists' first")
    return layout, netlist


def lvsdb(base, cell):
    return base / cell / f"{cell}.lvsdb"


def build_pmos_pair(folder):
    """pair_id_test drawn with pmos devices, which the generator puts in an n-well ring, and its netlist."""
    layout = kit.new_layout()
    top = layout.create_cell("pair_id_test")
    pair, ports = groups.pair(layout, "pmos", finger_width=2.0, length=1.0, fingers=4, dummies=2, ring=True,
                              name="pair_id_test_pair")
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))
    testcell.label_ports(layout, top, ports, {
        "D1": ("Metal2", "D1"), "D2": ("Metal2", "D2"), "G1": ("Metal1", "G1"), "G2": ("Metal1", "G2"),
        "S": ("Metal2", "S"), "VSS": ("Metal1", "RAIL")})
    gds = testcell.write(layout, top, folder / "pair_id_test.gds")
    text = built("pair_id_test")[1].read_text()
    assert text.count("sg13_lv_nmos") == 4
    netlist = folder / "pair_id_test.cdl"
    netlist.write_text(text.replace("sg13_lv_nmos", "sg13_lv_pmos"))
    return gds, netlist


@pytest.fixture(scope="module")
def pmos(tmp_path_factory):
    return build_pmos_pair(tmp_path_factory.mktemp("pmos"))


def source(name, pmos):
    """Cell, clean layout and netlist of a planted case's source."""
    if name == PMOS:
        return ("pair_id_test", *pmos)
    return (name, *built(name))


@pytest.fixture(scope="module")
def planted(tmp_path_factory, pmos):
    """Damaged copies of the clean layouts, one folder a case."""
    base = tmp_path_factory.mktemp("planted")

    # Every copy keeps its cell's file name, because the kit's deck names its
    # results after the layout file and cupel.klvs looks for them by cell name.

    cases = {**PLANTED, **PASSING}

    def plant(name):
        cell, clean, _ = source(cases[name][0], pmos)
        target = base / name / f"{cell}.gds"
        result = subprocess.run([sys.executable, str(CASES / f"{name}.py"), str(clean), str(target)],
                                capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
        return result.returncode == 0 and target.is_file(), result.stderr

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        outcomes = dict(zip(cases, pool.map(plant, cases)))
    return base, outcomes


@pytest.fixture(scope="module")
def runs(tmp_path_factory, planted, pmos):
    """KLayout LVS of every clean cell, of the pmos pair, of the planted netlist with an extra device and of one
    damaged layout."""
    base = tmp_path_factory.mktemp("klvs")
    jobs = {cell: (cell, *built(cell)) for cell in CELLS}
    jobs[PMOS] = ("pair_id_test", *pmos)
    jobs["extra"] = ("pair_id_test", built("pair_id_test")[0], CASES / "pair_id_test_extra.cdl")
    jobs["fresh"] = ("pair_id_test", planted[0] / "mos_dummy_left" / "pair_id_test.gds", built("pair_id_test")[1])

    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        list(pool.map(lambda name: klvs.run_cell(*jobs[name], base / name), jobs))
    return base


def case_lvsdb(runs, name):
    """The lvsdb of a planted case's clean source."""
    return lvsdb(runs / name, "pair_id_test" if name == PMOS else name)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "cupel.rulecheck", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))


# Clean cells

@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_passes(runs, cell):
    layout, netlist = built(cell)
    results = rulecheck.check_cell(cell, layout, netlist, lvsdb(runs / cell, cell))
    lines = [result.line() for result in results]
    assert results and all(result.passed for result in results), lines


def test_clean_pmos_pair_passes(runs, pmos):
    assert klvs.cell_verdict("pair_id_test", runs / PMOS).state == "match"
    layout, netlist = pmos
    results = rulecheck.check_cell("pair_id_test", layout, netlist, case_lvsdb(runs, PMOS))
    assert [result.line() for result in results] == [
        "rulecheck pair_id_test pair: pass, mos, 2 devices, 8 gates in 1 row, n-well ring"]


def test_command_line_clean(runs):
    result = command("--lvsdb", runs / "{cell}" / "{cell}" / "{cell}.lvsdb", "pair_id_test", "pair_cc_test")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "rulecheck pair_id_test pair: pass, mos, 2 devices, 8 gates in 1 row, substrate ring"
    assert lines[1].startswith("rulecheck pair_cc_test pair: pass, mos, 2 devices, ") and " in 2 rows, " in lines[1]
    assert len(lines) == 2


def test_command_line_fails(runs, planted):
    result = command("--layout", planted[0] / "mos_ring_gap" / "{cell}.gds",
                     "--lvsdb", runs / "{cell}" / "{cell}" / "{cell}.lvsdb", "pair_id_test")
    assert result.returncode == 1
    assert result.stdout.startswith("rulecheck pair_id_test pair: FAIL, R1 ")


def test_usage_error():
    assert command().returncode == 2


# Planted layouts

@pytest.mark.parametrize("name", PLANTED)
def test_planted_layout_fails(runs, planted, pmos, name):
    base, outcomes = planted
    made, error = outcomes[name]
    assert made, error
    origin, word = PLANTED[name]
    cell, _, netlist = source(origin, pmos)
    results = rulecheck.check_cell(cell, base / name / f"{cell}.gds", netlist, case_lvsdb(runs, origin))
    lines = " | ".join(result.line() for result in results)
    assert not all(result.passed for result in results), lines
    assert word in lines


@pytest.mark.parametrize("name", PASSING)
def test_planted_layout_passes_by_the_rule(runs, planted, name):
    base, outcomes = planted
    made, error = outcomes[name]
    assert made, error
    cell, line = PASSING[name]
    _, netlist = built(cell)
    results = rulecheck.check_cell(cell, base / name / f"{cell}.gds", netlist, lvsdb(runs / cell, cell))
    assert [result.line() for result in results] == [line]


def test_dummy_removed_with_own_lvs_run(runs, planted):
    # The damaged layout no longer matches its schematic, and the check must still find the pair
    assert klvs.cell_verdict("pair_id_test", runs / "fresh").state == "mismatch"
    _, netlist = built("pair_id_test")
    results = rulecheck.check_cell("pair_id_test", planted[0] / "mos_dummy_left" / "pair_id_test.gds", netlist,
                                   lvsdb(runs / "fresh", "pair_id_test"))
    lines = [result.line() for result in results]
    assert len(lines) == 1 and lines[0].startswith("rulecheck pair_id_test pair: FAIL, R3 no dummy gate left of M1 in the "
                                                   "diffusion row ("), lines


def test_squarer_quad_found_by_its_nets(runs):
    # M1 to M4 sit in the rfnmos ring, so the lvsdb holds them without an abstract
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb(runs / "squarer", "squarer")))
    circuit = lvs.netlist().circuit_by_name("squarer")
    gates = {device.net_for_terminal(device.device_class().terminal_id("G")).expanded_name(): device
             for device in circuit.each_device() if "mos" in device.device_class().name.lower()}
    assert all(gates[net].device_abstract is None for net in ("GP", "GN", "GR"))
    layout, netlist = built("squarer")
    lines = [result.line() for result in rulecheck.check_cell("squarer", layout, netlist, lvsdb(runs / "squarer", "squarer"))]
    assert lines[0] == "rulecheck squarer quad: pass, mos, 4 devices, 48 gates in 2 rows, substrate ring"


# Devices found by the names of their nets, where the comparison paired none

def _circuit(*devices):
    """A netlist circuit of (class name, device name, {terminal: net}) devices."""
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = "top"
    netlist.add(circuit)
    classes, nets, made = {}, {}, {}
    for class_name, name, terminals in devices:
        if class_name not in classes:
            if "mos" in class_name:
                classes[class_name] = db.DeviceClassMOS4Transistor()
            elif class_name == "rppd":
                classes[class_name] = db.DeviceClassResistorWithBulk()
            else:
                classes[class_name] = db.DeviceClassCapacitor()
            classes[class_name].name = class_name
            netlist.add(classes[class_name])
        device = circuit.create_device(classes[class_name], name)
        for terminal, net in terminals.items():
            if net not in nets:
                nets[net] = circuit.create_net(net)
            device.connect_terminal(terminal, nets[net])
        made[name] = device
    # the netlist goes with the circuit, which klayout frees with it
    return netlist, circuit, made


def _found(kind, wanted, layout):
    schematic, _, devices = _circuit(wanted)
    netlist, circuit, _ = _circuit(*layout)
    found = rulecheck._by_net_names(circuit, kind, devices[wanted[1]], set())
    return sorted(device.name for device in found)


MOS = "sg13_lv_nmos"


def test_by_names_mos_source_and_drain_either_way():
    wanted = (MOS, "M1", {"S": "TAIL", "G": "GP", "D": "OUTN", "B": "VSS"})
    layout = [(MOS, "a", {"S": "OUTN", "G": "GP", "D": "TAIL", "B": "SUB"}),
              (MOS, "b", {"S": "TAIL", "G": "GN", "D": "OUTN", "B": "VSS"})]
    assert _found("mos", wanted, layout) == ["a"]
    # the same two devices in the other order
    assert _found("mos", wanted, layout[::-1]) == ["a"]


def test_by_names_mos_gate_is_not_a_source():
    wanted = (MOS, "M1", {"S": "TAIL", "G": "GP", "D": "OUTN", "B": "VSS"})
    layout = [(MOS, "a", {"S": "GP", "G": "TAIL", "D": "OUTN", "B": "VSS"})]
    assert _found("mos", wanted, layout) == []


def test_by_names_unnamed_net_is_not_matched():
    wanted = (MOS, "M1", {"S": "TAIL", "G": "$7", "D": "OUTN", "B": "VSS"})
    layout = [(MOS, "a", {"S": "TAIL", "G": "$7", "D": "OUTN", "B": "VSS"})]
    assert _found("mos", wanted, layout) == []


def test_by_names_paired_device_is_not_taken_again():
    schematic, _, devices = _circuit((MOS, "M1", {"S": "TAIL", "G": "GP", "D": "OUTN", "B": "VSS"}))
    netlist, circuit, placed = _circuit((MOS, "a", {"S": "TAIL", "G": "GP", "D": "OUTN", "B": "VSS"}))
    assert rulecheck._by_net_names(circuit, "mos", devices["M1"], {placed["a"].id()}) == []


def test_by_names_other_kind_is_not_matched():
    wanted = ("rppd", "R1", {"A": "VDD", "B": "OUTP", "W": "VSS"})
    layout = [(MOS, "a", {"S": "VDD", "G": "OUTP", "D": "OUTP", "B": "VSS"})]
    assert _found("rppd", wanted, layout) == []


def test_by_names_resistor_ends_either_way():
    wanted = ("rppd", "R1", {"A": "VDD", "B": "OUTP", "W": "VSS"})
    layout = [("rppd", "a", {"A": "OUTN", "B": "VDD", "W": "VSS"}), ("rppd", "b", {"A": "OUTP", "B": "VDD", "W": "VSS"})]
    assert _found("rppd", wanted, layout) == ["b"]
    assert _found("rppd", wanted, layout[::-1]) == ["b"]


def test_by_names_capacitor_plates_keep_their_sides():
    wanted = ("cap_cmim", "C1", {"A": "GP", "B": "INP"})
    assert _found("cmim", wanted, [("cap_cmim", "a", {"A": "INP", "B": "GP"})]) == []
    assert _found("cmim", wanted, [("cap_cmim", "a", {"A": "GP", "B": "INP"})]) == ["a"]


# Planted netlists

@pytest.mark.parametrize("name", NETLISTS)
def test_planted_netlist_fails(runs, name):
    layout, _ = built("pair_id_test")
    base = runs / "extra" if name == "pair_id_test_extra.cdl" else runs / "pair_id_test"
    results = rulecheck.check_cell("pair_id_test", layout, CASES / name, lvsdb(base, "pair_id_test"))
    assert len(results) == 1 and results[0].error, results[0].line()
    assert NETLISTS[name] in results[0].line()


def test_planted_files_are_marked():
    for path in sorted(CASES.iterdir()):
        if path.name == "damage.py" or path.is_dir():
            continue
        first = path.read_text().splitlines()[0]
        assert "deliberate test bug" in first, path.name


def test_every_planted_script_is_run():
    scripts = {path.stem for path in CASES.glob("*.py")} - {"damage"}
    assert scripts == set(PLANTED) | set(PASSING)


# Missing and foreign inputs

def test_missing_inputs(runs, tmp_path):
    layout, netlist = built("pair_id_test")
    database = lvsdb(runs / "pair_id_test", "pair_id_test")
    cases = (
        ((tmp_path / "absent.gds", netlist, database), "absent.gds not found"),
        ((layout, tmp_path / "absent.cdl", database), "absent.cdl not found"),
        ((layout, netlist, tmp_path / "absent.lvsdb"), "no lvsdb at"),
    )
    for paths, word in cases:
        results = rulecheck.check_cell("pair_id_test", *paths)
        assert len(results) == 1 and results[0].error and word in results[0].line()


@pytest.mark.parametrize("text", ["", "not an lvsdb\n", "#%lvsdb-klayout\nJ(\n"])
def test_garbled_lvsdb(tmp_path, text):
    layout, netlist = built("pair_id_test")
    path = tmp_path / "pair_id_test.lvsdb"
    path.write_text(text)
    results = rulecheck.check_cell("pair_id_test", layout, netlist, path)
    assert results[0].error and "lvsdb" in results[0].error


def test_lvsdb_of_other_cell(runs):
    layout, netlist = built("pair_id_test")
    results = rulecheck.check_cell("pair_id_test", layout, netlist, lvsdb(runs / "quad_test", "quad_test"))
    assert "does not compare pair_id_test" in results[0].line()


def test_layout_without_the_cell(runs, tmp_path):
    _, netlist = built("pair_id_test")
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    results = rulecheck.check_cell("pair_id_test", path, netlist, lvsdb(runs / "pair_id_test", "pair_id_test"))
    assert "has no cell pair_id_test" in results[0].line()


# Declarations

GOOD = """.subckt cell A B
*.matched pair mos M1 M2
*.MATCHED loads rppd R1 R2 R3
.ends
"""


def test_declarations_read():
    groups = rulecheck.parse_declarations(GOOD)
    assert [(group.name, group.kind, group.devices) for group in groups] == [
        ("pair", "mos", ["M1", "M2"]), ("loads", "rppd", ["R1", "R2", "R3"])]


@pytest.mark.parametrize("text, word", [
    (".subckt cell A\n.ends\n", "declares no matched group"),
    ("", "declares no matched group"),
    ("*.matched pair nmos M1 M2\n", "unknown kind 'nmos'"),
    ("*.matched pair mos M1\n", "names 1 device(s)"),
    ("*.matched pair mos\n", "names 0 device(s)"),
    ("*.matched pair\n", "bad declaration"),
    ("*.matched\n", "bad declaration"),
    ("*.matches pair mos M1 M2\n", "bad declaration keyword"),
    ("*.matched pair mos M1 M1\n", "device M1 is named twice"),
    ("*.matched pair mos M1 M2\n*.matched other mos M3 m1\n", "device m1 is named twice"),
    ("*.matched pair mos M1 M2\n*.matched pair mos M3 M4\n", "group pair is declared twice"),
    ("*.matched pair mos M1 M2;\n", "bad name 'M2;'"),
])
def test_garbled_declaration(text, word):
    with pytest.raises(RulecheckError) as error:
        rulecheck.parse_declarations(text, "cell.cdl")
    assert word in str(error.value)


def test_declaration_line_number():
    with pytest.raises(RulecheckError) as error:
        rulecheck.parse_declarations("* title\n\n*.matched pair fet M1 M2\n", "cell.cdl")
    assert str(error.value).startswith("cell.cdl line 3: ")


# Combined devices

def combine(text):
    return rulecheck.combined(*rulecheck.parse_devices(text))


def test_parallel_devices_combine():
    sets = combine(""".subckt quad OUTN OUTP GR TAIL VSS
MM3 OUTP GR TAIL VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
MM4 TAIL GR OUTP VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
MM1 OUTN GR TAIL VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
.ends
""")
    assert sets["M4"] == {"M3", "M4"} and sets["M1"] == {"M1"}


SERIES = """.subckt res A1 A2 VSS
RRA1 A1 a12 1.6k $SUB=VSS $[rppd] w=1e-6 l=6e-6 b=0 m=1
RRA2 a12 a23 expr_eng( ( 70.0e-6 / 1e-6 + 260.0
+ ) / 1 ) $SUB=VSS $[rppd] w=1e-6 l=6e-6 b=0 m=1
RRA3 a23 A2 1.6k $SUB=VSS $[rppd] w=1e-6 l=6e-6 b=0 m=1
.ends
"""


def test_series_resistors_combine():
    sets = combine(SERIES)
    assert sets["RA1"] == sets["RA2"] == sets["RA3"] == {"RA1", "RA2", "RA3"}


@pytest.mark.parametrize("change", [
    ("res A1 A2 VSS", "res A1 A2 VSS a12"),              # the middle net is a pin
    ("RRA3 a23 A2", "RRA3 a12 A2"),                      # a third terminal on a12
    ("$SUB=VSS $[rppd] w=1e-6 l=6e-6 b=0 m=1\nRRA3", "$SUB=X $[rppd] w=1e-6 l=6e-6 b=0 m=1\nRRA3"),
])
def test_series_blocked(change):
    sets = combine(SERIES.replace(*change))
    assert sets["RA1"] != {"RA1", "RA2", "RA3"}


def test_models_do_not_combine():
    sets = combine(".subckt c A B\nCC1 A B cap_cmim w=5u l=5u m=1\nCC2 A B cap_other w=5u l=5u m=1\n.ends\n")
    assert sets["C1"] == {"C1"}


# Rules on drawn geometry

def synthetic(tmp_path, shapes):
    """A GDS with one cell 'synthetic' holding boxes (um) on kit layers, read back as Geometry."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("synthetic")
    for name, boxes in shapes.items():
        index = kit.layer(layout, name)
        for item in boxes:
            if isinstance(item, db.Region):
                cell.shapes(index).insert(item)
            else:
                cell.shapes(index).insert(db.DBox(*item))
    path = tmp_path / "synthetic.gds"
    layout.write(str(path))
    return rulecheck.Geometry(path, "synthetic")


def band(outer, width):
    whole = db.Region(db.DBox(*outer).to_itype(0.001))
    return whole - whole.sized(-int(round(width * 1000)))


def ring_shapes(gap, tap="substrate", metal_gap=False):
    """A 10 um square ring 0.36 um wide with contacts at 0.36 um pitch and one bare stretch of gap um at the bottom."""
    contacts = []
    x = 0.1
    while x <= 9.74:
        contacts.append((x, 0.1, x + 0.16, 0.26))
        x += 0.36
        if abs(x - 0.1 - 5 * 0.36) < 1e-9:
            x += gap - 0.2
    for y in [0.1 + 0.36 * step for step in range(27)]:
        contacts += [(0.1, y, 0.26, y + 0.16), (9.74, y, 9.9, y + 0.16)]
    contacts += [(x, 9.74, x + 0.16, 9.9) for x in [0.1 + 0.36 * step for step in range(27)]]
    metal = band((0, 0, 10, 10), 0.36)
    if metal_gap:
        metal -= db.Region(db.DBox(9.5, 4.0, 10.5, 5.0).to_itype(0.001))
    shapes = {"Activ.drawing": [band((0, 0, 10, 10), 0.36)], "Metal1.drawing": [metal], "Cont.drawing": contacts}
    if tap == "substrate":
        shapes["pSD.drawing"] = [band((-0.03, -0.03, 10.03, 10.03), 0.42)]
    else:
        shapes["NWell.drawing"] = [(-0.3, -0.3, 10.3, 10.3)]
    return shapes


GROUP_INSIDE = db.Region(db.Box(3000, 3000, 7000, 7000))


@pytest.mark.parametrize("gap, passes", [(2.0, True), (2.01, False), (1.0, True), (3.0, False)])
def test_ring_contact_gap(tmp_path, gap, passes):
    geometry = synthetic(tmp_path, ring_shapes(gap))
    problems, kind = rulecheck.check_ring(geometry, GROUP_INSIDE)
    assert kind == "substrate"
    assert (problems == []) == passes, problems
    if not passes:
        assert problems[0].startswith("R2 substrate ring runs over 2 um without a contact at (")


def test_nwell_ring(tmp_path):
    problems, kind = rulecheck.check_ring(synthetic(tmp_path, ring_shapes(1.0, tap="n-well")), GROUP_INSIDE)
    assert (problems, kind) == ([], "n-well")


@pytest.mark.parametrize("tap, wanted, problem", [
    ("substrate", "substrate", None),
    ("n-well", "n-well", None),
    ("n-well", "substrate", "R1 the innermost ring around the group is an n-well ring, where nmos devices need a substrate ring"),
    ("substrate", "n-well", "R1 the innermost ring around the group is a substrate ring, where nmos devices need an n-well ring"),
])
def test_ring_of_the_wrong_kind(tmp_path, tap, wanted, problem):
    geometry = synthetic(tmp_path, ring_shapes(1.0, tap=tap))
    problems, kind = rulecheck.check_ring(geometry, GROUP_INSIDE, wanted=wanted, needs="nmos devices")
    assert kind == tap
    assert problems == ([problem] if problem else [])


def two_rings(inner_tap, outer_tap):
    """A 10 um ring of one kind inside a 14 um ring of the other, both fully contacted."""
    inner = ring_shapes(0.36, tap=inner_tap)
    outer = {name: [] for name in ("Activ.drawing", "Metal1.drawing", "Cont.drawing")}
    outer["Activ.drawing"] = outer["Metal1.drawing"] = [band((-2, -2, 12, 12), 0.36)]
    outer["Cont.drawing"] = ([(-1.9 + 0.36 * step, -1.9, -1.74 + 0.36 * step, -1.74) for step in range(38)]
                             + [(-1.9 + 0.36 * step, 11.74, -1.74 + 0.36 * step, 11.9) for step in range(38)]
                             + [(-1.9, -1.9 + 0.36 * step, -1.74, -1.74 + 0.36 * step) for step in range(38)]
                             + [(11.74, -1.9 + 0.36 * step, 11.9, -1.74 + 0.36 * step) for step in range(38)])
    if outer_tap == "substrate":
        outer["pSD.drawing"] = [band((-2.03, -2.03, 12.03, 12.03), 0.42)]
    else:
        outer["NWell.drawing"] = [band((-2.3, -2.3, 12.3, 12.3), 0.96)]
    return {name: inner.get(name, []) + outer.get(name, []) for name in set(inner) | set(outer)}


def test_innermost_ring_is_judged(tmp_path):
    # An n-well ring outside the substrate ring of an nmos group is allowed, inside it is not
    good = synthetic(tmp_path, two_rings("substrate", "n-well"))
    assert rulecheck.check_ring(good, GROUP_INSIDE, wanted="substrate", needs="nmos devices") == ([], "substrate")
    bad = synthetic(tmp_path, two_rings("n-well", "substrate"))
    problems, kind = rulecheck.check_ring(bad, GROUP_INSIDE, wanted="substrate", needs="nmos devices")
    assert kind == "n-well"
    assert problems == ["R1 the innermost ring around the group is an n-well ring, where nmos devices need a "
                        "substrate ring (a substrate ring closes further out)"]


def test_ring_with_open_metal(tmp_path):
    problems, kind = rulecheck.check_ring(synthetic(tmp_path, ring_shapes(1.0, metal_gap=True)), GROUP_INSIDE)
    assert kind is None
    assert problems == ["R1 no closed ring of tap Activ and Metal1 around the group (tap Activ closes, Metal1 does not)"]


def test_ring_around_part_of_the_group(tmp_path):
    geometry = synthetic(tmp_path, ring_shapes(1.0))
    problems, _ = rulecheck.check_ring(geometry, db.Region(db.Box(3000, 3000, 10500, 7000)))
    assert problems and problems[0].startswith("R1 ")


def test_ring_of_device_diffusion_is_no_tap(tmp_path):
    shapes = ring_shapes(1.0)
    del shapes["pSD.drawing"]
    problems, _ = rulecheck.check_ring(synthetic(tmp_path, shapes), GROUP_INSIDE)
    assert problems and "Metal1 closes, tap Activ does not" in problems[0]


def vertical_row(tmp_path, gates):
    """A diffusion running up y with horizontal poly gates at the given heights, 0.5 um long."""
    poly = [(-0.3, y, 2.3, y + 0.5) for y in gates]
    return synthetic(tmp_path, {"Activ.drawing": [(0, 0, 2, 10)], "GatPoly.drawing": poly})


def tagged(features, group, names):
    """Features in order along their row, tagged as the group's devices where names gives one."""
    for feature, name in zip(features, names):
        if name:
            feature.device, feature.group = name, group.name
    return features


PAIR = Group("pair", "mos", ["M1", "M2"])


@pytest.mark.parametrize("names, problems", [
    (["", "M1", "M2", "M1", ""], []),
    (["M1", "M2", "M1", "M2", ""], ["R3 no dummy gate below M1 in the diffusion row (0.00,0.00;2.00,10.00)"]),
    (["", "M1", "M2", "M1", "M2"], ["R3 no dummy gate above M2 in the diffusion row (0.00,0.00;2.00,10.00)"]),
])
def test_vertical_mos_row(tmp_path, names, problems):
    geometry = vertical_row(tmp_path, [1.0, 2.5, 4.0, 5.5, 7.0])
    gates = sorted(geometry.features("mos"), key=lambda gate: gate.box.bottom)
    tagged(gates, PAIR, names)
    assert rulecheck.check_mos(geometry, gates, PAIR) == (problems, "1 row")


def test_gate_of_another_group_is_no_dummy(tmp_path):
    geometry = vertical_row(tmp_path, [1.0, 2.5, 4.0, 5.5])
    gates = sorted(geometry.features("mos"), key=lambda gate: gate.box.bottom)
    tagged(gates, PAIR, ["", "M1", "M2", ""])
    gates[3].device, gates[3].group = "M9", "other"
    problems, _ = rulecheck.check_mos(geometry, gates, PAIR)
    assert problems == ["R3 no dummy gate above M2 in the diffusion row (0.00,0.00;2.00,10.00)"]


def test_nearest_gate_of_another_group(tmp_path):
    geometry = vertical_row(tmp_path, [1.0, 2.5, 4.0, 5.5, 7.0])
    gates = sorted(geometry.features("mos"), key=lambda gate: gate.box.bottom)
    tagged(gates, PAIR, ["", "M1", "M2", "", ""])
    gates[3].device, gates[3].group = "M9", "other"
    problems, _ = rulecheck.check_mos(geometry, gates, PAIR)
    assert problems == ["R3 the gate above M2 in the diffusion row (0.00,0.00;2.00,10.00) belongs to group other"]


@pytest.mark.parametrize("pitch, passes", [(1.5, True), (1.504, True), (1.51, False), (1.49, False), (3.0, False)])
def test_dummy_gate_pitch(tmp_path, pitch, passes):
    # The pair's gates sit 1.5 um apart, centre to centre, and so must the dummy above the last one
    geometry = vertical_row(tmp_path, [1.0, 2.5, 4.0, 4.0 + pitch])
    gates = sorted(geometry.features("mos"), key=lambda gate: gate.box.bottom)
    tagged(gates, PAIR, ["", "M1", "M2", ""])
    problems, _ = rulecheck.check_mos(geometry, gates, PAIR)
    if passes:
        assert problems == []
    else:
        assert problems == [f"R3 the nearest gate above M2 in the diffusion row (0.00,0.00;2.00,10.00) is {pitch:.2f} um "
                            "from it centre to centre, off the row's pitch of 1.50 um"]


def test_dummy_gate_length_and_width(tmp_path):
    poly = [(-0.3, 1.0, 2.3, 1.5), (-0.3, 2.5, 2.3, 3.0), (-0.3, 4.0, 2.3, 4.5), (-0.3, 5.5, 2.3, 6.0), (-0.3, 7.0, 2.3, 7.5)]
    cases = {
        "short": ((-0.3, 1.2, 2.3, 1.3), "is L 0.10 x W 2.00 um, the group's L 0.50 x W 2.00 um"),
        "narrow": ((-0.3, 1.0, 1.0, 1.5), "is L 0.50 x W 1.00 um, the group's L 0.50 x W 2.00 um"),
    }
    for name, (dummy, word) in cases.items():
        geometry = synthetic(tmp_path, {"Activ.drawing": [(0, 0, 2, 10)], "GatPoly.drawing": [dummy] + poly[1:]})
        gates = sorted(geometry.features("mos"), key=lambda gate: gate.box.bottom)
        tagged(gates, PAIR, ["", "M1", "M2", "M1", ""])
        problems, _ = rulecheck.check_mos(geometry, gates, PAIR)
        assert problems == [f"R3 the gate below M1 in the diffusion row (0.00,0.00;2.00,10.00) {word}"], name


def test_single_gate_row_takes_the_pitch_of_the_other_rows(tmp_path):
    # Two rows side by side: the left one holds M1 and M2 at 1.5 um, the right one M3 alone
    def row(left, gates):
        return [(left - 0.3, y, left + 2.3, y + 0.5) for y in gates]

    def check(right):
        poly = row(0, [1.0, 2.5, 4.0, 5.5]) + row(5, right)
        geometry = synthetic(tmp_path, {"Activ.drawing": [(0, 0, 2, 10), (5, 0, 7, 10)], "GatPoly.drawing": poly})
        group = Group("trio", "mos", ["M1", "M2", "M3"])
        gates = sorted(geometry.features("mos"), key=lambda gate: (gate.box.left, gate.box.bottom))
        tagged(gates[:4], group, ["", "M1", "M2", ""])
        tagged(gates[4:], group, ["", "M3", ""])
        return rulecheck.check_mos(geometry, gates, group)

    assert check([1.0, 2.5, 4.0]) == ([], "2 rows")
    problems, _ = check([0.5, 2.5, 4.5])
    assert problems == [
        "R3 the nearest gate below M3 in the diffusion row (5.00,0.00;7.00,10.00) is 2.00 um from it centre to centre, "
        "off the row's pitch of 1.50 um",
        "R3 the nearest gate above M3 in the diffusion row (5.00,0.00;7.00,10.00) is 2.00 um from it centre to centre, "
        "off the row's pitch of 1.50 um"]


def strip(left, width=0.5, length=4.0, bottom=0.0):
    box = db.DBox(left, bottom, left + width, bottom + length)
    return Feature(db.Polygon(box.to_itype(0.001)), box)


RES = Group("res", "rppd", ["R1", "R2"])


def strips_row(lefts, names, sizes=None):
    sizes = sizes or {}
    features = [strip(left, **sizes.get(index, {})) for index, left in enumerate(lefts)]
    return tagged(features, RES, names)


def line_ends(features, same_size=True):
    problems, _ = rulecheck.check_line_ends("R4", "strip", "strip row", features, RES, 0, same_size)
    return problems


def test_strip_row_passes():
    assert line_ends(strips_row([0, 1, 2, 3], ["", "R1", "R2", ""])) == []


@pytest.mark.parametrize("size", [{"width": 0.55}, {"width": 0.45}, {"length": 4.05}, {"length": 3.95}])
def test_dummy_strip_of_other_size(size):
    # The dummy's right edge stays 0.5 um from R1, so only its size differs
    left = 0.5 - size.get("width", 0.5)
    features = strips_row([left, 1, 2, 3], ["", "R1", "R2", ""], {0: size})
    problems = line_ends(features)
    assert len(problems) == 1 and problems[0].startswith("R4 the strip left of R1 in the strip row at y = 2.00 is ")
    assert line_ends(features, same_size=False) == []


@pytest.mark.parametrize("left, passes", [(0.0, True), (-0.01, False), (-1.0, False)])
def test_dummy_strip_space(left, passes):
    # The group's own space is 0.5 um, so a dummy further out than that fails
    problems = line_ends(strips_row([left, 1, 2, 3], ["", "R1", "R2", ""]))
    assert (problems == []) == passes, problems
    if not passes:
        assert "is 0.51 um away" in problems[0] or "is 1.50 um away" in problems[0]


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
@pytest.mark.parametrize("space, passes", [(0.8, True), (0.81, False)])
def test_widest_group_space_is_the_limit(order, space, passes):
    first, second = order
    lefts = [0.5 - space, 1.0, 1.5 + first, 2.0 + first + second, 2.5 + first + second + 0.5]
    problems = line_ends(strips_row(lefts, ["", "R1", "R2", "R1", ""]))
    assert (problems == []) == passes, problems


def test_nearest_strip_counts():
    # A far strip of the right size does not make up for a near one of the wrong size
    features = strips_row([-1.0, 0, 1, 2, 3], ["", "", "R1", "R2", ""], {1: {"width": 0.3}})
    problems = line_ends(features)
    assert len(problems) == 1 and "is 0.30 x 4.00 um" in problems[0]
    assert line_ends(strips_row([-1.0, 0, 1, 2, 3], ["", "", "R1", "R2", ""])) == []


def test_strip_of_another_group_is_no_dummy():
    features = strips_row([0, 1, 2, 3], ["", "R1", "R2", ""])
    features[3].device, features[3].group = "R9", "other"
    assert line_ends(features) == ["R4 the strip right of R2 in the strip row at y = 2.00 belongs to group other"]


def test_missing_dummy_names_both_ends():
    assert line_ends(strips_row([1, 2], ["R1", "R2"])) == [
        "R4 no dummy strip left of R1 in the strip row at y = 2.00",
        "R4 no dummy strip right of R2 in the strip row at y = 2.00"]


CAPS = Group("caps", "cmim", ["C1", "C2"])


def grid(skip=()):
    """A 4 x 4 grid of 5 um units at 7 um pitch whose middle 2 x 2 belongs to the group."""
    units = []
    for row in range(4):
        for column in range(4):
            if (row, column) in skip:
                continue
            box = db.DBox(7.0 * column, 7.0 * row, 7.0 * column + 5, 7.0 * row + 5)
            unit = Feature(db.Polygon(box.to_itype(0.001)), box)
            if row in (1, 2) and column in (1, 2):
                unit.device, unit.group = ("C1" if (row + column) % 2 else "C2"), CAPS.name
            units.append(unit)
    return units


@pytest.mark.parametrize("skip, problem", [
    ((), None),
    (((0, 0), (3, 3)), None),
    (((1, 0),), "R5 no dummy unit left of C2 in the unit row at y = 9.50"),
    (((2, 3),), "R5 no dummy unit right of C2 in the unit row at y = 16.50"),
    (((0, 2),), "R5 no dummy unit below C1 in the unit column at x = 16.50"),
    (((3, 1),), "R5 no dummy unit above C1 in the unit column at x = 9.50"),
])
def test_cmim_frame(skip, problem):
    problems, lines = rulecheck.check_cmim(None, grid(skip), CAPS)
    assert problems == ([problem] if problem else [])
    assert lines == "2 rows and 2 columns"


# Ring kind of a group

def devices_of(text):
    return rulecheck.parse_devices(".subckt cell A B C D\n" + text + ".ends\n")[0]


@pytest.mark.parametrize("kind, lines, wanted", [
    ("mos", "MM1 A B C D sg13_lv_nmos w=1u l=1u\nMM2 A B C D sg13_lv_nmos w=1u l=1u\n", "substrate"),
    ("mos", "MM1 A B C D rfnmos w=1u l=1u\nMM2 A B C D rfnmos w=1u l=1u\n", "substrate"),
    ("mos", "MM1 A B C D sg13_lv_pmos w=1u l=1u\nMM2 A B C D sg13_hv_pmos w=1u l=1u\n", "n-well"),
    ("rppd", "RM1 A B 1k $SUB=D $[rppd] w=1e-6 l=6e-6\nRM2 A B 1k $SUB=D $[rppd] w=1e-6 l=6e-6\n", "substrate"),
    ("cmim", "CM1 A B cap_cmim w=5u l=5u\nCM2 A B cap_cmim w=5u l=5u\n", "substrate"),
])
def test_ring_kind(kind, lines, wanted):
    assert rulecheck.ring_kind(Group("g", kind, ["M1", "M2"]), devices_of(lines))[0] == wanted


@pytest.mark.parametrize("kind, lines, word", [
    ("mos", "MM1 A B C D sg13_lv_nmos w=1u l=1u\nMM2 A B C D sg13_lv_pmos w=1u l=1u\n",
     "group g mixes nmos and pmos devices (M1 is sg13_lv_nmos, M2 is sg13_lv_pmos)"),
    ("mos", "MM1 A B C D sg13_lv_nmos w=1u l=1u\nMM2 A B C D mystery w=1u l=1u\n",
     "device M2 has the model 'mystery', which names neither nmos nor pmos"),
    ("rppd", "RM1 A B 1k $SUB=D $[rppd] w=1e-6 l=6e-6\nRM2 A B 1k $SUB=D $[rhigh] w=1e-6 l=6e-6\n",
     "device M2 is a rhigh, not a rppd device"),
    ("cmim", "CM1 A B cap_cmim w=5u l=5u\n", "device M2 is not in the schematic netlist"),
])
def test_ring_kind_refused(kind, lines, word):
    with pytest.raises(RulecheckError) as error:
        rulecheck.ring_kind(Group("g", kind, ["M1", "M2"]), devices_of(lines))
    assert word in str(error.value)


# Cells that declare a group, and cells without a layout

DECLARED = ["caparray_test", "mirror_test", "pair_cc_test", "pair_id_test", "quad_test", "resarray_test", "squarer"]


def test_declared_cells_of_the_project():
    assert rulecheck.declared_cells(ROOT / "cells") == DECLARED


def test_declared_cells_found_in_schematics(tmp_path):
    texts = {
        "plain": "S {}\n",                                  # no declaration
        "single": "S {*.matched pair mos M1 M2}\n",
        "later": "S {* a comment\n*.MATCHED pair mos M1 M2}\n",
        "garbled": "S {*.matchd pair mos M1 M2}\n",          # listed, so that its netlist fails
    }
    for name, text in texts.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / f"{name}.sch").write_text(text)
    (tmp_path / "plain" / "other.sch").write_text("S {*.matched pair mos M1 M2}\n")  # not the cell's schematic
    assert rulecheck.declared_cells(tmp_path) == ["garbled", "later", "single"]
    with pytest.raises(RulecheckError, match="no schematic under .* declares a matched group"):
        rulecheck.declared_cells(tmp_path / "plain")
    with pytest.raises(RulecheckError, match="no cells folder at"):
        rulecheck.declared_cells(tmp_path / "absent")


def squarer_netlist():
    netlist = ROOT / "build" / "netlist" / "squarer.cdl"
    if not netlist.is_file():
        pytest.fail(f"{netlist} missing, run 'make netlists' first")
    return netlist


ROW = "unbuilt:cell:squarer_layout           layout from the primitives not drawn yet\n"
OTHER = "squarer:spec:shift_4g2                no layout yet; met on the schematic\n"


def unbuilt_command(tmp_path, pending_text):
    pending = tmp_path / "pending"
    if pending_text is not None:
        pending.write_text(pending_text)
    return command("--layout", tmp_path / "{cell}.gds", "--netlist", squarer_netlist(), "--pending", pending, "squarer")


def test_unbuilt_cell_with_its_pending_row(tmp_path):
    result = unbuilt_command(tmp_path, "# open items\n" + OTHER + ROW)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == (f"rulecheck squarer: not judged, no layout {tmp_path}/squarer.gds, so its 4 declared groups "
                             f"(quad, tail, loads, coupling) are not checked; {tmp_path}/pending holds "
                             "unbuilt:cell:squarer_layout: layout from the primitives not drawn yet\n")


@pytest.mark.parametrize("text, word", [
    (OTHER, "squarer.gds not found, and {pending} holds no row unbuilt:cell:squarer_layout for the 4 groups declared "
            "(quad, tail, loads, coupling)"),
    ("", "holds no row unbuilt:cell:squarer_layout"),
    (ROW.replace("squarer_layout", "squarer_*"), "holds no row unbuilt:cell:squarer_layout"),
    (ROW.replace("squarer_layout", "other_layout"), "holds no row unbuilt:cell:squarer_layout"),
    (None, "no pending list at {pending}"),
    ("unbuilt cell squarer_layout layout not drawn yet\n", "{pending} line 1: 'unbuilt' is not a key"),
    (OTHER + "unbuilt:cell: layout not drawn yet\n", "{pending} line 2: 'unbuilt:cell:' is not a key"),
    (ROW + ROW, "{pending} line 2: the row unbuilt:cell:squarer_layout is listed twice"),
    ("unbuilt:cell:squarer_layout\n", "the row unbuilt:cell:squarer_layout needs its reason"),
    ("unbuilt:cell:squarer_layout   not drawn\n", "the row unbuilt:cell:squarer_layout needs its reason"),
])
def test_unbuilt_cell_fails(tmp_path, text, word):
    result = unbuilt_command(tmp_path, text)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("rulecheck squarer: ERROR, ")
    assert word.format(pending=tmp_path / "pending") in result.stdout


def test_unbuilt_cell_with_unreadable_pending(tmp_path):
    (tmp_path / "pending").write_bytes(b"unbuilt:cell:squarer_layout \xff\xfe not drawn yet\n")
    result = command("--layout", tmp_path / "{cell}.gds", "--netlist", squarer_netlist(),
                     "--pending", tmp_path / "pending", "squarer")
    assert result.returncode == 1 and "unreadable pending list" in result.stdout


def test_unbuilt_cell_with_a_garbled_declaration(tmp_path):
    # A pending row does not excuse declarations that cannot be read
    netlist = tmp_path / "squarer.cdl"
    netlist.write_text(squarer_netlist().read_text().replace("*.matched tail mos MR MT", "*.matched tail mos MR MX"))
    (tmp_path / "pending").write_text(ROW)
    result = command("--layout", tmp_path / "{cell}.gds", "--netlist", netlist, "--pending", tmp_path / "pending",
                     "squarer")
    assert result.returncode == 1
    assert result.stdout.startswith("rulecheck squarer: ERROR, group tail: device MX is not in the schematic netlist")


SQUARER_GROUPS = [
    "rulecheck squarer quad: pass, mos, 4 devices, 48 gates in 2 rows, substrate ring",
    "rulecheck squarer tail: pass, mos, 2 devices, 18 gates in 1 row, substrate ring",
    "rulecheck squarer loads: pass, rppd, 8 devices, 8 strips in 1 row, substrate ring",
    "rulecheck squarer coupling: pass, cmim, 8 devices, 8 units in 4 rows and 2 columns, substrate ring",
]


@pytest.mark.parametrize("row", [True, False])
def test_all_declared_cells(runs, tmp_path, row):
    # The squarer is judged in its own layout, whether or not the pending list still holds its layout row
    pending = (ROOT / "signoff" / "pending").read_text()
    if not row:
        pending = "".join(line for line in pending.splitlines(True) if not line.startswith("unbuilt:cell:squarer_layout"))
    (tmp_path / "pending").write_text(pending)
    result = command("--all", "--lvsdb", runs / "{cell}" / "{cell}" / "{cell}.lvsdb", "--pending", tmp_path / "pending")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[1].rstrip(":") for line in lines] == DECLARED[:-1] + ["squarer"] * 4
    assert all(" pass, " in line for line in lines), lines
    assert lines[-4:] == SQUARER_GROUPS


def test_all_without_a_pending_row_or_layout(runs, tmp_path):
    (tmp_path / "pending").write_text(OTHER)
    result = command("--all", "--layout", tmp_path / "{cell}.gds", "--lvsdb", runs / "{cell}" / "{cell}" / "{cell}.lvsdb",
                     "--pending", tmp_path / "pending")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith(f"rulecheck squarer: ERROR, layout {tmp_path}/squarer.gds not found")


def test_all_or_cells():
    assert command("--all", "pair_id_test").returncode == 2


def test_ring_deleted_fault(runs, tmp_path, patched_layout):
    # The sign-off fault ring_deleted: its patch applies to today's layout script, and the check flags the pair
    patched_layout("pair_id_test", "ring_deleted.patch")
    result = command("--layout", tmp_path / "{cell}.gds", "--lvsdb", runs / "{cell}" / "{cell}" / "{cell}.lvsdb",
                     "pair_id_test")
    assert result.returncode == 1 and "R1 no closed ring" in result.stdout, result.stdout


def test_squarer_quad_ring_deleted(runs, tmp_path, patched_layout):
    # The squarer's ring_deleted fault: with its ring gone the quad is no longer RF and the kit deck
    # pairs none of M1 to M4, so the check finds them by their labelled nets and flags the ring
    gds = patched_layout("squarer", "quad_ring_deleted.patch")
    lvs = klvs.run_cell("squarer", gds, ROOT / "build" / "netlist" / "squarer.cdl", tmp_path / "klvs")
    result = command("--layout", tmp_path / "{cell}.gds", "--lvsdb", tmp_path / "klvs" / "{cell}" / "{cell}.lvsdb",
                     "squarer")
    assert result.returncode == 1 and "R1 no closed ring" in result.stdout, (lvs, result.stdout)
