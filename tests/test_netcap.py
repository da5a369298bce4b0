import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netcap"
TECH = CASES / "tech.json"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "cupel.netcap", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def last_line(result):
    return result.stdout.splitlines()[-1]


# OUTP is a Metal1 bar of 10 x 2 um and a Metal2 bar of 5 x 1 um:
# 20 * 35.015 + 24 * 39.585 + 5 * 18.18 + 12 * 34.798 = 2158.816 aF
def test_field_by_hand():
    result = run(CASES / "bars.lvsdb", "--net", "OUTP", "--tech", TECH)
    assert result.returncode == 0, result.stdout
    rows = [line.split() for line in result.stdout.splitlines()[1:3]]
    assert rows == [["Metal1", "20.000", "24.00", "0.700", "0.950"], ["Metal2", "5.000", "12.00", "0.091", "0.418"]]
    assert last_line(result).startswith("netcap: OUTP to substrate 2.159 fF")


# OUTN faces OUTP over 10 um at 0.5 um, GR over 6 um at 1 um (28.735 aF/um, offset -0.057 um)
@pytest.mark.parametrize("net, other, figure", [
    ("OUTP", "OUTN", 10 * 28.735 / (0.5 - 0.057) / 1000),
    ("OUTN", "OUTP", 10 * 28.735 / (0.5 - 0.057) / 1000),
    ("OUTP", "GR", 6 * 28.735 / (1.0 - 0.057) / 1000),
    ("GR", "OUTP", 6 * 28.735 / (1.0 - 0.057) / 1000),
])
def test_sidewall_by_hand(net, other, figure):
    result = run(CASES / "bars.lvsdb", "--net", net, "--against", other, "--tech", TECH)
    assert result.returncode == 0, result.stdout
    assert last_line(result) == (f"netcap: {net} to {other} sidewall {figure:.3f} fF at the full coefficient, "
                                 f"{figure / 2:.3f} fF at half")


def test_shielded_edge_does_not_count():
    result = run(CASES / "bars.lvsdb", "--net", "OUTP", "--against", "TAIL", "--tech", TECH)
    assert result.returncode == 0, result.stdout
    assert last_line(result).startswith("netcap: OUTP to TAIL sidewall 0.000 fF")


def test_halo_drops_the_far_edge():
    result = run(CASES / "bars.lvsdb", "--net", "OUTP", "--against", "GR", "--tech", TECH, "--halo", "0.9")
    assert last_line(result).startswith("netcap: OUTP to GR sidewall 0.000 fF")


@pytest.mark.parametrize("lvsdb, tech, net, word", [
    ("absent.lvsdb", "tech.json", "OUTP", "absent.lvsdb not found"),
    ("truncated.lvsdb", "tech.json", "OUTP", "truncated.lvsdb is unreadable"),
    ("not_lvsdb.lvsdb", "tech.json", "OUTP", "not_lvsdb.lvsdb has no circuit squarer"),
    ("kit_names.lvsdb", "tech.json", "OUTP", "so it is not from kpex's deck"),
    ("bars.lvsdb", "absent.json", "OUTP", "absent.json not found"),
    ("bars.lvsdb", "tech_garbled.json", "OUTP", "has no capacitance table (JSONDecodeError"),
    ("bars.lvsdb", "tech_no_row.json", "OUTP", "no substrate or sidewall row for TopMetal2"),
    ("bars.lvsdb", "tech_string.json", "OUTP", "TopMetal2 sidewall capacitance is '227.323', not a number"),
    ("bars.lvsdb", "tech.json", "INP", "no net INP in circuit squarer"),
    ("bars.lvsdb", "tech.json", "IBIAS", "net IBIAS has no shapes on any wiring layer"),
])
def test_unreadable_input_fails(lvsdb, tech, net, word):
    result = run(CASES / lvsdb, "--net", net, "--tech", CASES / tech)
    assert result.returncode == 1
    assert result.stdout.startswith("netcap: ERROR, ") and word in result.stdout, result.stdout


def test_missing_second_net_fails():
    result = run(CASES / "bars.lvsdb", "--net", "OUTP", "--against", "INN", "--tech", TECH)
    assert result.returncode == 1
    assert result.stdout.startswith("netcap: ERROR, no net INN")


def test_planted_files_are_marked():
    for path in sorted(CASES.glob("*.*")):
        if path.stem in ("bars", "tech", "make_cases"):
            continue
        assert "deliberate test bug" in path.read_text()[:300], path.name
