import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cupel import klvs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "klvs"
CELLS = ("ring_sub_test", "ring_nwell_test", "pair_cc_test", "quad_test", "mirror_test", "resarray_test",
         "caparray_test", "pair_id_test")

# Planted schematic netlists of pair_id_test and a word each verdict must hold
PLANTED = {
    "width": ("pair_id_test_width.cdl", "W=7"),
    "missing": ("pair_id_test_missing.cdl", "/- Mismatch"),
    "swap": ("pair_id_test_swap.cdl", "M1 Mismatch"),
    "gate_drain": ("pair_id_test_gate_drain.cdl", "names differ"),
    "sim": ("pair_id_test_sim.spice", "schematic netlist read as empty"),
}


def built(cell):
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    netlist = ROOT / "build" / "netlist" / f"{cell}.cdl"
    missing = [str(path) for path in (layout, netlist) if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing, run 'make netlists layouts' first")
    return layout, netlist


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Deck runs of the clean pair_id_test and every planted netlist, side by side."""
    base = tmp_path_factory.mktemp("klvs")
    layout, netlist = built("pair_id_test")
    jobs = {"clean": netlist} | {name: CASES / file for name, (file, _) in PLANTED.items()}

    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        failures = dict(zip(jobs, pool.map(
            lambda name: klvs.run_cell("pair_id_test", layout, jobs[name], base / name), jobs)))

    # Verdicts read on this thread
    verdicts = {}
    for name in jobs:
        verdicts[name] = failures[name] or klvs.cell_verdict("pair_id_test", base / name)
    return base, verdicts


def run_folder(base, name):
    return base / name / "pair_id_test"


def command(*arguments, env=None):
    return subprocess.run(
        [sys.executable, "-m", "cupel.klvs", *map(str, arguments)],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def environment(**changes):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


# Clean cells

def test_clean_cells_match(tmp_path):
    arguments = ["--run-dir", tmp_path]
    for cell in CELLS:
        layout, netlist = built(cell)
        arguments += ["--cell", cell, "--layout", layout, "--netlist", netlist]
    result = command(*arguments, env=environment())

    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(CELLS)
    for cell, line in zip(CELLS, lines):
        assert line.startswith(f"klvs {cell}: match, ")
        assert (tmp_path / cell / f"{cell}.lvsdb").is_file()
    assert lines[-1] == "klvs pair_id_test: match, 3 devices, 6 nets"


def test_clean_run_agrees(runs):
    base, verdicts = runs
    assert verdicts["clean"].passed, verdicts["clean"].line()
    assert klvs.read_log(run_folder(base, "clean") / "pair_id_test.log") == "match"


# Planted netlists

@pytest.mark.parametrize("name", PLANTED)
def test_planted_netlist_fails(runs, name):
    base, verdicts = runs
    verdict = verdicts[name]
    assert verdict.state == "mismatch", verdict.line()
    assert PLANTED[name][1] in verdict.line()

    # The deck must reach the same verdict in its own log
    assert klvs.read_log(run_folder(base, name) / "pair_id_test.log") == "mismatch"


def test_planted_files_are_marked():
    for path in sorted(CASES.iterdir()):
        first = path.read_text().splitlines()[0]
        assert "deliberate test bug" in first, path.name


# Internal nets labelled for the extractors, which the deck makes top-level pins

@pytest.fixture(scope="module")
def squarer_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("klvs_squarer")
    layout, netlist = built("squarer")
    renamed = base / "squarer_renamed.cdl"
    renamed.write_text(re.sub(r"\bGP\b", "GX", netlist.read_text()))
    jobs = {"clean": netlist, "renamed": renamed}
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        list(pool.map(lambda name: klvs.run_cell("squarer", layout, jobs[name], base / name), jobs))
    return {name: klvs.cell_verdict("squarer", base / name) for name in jobs}


def test_labelled_internal_nets_pass(squarer_runs):
    assert squarer_runs["clean"].line() == "klvs squarer: match, 20 devices, 12 nets"


def test_labelled_net_of_another_name_fails(squarer_runs):
    # The layout's GP pin then pairs with no schematic net of its name
    verdict = squarer_runs["renamed"]
    assert not verdict.passed
    assert "pin GP/- Match" in verdict.line()


# Missing inputs

def test_missing_layout(tmp_path):
    _, netlist = built("pair_id_test")
    verdict = klvs.check("pair_id_test", tmp_path / "absent.gds", netlist, tmp_path)
    assert verdict.state == "error"
    assert "absent.gds not found" in verdict.line()
    assert not (tmp_path / "pair_id_test").exists()


def test_missing_layout_exit_code(tmp_path):
    _, netlist = built("pair_id_test")
    result = command("--cell", "pair_id_test", "--layout", tmp_path / "absent.gds", "--netlist", netlist,
                     "--run-dir", tmp_path, env=environment())
    assert result.returncode == 1
    assert result.stdout.startswith("klvs pair_id_test: ERROR, ")


def test_missing_netlist(tmp_path):
    layout, _ = built("pair_id_test")
    verdict = klvs.check("pair_id_test", layout, tmp_path / "absent.cdl", tmp_path)
    assert verdict.state == "error"
    assert "absent.cdl not found" in verdict.line()


def test_missing_kit(tmp_path, monkeypatch):
    layout, netlist = built("pair_id_test")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    verdict = klvs.check("pair_id_test", layout, netlist, tmp_path)
    assert verdict.state == "error" and "PDK_ROOT" in verdict.line()

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    verdict = klvs.check("pair_id_test", layout, netlist, tmp_path)
    assert verdict.state == "error" and "not installed" in verdict.line()


def test_usage_errors(tmp_path):
    result = command("--cell", "a", "--cell", "b", "--layout", "a.gds", "--netlist", "a.cdl",
                     "--run-dir", tmp_path, env=environment())
    assert result.returncode == 2


# Verdict reader on its own

def test_garbled_lvsdb():
    verdict = klvs.read_verdict("ring_sub_test", CASES / "garbled.lvsdb", CASES / "false_match.log")
    assert verdict.state == "undecided"
    assert "unreadable lvsdb" in verdict.line()


def test_cut_cross_reference():
    verdict = klvs.read_verdict("ring_sub_test", CASES / "garbled_xref.lvsdb", CASES / "false_match.log")
    assert verdict.state == "undecided"
    assert "incomplete" in verdict.line()


@pytest.mark.parametrize("text", ["", "not an lvsdb\n"])
def test_lvsdb_without_comparison(tmp_path, text):
    path = tmp_path / "pair_id_test.lvsdb"
    path.write_text(text)
    assert klvs.read_lvsdb(path, "pair_id_test").state == "undecided"


def test_missing_lvsdb(tmp_path):
    verdict = klvs.read_verdict("pair_id_test", tmp_path / "pair_id_test.lvsdb", CASES / "false_match.log")
    assert verdict.state == "undecided"


def test_lvsdb_of_other_cell(runs):
    base, _ = runs
    verdict = klvs.read_lvsdb(run_folder(base, "clean") / "pair_id_test.lvsdb", "ring_sub_test")
    assert verdict.state == "undecided"


def test_log_without_verdict(runs):
    base, _ = runs
    verdict = klvs.read_verdict("pair_id_test", run_folder(base, "clean") / "pair_id_test.lvsdb",
                                CASES / "no_verdict.log")
    assert verdict.state == "undecided"
    assert "no single verdict" in verdict.line()


def test_log_with_both_lines(runs, tmp_path):
    base, _ = runs
    log = tmp_path / "pair_id_test.log"
    log.write_text(f"INFO : {klvs.MATCH_LINE}\n{klvs.MISMATCH_LINE}\n")
    verdict = klvs.read_verdict("pair_id_test", run_folder(base, "clean") / "pair_id_test.lvsdb", log)
    assert verdict.state == "undecided"


def test_log_claims_match(runs):
    base, _ = runs
    verdict = klvs.read_verdict("pair_id_test", run_folder(base, "width") / "pair_id_test.lvsdb",
                                CASES / "false_match.log")
    assert verdict.state == "undecided"
    assert "lvsdb says mismatch but log says match" in verdict.line()


def test_log_claims_mismatch(runs):
    base, _ = runs
    verdict = klvs.read_verdict("pair_id_test", run_folder(base, "clean") / "pair_id_test.lvsdb",
                                CASES / "false_mismatch.log")
    assert verdict.state == "undecided"
    assert "lvsdb says match but log says mismatch" in verdict.line()


def fake_deck(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_run_lvs.py"
    script.write_text(body)
    monkeypatch.setattr(klvs, "deck_script", lambda: script)


def test_stale_results_removed(runs, tmp_path, monkeypatch):
    base, _ = runs
    folder = tmp_path / "pair_id_test"
    folder.mkdir()
    for name in ("pair_id_test.lvsdb", "pair_id_test.log"):
        (folder / name).write_bytes((run_folder(base, "clean") / name).read_bytes())
    fake_deck(tmp_path, monkeypatch, "import sys\nsys.exit(0)\n")

    layout, netlist = built("pair_id_test")
    verdict = klvs.check("pair_id_test", layout, netlist, tmp_path)
    assert verdict.state == "undecided"
    assert "no lvsdb" in verdict.line()


def test_deck_exit_code(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "import sys\nprint('deck broke')\nsys.exit(3)\n")
    layout, netlist = built("pair_id_test")
    verdict = klvs.check("pair_id_test", layout, netlist, tmp_path)
    assert verdict.state == "error"
    assert "exited with 3" in verdict.line() and "deck broke" in verdict.line()


# The deck names its results after the layout file, so a copy under another
# name once read as a missing lvsdb.
def test_layout_under_another_name_matches(tmp_path):
    layout, netlist = built("ring_sub_test")
    renamed = tmp_path / "other_name.gds"
    renamed.write_bytes(layout.read_bytes())
    result = command("--run-dir", tmp_path / "runs", "--cell", "ring_sub_test", "--layout", renamed,
                     "--netlist", netlist, env=environment())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "klvs ring_sub_test: match" in result.stdout


def test_squarer_without_the_rfnmos_text_fails(tmp_path, patched_layout):
    # The patch keeps the quad's ring and drops its text, which only the kit deck sees
    gds = patched_layout("squarer", "rfnmos_text_removed.patch")

    netlist = ROOT / "build" / "netlist" / "squarer.cdl"
    assert klvs.run_cell("squarer", gds, netlist, tmp_path / "klvs") is None
    verdict = klvs.cell_verdict("squarer", tmp_path / "klvs")
    assert verdict.state == "mismatch", verdict
    assert any("rfmode" in problem for problem in verdict.problems), verdict.problems
