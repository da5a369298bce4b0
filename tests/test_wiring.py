import subprocess
import sys
from pathlib import Path

import pytest

from cupel import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "cupel.wiring", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_clean_figures_by_hand():
    found = wiring.read_file(CASES / "clean.spice")
    assert found.total_ff == pytest.approx({"GP": 90.0, "GN": 91.0, "GR": 30.0, "OUTP": 50.0, "OUTN": 50.0,
                                            "VSS": 251.0})
    assert found.within_ff == pytest.approx({"GP": 5.0})
    assert wiring.problems(found) == []


def test_kpex_names_by_hand():
    found = wiring.read_file(CASES / "kpex_names.spice")
    assert found.total_ff == pytest.approx({"GP": 80.0, "GN": 75.0, "GR": 45.0, "OUTP": 24.0, "OUTN": 27.00000725726,
                                            "VSS": 151.0121659, "\\$I1": 0.01217315726}, rel=1e-12)
    assert found.within_ff == pytest.approx({"VSS": 50.0})
    assert found.pairs_ff[("GN", "GP")] == pytest.approx(20.0)
    assert found.between_ff() == pytest.approx(201.01217315726, rel=1e-12)
    assert found.capacitors == 12


def test_clean_command_line():
    result = run(CASES / "clean.spice")
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[:2] == ["wiring_gp_ff = 90.000", "wiring_gn_ff = 91.000"]
    assert result.stdout.splitlines()[-1].startswith("wiring: pass, 8 capacitors")


@pytest.mark.parametrize("name, word", [
    ("gp_over", "GP 150.01 fF over 150 fF"),
    ("gn_over", "GN 150.01 fF over 150 fF"),
    ("outp_over", "OUTP 100.01 fF over 100 fF"),
    ("outn_over", "OUTN 100.01 fF over 100 fF"),
    ("gp_heavy", "GP and GN differ by 2.01 % of the smaller"),
    ("gn_heavy", "GP and GN differ by 2.01 % of the smaller"),
    ("missing_gr", "no capacitor on GR"),
])
def test_limit_just_missed(name, word):
    result = run(CASES / f"{name}.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("wiring: FAIL, ") and word in result.stdout, result.stdout


def test_balance_just_kept():
    assert wiring.problems(wiring.read_file(CASES / "balance_edge.spice")) == []


@pytest.mark.parametrize("name, word", [
    ("garbled", "capacitance 'forty' is not a number"),
    ("short_line", "has no two nodes and a value"),
    ("no_cell", "has no subcircuit squarer"),
    ("no_caps", "holds no capacitor"),
    ("absent", "not found"),
])
def test_unreadable_input_fails(name, word):
    result = run(CASES / f"{name}.spice")
    assert result.returncode == 1
    assert result.stdout.startswith("wiring: ERROR, ") and word in result.stdout, result.stdout


def test_planted_files_are_marked():
    for path in sorted(CASES.glob("*.spice")):
        first = path.read_text().splitlines()[0]
        assert path.stem in ("clean", "balance_edge", "kpex_names") or "deliberate test bug" in first, path.name
