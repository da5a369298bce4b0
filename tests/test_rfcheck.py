from pathlib import Path

import pytest

from cupel import rfcheck

CASES = Path(__file__).parent / "cases" / "post" / "rfcheck"


def case(name):
    return CASES / f"{name}.spice"


# passing netlists

def test_clean_netlist_passes():
    assert rfcheck.check_file(case("clean")) == ["XM1", "XM2", "XM3", "XM4"]


def test_nested_quad_with_split_fingers_passes():
    passed = rfcheck.check_file(case("hierarchy"))
    assert passed == ["XQUAD.XM1A", "XQUAD.XM1B", "XQUAD.XM2", "XQUAD.XM3", "XQUAD.XM4"]


def test_devices_off_the_rf_nets_need_no_rfmode():
    text = case("clean").read_text()
    assert "XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 m=1\n" in text
    assert len(rfcheck.check_text(text)) == 4


# failing netlists

@pytest.mark.parametrize("name, words", [
    ("no_rfmode", "XM3 (gate GR) has no rfmode"),
    ("rfmode0", "XM2 (gate GN) has rfmode=0"),
    ("hierarchy_no_rfmode", "XQUAD.XM1B (gate GP) has no rfmode"),
    ("rfmode_word", "unparsed rfmode 'on'"),
    ("garbled", "subcircuit squarer has no .ends"),
])
def test_netlist_fails(name, words):
    with pytest.raises(rfcheck.RfcheckError, match=words.replace("(", r"\(").replace(")", r"\)")):
        rfcheck.check_file(case(name))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rfcheck.RfcheckError, match="not found"):
        rfcheck.check_file(tmp_path / "cells.spice")


def test_netlist_without_the_cell_fails():
    text = case("clean").read_text().replace("squarer", "other")
    with pytest.raises(rfcheck.RfcheckError, match="no subcircuit squarer"):
        rfcheck.check_text(text)


def test_netlist_without_rf_devices_fails():
    quad = ("XM1 ", "XM2 ", "XM3 ", "XM4 ")
    text = "\n".join(line for line in case("clean").read_text().splitlines() if not line.startswith(quad))
    with pytest.raises(rfcheck.RfcheckError, match="no sg13_lv_nmos in squarer has its gate on GP, GN, GR"):
        rfcheck.check_text(text)


def test_nmos_with_three_nets_fails():
    text = case("clean").read_text().replace("XM4 OUTP GR TAIL VSS", "XM4 OUTP GR TAIL")
    with pytest.raises(rfcheck.RfcheckError, match="has 3 nets, expected 4"):
        rfcheck.check_text(text)


# command line

def test_command_takes_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(case("clean").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rfcheck.main([]) == 0
    assert "4 devices" in capsys.readouterr().err


def test_command_fails_without_a_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rfcheck.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_fails_on_rfmode0(capsys):
    assert rfcheck.main([str(case("rfmode0"))]) == 1
    assert "FAIL" in capsys.readouterr().err
