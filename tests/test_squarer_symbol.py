import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "cells" / "squarer" / "squarer.sym"
NETLIST = ROOT / "build" / "netlist" / "squarer.spice"


def symbol_pins(text):
    return re.findall(r"^B 5 [-\d. ]+\{name=(\S+) dir=\w+\}", text, re.M)


def subcircuit_pins(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    if match is None:
        raise ValueError(f"no .subckt {cell}")
    return match.group(1).split()


def test_symbol_pins_follow_the_schematic():
    pins = symbol_pins(SYMBOL.read_text())
    assert pins == ["INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"]
    assert pins == subcircuit_pins(NETLIST.read_text(), "squarer")


def test_swapped_symbol_pins_are_seen():
    text = SYMBOL.read_text().replace("name=OUTP", "name=TMP").replace("name=OUTN", "name=OUTP")
    text = text.replace("name=TMP", "name=OUTN")
    assert symbol_pins(text) != subcircuit_pins(NETLIST.read_text(), "squarer")


def test_netlist_without_the_cell_fails():
    with pytest.raises(ValueError):
        subcircuit_pins(".subckt other A B\n.ends\n", "squarer")
