import tomllib
from pathlib import Path

import pytest

from cupel import fingers, rfcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "fingers"


def cards(text, name):
    return [line.split() for line in text.splitlines() if line.split()[:1] and line.split()[0].startswith(name + "_")]


def width_um(words):
    return fingers._number(dict(word.split("=", 1) for word in words if "=" in word)["w"]) * 1e6


# splitting

def test_three_fingers_become_three_cards():
    text, count = fingers.split_text((CASES / "three.spice").read_text())
    assert count == 3
    split = cards(text, "XM1")
    assert [words[0] for words in split] == ["XM1_1", "XM1_2", "XM1_3"]
    for words in split:
        assert words[1:6] == ["OUT", "IN", "TAIL", "VSS", "sg13_lv_nmos"]
        assert "l=1u" in words and "ng=1" in words and "m=1" in words and "rfmode=1" in words
    assert sum(width_um(words) for words in split) == pytest.approx(6, abs=1e-9)


def test_every_mos_card_is_split_and_the_rest_kept():
    source = (CASES / "three.spice").read_text()
    text, _ = fingers.split_text(source)
    assert len(cards(text, "XMT")) == 2 and all("l=0.5u" in words for words in cards(text, "XMT"))
    assert [words[0] for words in cards(text, "XMP")] == ["XMP_1"]
    assert "rfmode=1" not in " ".join(" ".join(words) for words in cards(text, "XMT"))
    for line in source.splitlines():
        if not line.startswith(("XM1 ", "XMT ", "XMP ")):
            assert line in text.splitlines()
    assert text.splitlines()[1] == ".subckt pair OUT IN TAIL BIAS VSS"


def test_widths_add_up_when_they_do_not_divide_evenly():
    text, _ = fingers.split_text(".subckt a D G S B\nXM1 D G S B sg13_lv_nmos w=10u l=1u ng=3\n.ends\n")
    assert sum(width_um(words) for words in cards(text, "XM1")) == pytest.approx(10, abs=1e-6)


def test_continuation_lines_are_joined():
    text, _ = fingers.split_text(".subckt a D G S B\nXM1 D G S B sg13_lv_nmos\n+ w=4u l=1u ng=2\n.ends\n")
    assert len(cards(text, "XM1")) == 2


def test_one_finger_is_the_least():
    fingers.split_text(".subckt a D G S B\nXM1 D G S B sg13_lv_nmos w=4u l=1u ng=1\n.ends\n")
    with pytest.raises(fingers.FingersError, match="ng=0"):
        fingers.split_text(".subckt a D G S B\nXM1 D G S B sg13_lv_nmos w=4u l=1u ng=0\n.ends\n")


# inputs that must fail

@pytest.mark.parametrize("name, reason", [
    ("no_ng", "has no ng"),
    ("half_ng", "ng=2.5, not a whole number"),
    ("garbled", "'rfmode' after the parameters"),
    ("empty", "is empty"),
])
def test_bad_case_fails(name, reason):
    with pytest.raises(fingers.FingersError, match=reason):
        fingers.split_text((CASES / f"{name}.spice").read_text(), name)


@pytest.mark.parametrize("card, reason", [
    ("XM1 D G S sg13_lv_nmos w=4u l=1u ng=2", "3 nets"),
    ("XM1 D G S B sg13_lv_nmos w=4u l=1u ng=2 m=2", "m=2"),
    ("XM1 D G S B sg13_lv_nmos w=4u l=1u ng=2 as=1p", "sets as"),
    ("XM1 D G S B sg13_lv_nmos w={wq} l=1u ng=2", "not a positive width"),
    ("XM1 D G S B sg13_lv_nmos w=4u ng=2", "has no l"),
    ("XM1 D G S B sg13_lv_nmos w=4u l=1u ng=2 rfmode=", "unparsed parameter"),
])
def test_bad_card_fails(card, reason):
    with pytest.raises(fingers.FingersError, match=reason):
        fingers.split_text(f".subckt a D G S B\n{card}\n.ends\n")


def test_netlist_without_a_subcircuit_or_a_mos_card_fails():
    with pytest.raises(fingers.FingersError, match="no .subckt"):
        fingers.split_text("XM1 D G S B sg13_lv_nmos w=4u l=1u ng=2\n")
    with pytest.raises(fingers.FingersError, match="no sg13_lv_nmos"):
        fingers.split_text(".subckt a A B\nR1 A B 1k\n.ends\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(fingers.FingersError, match="not found"):
        fingers.split_file(tmp_path / "none.spice", tmp_path / "out.spice")
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# redrawn finger width

def test_quad_keeps_its_width_and_dummies_their_finger_count():
    source = (".subckt a D G S B\nXM1 D GP S B sg13_lv_nmos w=120u l=1u ng=60 rfmode=1\n"
              "XMD1 S B S B sg13_lv_nmos w=4u l=1u ng=2 rfmode=1\nXMT S G B B sg13_lv_nmos w=32u l=1u ng=16\n.ends\n")
    text, _ = fingers.split_text(source, finger_um=10)
    assert len(cards(text, "XM1")) == 12 and all("w=10u" in words for words in cards(text, "XM1"))
    assert len(cards(text, "XMD1")) == 2 and all("w=10u" in words for words in cards(text, "XMD1"))
    assert len(cards(text, "XMT")) == 16 and all("w=2u" in words for words in cards(text, "XMT"))


def test_quad_width_must_hold_whole_fingers():
    with pytest.raises(fingers.FingersError, match="not a whole number of 7 um fingers"):
        fingers.split_text(".subckt a D G S B\nXM1 D GR S B sg13_lv_nmos w=120u l=1u ng=60 rfmode=1\n.ends\n",
                           finger_um=7)


# the rfmode rule on the split squarer

def project_split(tmp_path, finger_um=None):
    netlist = ROOT / "build" / "netlist" / "squarer.spice"
    assert netlist.is_file(), "make netlists writes the squarer's netlist"
    target = tmp_path / "squarer_fingers.spice"
    fingers.split_file(netlist, target, finger_um)
    return target


@pytest.mark.parametrize("finger_um", [None, 10])
def test_split_squarer_passes_the_rfmode_rule_by_gate_net(tmp_path, finger_um):
    quad = tomllib.loads((ROOT / "cells" / "squarer" / "sizes.toml").read_text())["quad"]
    count = quad["ng"] if finger_um is None else quad["w_um"] / finger_um
    passed = rfcheck.check_file(project_split(tmp_path, finger_um))
    assert len(passed) == 4 * count
    assert not set(passed) & {"XM1", "XM2", "XM3", "XM4"}


def test_a_finger_named_as_the_quad_device_trips_the_name_rule(tmp_path):
    # A first finger called XM1 makes the rule judge the quad by name, and M2 to M4 go missing
    text = project_split(tmp_path).read_text().replace("XM1_1 ", "XM1 ", 1)
    with pytest.raises(rfcheck.RfcheckError, match="quad device M2 is missing"):
        rfcheck.check_text(text)
