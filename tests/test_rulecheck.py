import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from cupel import kit, klvs, rulecheck
from cupel.rulecheck import Feature, Group, RulecheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rulecheck"
CELLS = ("pair_id_test", "quad_test", "pair_cc_test", "mirror_test", "resarray_test", "caparray_test")

# Planted layouts: script, clean cell it damages, and a word the verdict must hold
PLANTED = {
    "mos_ring_removed": ("pair_id_test", "R1 no closed ring"),
    "mos_ring_gap": ("pair_id_test", "R1 no closed ring"),
    "mos_ring_bare_side": ("pair_id_test", "R2 substrate ring runs over 2 um without a contact"),
    "mos_dummy_left": ("pair_id_test", "R3 no dummy gate left of M1 "),
    "mos_dummy_right": ("pair_id_test", "R3 no dummy gate right of M2 "),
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


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Damaged copies of the clean layouts, one folder a case."""
    base = tmp_path_factory.mktemp("planted")

    # Every copy keeps its cell's file name, because the kit's deck names its
    # results after the layout file and cupel.klvs looks for them by cell name.

    def plant(name):
        cell = PLANTED[name][0]
        clean, _ = built(cell)
        target = base / name / f"{cell}.gds"
        result = subprocess.run([sys.executable, str(CASES / f"{name}.py"), str(clean), str(target)],
                                capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
        return result.returncode == 0 and target.is_file(), result.stderr

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        outcomes = dict(zip(PLANTED, pool.map(plant, PLANTED)))
    return base, outcomes


@pytest.fixture(scope="module")
def runs(tmp_path_factory, planted):
    """KLayout LVS of every clean cell, of the planted netlist with an extra device and of one damaged layout."""
    base = tmp_path_factory.mktemp("klvs")
    jobs = {cell: (cell, *built(cell)) for cell in CELLS}
    jobs["extra"] = ("pair_id_test", built("pair_id_test")[0], CASES / "pair_id_test_extra.cdl")
    jobs["fresh"] = ("pair_id_test", planted[0] / "mos_dummy_left" / "pair_id_test.gds", built("pair_id_test")[1])

    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        list(pool.map(lambda name: klvs.run_cell(*jobs[name], base / name), jobs))
    return base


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
def test_planted_layout_fails(runs, planted, name):
    base, outcomes = planted
    made, error = outcomes[name]
    assert made, error
    cell, word = PLANTED[name]
    _, netlist = built(cell)
    results = rulecheck.check_cell(cell, base / name / f"{cell}.gds", netlist, lvsdb(runs / cell, cell))
    lines = " | ".join(result.line() for result in results)
    assert not all(result.passed for result in results), lines
    assert word in lines


def test_dummy_removed_with_own_lvs_run(runs, planted):
    # The damaged layout no longer matches its schematic, and the check must still find the pair
    assert klvs.cell_verdict("pair_id_test", runs / "fresh").state == "mismatch"
    _, netlist = built("pair_id_test")
    results = rulecheck.check_cell("pair_id_test", planted[0] / "mos_dummy_left" / "pair_id_test.gds", netlist,
                                   lvsdb(runs / "fresh", "pair_id_test"))
    lines = [result.line() for result in results]
    assert len(lines) == 1 and lines[0].startswith("rulecheck pair_id_test pair: FAIL, R3 no dummy gate left of M1 in the "
                                                   "diffusion row ("), lines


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
