import subprocess
import sys
from pathlib import Path

import pytest

from cupel import pexcompare
from cupel.wiring import Wiring, WiringError, read_file

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pexcompare"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "cupel.pexcompare", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def table(stdout):
    rows = {}
    for line in stdout.splitlines():
        words = line.split()
        if words and words[0] in ("GP", "GN", "GR", "OUTP", "OUTN", "total"):
            rows[words[0]] = words[1:]
    return rows


def test_figures_by_hand():
    result = run(CASES / "kpex.spice", "--against", CASES / "magic.spice")
    assert result.returncode == 0, result.stdout
    assert table(result.stdout) == {
        "GP": ["80.000", "100.000", "0.800"],
        "GN": ["75.000", "100.000", "0.750"],
        "GR": ["45.000", "60.000", "0.750"],
        "OUTP": ["24.000", "30.000", "0.800"],
        "OUTN": ["27.000", "30.000", "0.900"],
        "total": ["201.012", "400.000", "0.503"],
    }
    assert "within nets     50.000     0.000" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("pexcompare: pass, kpex holds 201.01 fF, 0.5025 of magic's")


def test_half_just_kept():
    result = run(CASES / "kpex_half_kept.spice", "--against", CASES / "magic.spice")
    assert result.returncode == 0, result.stdout
    assert "0.5000 of magic's 400.00 fF" in result.stdout


# The kpex case also holds 50 fF between pieces of VSS, which must not count:
# with it the total would be 249.99 fF and pass
def test_half_just_missed():
    result = run(CASES / "kpex_under_half.spice", "--against", CASES / "magic.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == \
        "pexcompare: FAIL, kpex total 199.99 fF is under 0.5 of magic's 400.00 fF"


@pytest.mark.parametrize("second, first, word", [
    ("kpex_no_gr", "magic", "no capacitor on GR in the kpex netlist"),
    ("kpex", "magic_no_outn", "no capacitor on OUTN in the magic netlist"),
])
def test_missing_net_fails(second, first, word):
    result = run(CASES / f"{second}.spice", "--against", CASES / f"{first}.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("pexcompare: FAIL, ") and word in result.stdout, result.stdout


@pytest.mark.parametrize("second, first, word", [
    ("kpex_garbled", "magic", "capacitance '0.O121659f' is not a number"),
    ("kpex", "magic_other_cell", "has no subcircuit squarer"),
    ("kpex", "magic_within_only", "magic_within_only.spice holds no capacitance between nets"),
    ("absent", "magic", "absent.spice not found"),
    ("kpex", "absent", "absent.spice not found"),
])
def test_unreadable_input_fails(second, first, word):
    result = run(CASES / f"{second}.spice", "--against", CASES / f"{first}.spice")
    assert result.returncode == 1
    assert result.stdout.startswith("pexcompare: ERROR, ") and word in result.stdout, result.stdout


def test_labels_must_be_two():
    result = run(CASES / "kpex.spice", "--against", CASES / "magic.spice", "--labels", "kpex")
    assert result.returncode == 2


def wiring(pairs):
    found = Wiring("squarer")
    for (one, other), value in pairs:
        found.pairs_ff[tuple(sorted((one, other)))] = value
        for net in (one, other):
            found.total_ff[net] = found.total_ff.get(net, 0.0) + value
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_first_in_either_order(order):
    second = wiring([(("GP", "GN"), 22.0), (("GR", "VSS"), 53.0)][::order])
    first = wiring([(("GP", "GN"), 30.0), (("GR", "VSS"), 75.0)][::-order])
    rows = pexcompare.pair_differences(second, first)
    assert [row[0] for row in rows] == [("GR", "VSS"), ("GN", "GP")]
    assert rows[0][1:] == (53.0, 75.0)


def test_nets_named_by_one_extractor_are_lumped():
    second = wiring([(("\\$I1", "VSS"), 1.0), (("\\$I2", "VSS"), 2.0), (("GP", "VSS"), 5.0)])
    first = wiring([(("NET_0_09_16_905", "VSS"), 4.0), (("GP", "VSS"), 5.0)])
    rows = dict((row[0], row[1:]) for row in pexcompare.pair_differences(second, first))
    assert rows == {("(unmatched)", "VSS"): (3.0, 4.0), ("GP", "VSS"): (5.0, 5.0)}


def test_pairs_listed_from_the_files():
    result = run(CASES / "kpex.spice", "--against", CASES / "magic.spice", "--pairs", "3")
    lines = result.stdout.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("pair"))
    assert [line.split()[:2] for line in lines[start + 1:start + 4]] == \
        [["(unmatched)", "VSS"], ["GN", "VSS"], ["GR", "VSS"]]


def test_ratio_uses_the_wiring_reader():
    second, first = read_file(CASES / "kpex.spice"), read_file(CASES / "magic.spice")
    rows = {row[0]: row[1:] for row in pexcompare.net_rows(second, first)}
    assert rows["OUTN"][2] == pytest.approx(27.00000725726 / 30.0)


def test_planted_files_are_marked():
    clean = ("kpex", "magic", "kpex_half_kept", "split", "split_reversed")
    for path in sorted(CASES.glob("*.spice")):
        first = path.read_text().splitlines()[0]
        assert path.stem in clean or "deliberate test bug" in first, path.name


@pytest.mark.parametrize("name", ["split", "split_reversed"])
def test_layer_split_by_hand_in_either_order(name):
    split = pexcompare.layer_split(CASES / f"{name}.spice", "GP", "GN")
    assert split == pytest.approx({("TopMetal2", "TopMetal2"): 7.0, ("TopMetal1", "TopMetal1"): 4.0,
                                   ("MIM", "MIM"): 2.0, ("TopMetal2", "(net)"): 1.0})
    assert pexcompare.layer_split(CASES / f"{name}.spice", "GN", "GP")[("(net)", "TopMetal2")] == pytest.approx(1.0)


def test_layer_split_printed_largest_first():
    result = run(CASES / "split.spice", "--against", CASES / "magic.spice", "--split", "GP,GN")
    lines = result.stdout.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("GP layer"))
    assert [line.split() for line in lines[start + 1:start + 6]] == [
        ["TopMetal2", "TopMetal2", "7.000"], ["TopMetal1", "TopMetal1", "4.000"], ["MIM", "MIM", "2.000"],
        ["TopMetal2", "(net)", "1.000"], ["all", "14.000"]]


@pytest.mark.parametrize("name, word", [
    ("kpex_garbled", "capacitance '0.O121659f' is not a number"),
    ("absent", "absent.spice not found"),
    ("magic_other_cell", "has no subcircuit squarer"),
])
def test_layer_split_of_unreadable_input_fails(name, word):
    with pytest.raises(WiringError, match=word.replace("(", r"\(").replace(".", r"\.")):
        pexcompare.layer_split(CASES / f"{name}.spice", "GP", "GN")
