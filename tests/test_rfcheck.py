import re
from pathlib import Path

import pytest

from cupel import rfcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "post" / "rfcheck"
QUAD = rfcheck.read_quad(CASES / "sizes.toml")


def case(name):
    return CASES / f"{name}.spice"


def check(text):
    return rfcheck.check_text(text, quad=QUAD)


def fails(text, *words):
    with pytest.raises(rfcheck.RfcheckError) as error:
        check(text)
    for word in words:
        assert word in str(error.value)


def dropped(text, *names):
    """The netlist without the cards of the given names."""
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in ([name] for name in names))


# passing netlists

def test_clean_netlist_passes():
    assert rfcheck.check_file(case("clean"), quad=QUAD) == ["XM1", "XM2", "XM3", "XM4"]


def test_devices_off_the_rf_nets_need_no_rfmode():
    text = case("clean").read_text()
    assert "XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 m=1\n" in text
    assert len(check(text)) == 4


@pytest.mark.parametrize("name", ["extracted_rc", "extracted_kpex"])
def test_extracted_netlist_passes_by_gate_net(name):
    assert len(check(case(name).read_text())) == 16


def test_project_schematic_passes_with_the_project_sizes():
    netlist = ROOT / "build" / "netlist" / "squarer.spice"
    assert netlist.is_file(), "make netlists writes the squarer's netlist"
    assert rfcheck.check_file(netlist) == ["XM1", "XM2", "XM3", "XM4"]


def test_gate_net_before_its_suffix():
    assert rfcheck.net_name("GP__LABEL0XT0") == "GP"
    assert rfcheck.net_name("GR.P0.GATPOLY") == "GR"
    assert rfcheck.net_name("GN") == "GN"
    assert rfcheck.net_name("GPX") == "GPX"
    assert rfcheck.net_name("XQUAD.GP") == "XQUAD"


# failing schematic netlists

@pytest.mark.parametrize("name, words", [
    ("no_rfmode", ["XM3 (gate GR) has no rfmode"]),
    ("rfmode0", ["XM2 (gate GN) has rfmode=0"]),
    ("hierarchy_no_rfmode", ["XQUAD.XM1B (gate GP) has no rfmode"]),
    ("rfmode_word", ["unparsed rfmode 'on'"]),
    ("garbled", ["subcircuit squarer has no .ends"]),
    ("renamed_gr", ["XM3 (gate GQ) has no rfmode", "XM4 (gate GQ) has no rfmode", "on GR add up to 0 um"]),
])
def test_netlist_fails(name, words):
    fails(case(name).read_text(), *words)


def test_quad_with_one_device_split_under_new_names_fails():
    """XM1 is written as XM1a and XM1b while XM2 to XM4 keep their names, so M1 is not found by name."""
    fails(case("hierarchy").read_text(), "quad device M1 is missing")


def test_missing_quad_device_fails_by_name_and_width():
    fails(dropped(case("clean").read_text(), "XM4"), "quad device M4 is missing", "on GR add up to 40 um")


def test_quad_device_named_twice_fails():
    text = case("clean").read_text().replace("XMD1 TAIL VSS TAIL", "XM2 TAIL VSS TAIL")
    fails(text, "quad device M2 matches 2 cards")


def test_quad_device_of_another_model_fails():
    fails(case("clean").read_text().replace("XM2 OUTN GN TAIL VSS sg13_lv_nmos", "XM2 OUTN GN TAIL VSS sg13_hv_nmos"),
          "quad device M2 (XM2) is a sg13_hv_nmos", "on GN add up to 0 um")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rfcheck.RfcheckError, match="not found"):
        rfcheck.check_file(tmp_path / "cells.spice", quad=QUAD)


def test_netlist_without_the_cell_fails():
    with pytest.raises(rfcheck.RfcheckError, match="no subcircuit squarer"):
        check(case("clean").read_text().replace("squarer", "other"))


def test_netlist_without_rf_devices_fails():
    fails(dropped(case("clean").read_text(), "XM1", "XM2", "XM3", "XM4"),
          "no sg13_lv_nmos in the cell has its gate on GP, GN, GR")


def test_nmos_with_three_nets_fails():
    with pytest.raises(rfcheck.RfcheckError, match="has 3 nets, expected 4"):
        check(case("clean").read_text().replace("XM4 OUTP GR TAIL VSS", "XM4 OUTP GR TAIL"))


def test_unparsed_width_fails():
    fails(case("clean").read_text().replace("XM1 OUTN GP TAIL VSS sg13_lv_nmos w=40u", "XM1 OUTN GP TAIL VSS sg13_lv_nmos w=wide"),
          "XM1 has no width and multiplier that parse")


