"""Interdigitated nmos pair with two dummies a row end, inside a substrate ring."""

import klayout.db as db

from cupel import groups, testcell


def build(layout):
    top = layout.create_cell("pair_id_test")
    pair, ports = groups.pair(layout, "nmos", finger_width=2.0, length=1.0, fingers=4, dummies=2,
                               ring=True, name="pair_id_test_pair")
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))
    testcell.label_ports(layout, top, ports, {
        "D1": ("Metal2", "D1"), "D2": ("Metal2", "D2"), "G1": ("Metal1", "G1"), "G2": ("Metal1", "G2"),
        "S": ("Metal2", "S"), "VSS": ("Metal1", "RAIL")})
    return top


if __name__ == "__main__":
    testcell.main(build)