# failing extracted netlists, in both suffix forms

FORMS = {
    "extracted_rc": {"gr_fingers": ["X12", "X13", "X14", "X15"], "one_gr": "X9 ", "one_gp": "X3 "},
    "extracted_kpex": {"gr_fingers": ["X$13", "X$14", "X$15", "X$16"], "one_gr": "X$10 ", "one_gp": "X$4 "},
}


def finger_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


@pytest.mark.parametrize("name", FORMS)
def test_extracted_finger_without_rfmode_fails(name):
    text = case(name).read_text()
    line = finger_line(text, FORMS[name]["one_gr"])
    fails(text.replace(line, line.replace(" rfmode=1", "")), "has no rfmode")


@pytest.mark.parametrize("name", FORMS)
def test_extracted_quad_missing_half_of_gr_fails(name):
    fails(dropped(case(name).read_text(), *FORMS[name]["gr_fingers"]), "on GR add up to 40 um, the quad has 80 um")


@pytest.mark.parametrize("name", FORMS)
def test_extracted_gr_renamed_without_rfmode_fails(name):
    """The issue's case in extracted form, with GR's fingers on GQ and off the RF card."""
    lines = []
    for line in case(name).read_text().splitlines():
        words = line.split()
        if "sg13_lv_nmos" in words and rfcheck.net_name(words[2]) == "GR":
            words[2] = "GQ" + words[2][2:]
            words = [word for word in words if word != "rfmode=1"]
        lines.append(" ".join(words))
    fails("\n".join(lines), "on GR add up to 0 um")


@pytest.mark.parametrize("name", FORMS)
def test_extracted_extra_finger_on_gp_fails(name):
    text = case(name).read_text()
    line = finger_line(text, FORMS[name]["one_gp"])
    extra = "XEXTRA" + line[line.index(" "):]
    fails(text.replace(line, line + "\n" + extra), "on GP add up to 50 um, the quad has 40 um")


@pytest.mark.parametrize("width, passes", [
    ("10.0009u", True), ("9.9991u", True),
    ("10.0011u", False), ("9.9989u", False),
])
def test_width_just_inside_and_past_the_tolerance(width, passes):
    text = case("extracted_rc").read_text()
    line = finger_line(text, "X5 ")
    text = text.replace(line, line.replace("w=10u", f"w={width}"))
    if passes:
        assert len(check(text)) == 16
    else:
        fails(text, "on GN add up to")


# sizes file

@pytest.mark.parametrize("text, words", [
    (None, "not found"),
    ("[quad\n", "cannot be read"),
    ("[tail]\nratio = 8\n", "no [quad] table"),
    ('[quad]\nnames = ["M1", "M2", "M3"]\ndevice = "sg13_lv_nmos"\nw_um = 40\n', "4 distinct names"),
    ('[quad]\nnames = ["M1", "M2", "M3", "M3"]\ndevice = "sg13_lv_nmos"\nw_um = 40\n', "4 distinct names"),
    ('[quad]\nnames = ["M1", "M2", "M3", "M4"]\nw_um = 40\n', "no device"),
    ('[quad]\nnames = ["M1", "M2", "M3", "M4"]\ndevice = "sg13_lv_nmos"\nw_um = "40u"\n', "not a positive width"),
    ('[quad]\nnames = ["M1", "M2", "M3", "M4"]\ndevice = "sg13_lv_nmos"\nw_um = 0\n', "not a positive width"),
])
def test_bad_sizes_file_fails(tmp_path, text, words):
    path = tmp_path / "sizes.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rfcheck.RfcheckError, match=re.escape(words)):
        rfcheck.read_quad(path)


def test_project_sizes_give_the_quad():
    quad = rfcheck.read_quad()
    assert quad.names == ["M1", "M2", "M3", "M4"]
    assert quad.model == "sg13_lv_nmos"


# command line

def test_command_takes_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(case("clean").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rfcheck.main(["--sizes", str(CASES / "sizes.toml")]) == 0
    assert "4 devices" in capsys.readouterr().err


def test_command_fails_without_a_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rfcheck.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_fails_on_rfmode0(capsys):
    assert rfcheck.main([str(case("rfmode0")), "--sizes", str(CASES / "sizes.toml")]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_command_fails_on_the_case_netlist_with_the_project_sizes(capsys):
    """The cases hold a 40 um quad, the project's sizes a wider one."""
    assert rfcheck.main([str(case("clean"))]) == 1
    assert "add up to 40 um" in capsys.readouterr().err
