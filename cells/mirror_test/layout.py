"""Diode-connected nmos mirror 1:4 in one row, two dummies a row end, inside a substrate ring."""

import klayout.db as db

from cupel import groups, testcell


def build(layout):
    top = layout.create_cell("mirror_test")
    mirror, ports = groups.mirror(layout, "nmos", unit_width=2.0, unit_length=1.0, ratio=4, dummies=2,
                                  ring=True, diode=True, name="mirror_test_mirror")
    top.insert(db.DCellInstArray(mirror.cell_index(), db.DTrans()))
    testcell.label_ports(layout, top, ports, {
        "IN": ("Metal2", "IN"), "OUT": ("Metal2", "OUT"), "VSS": ("Metal1", "RAIL")})
    return top


if __name__ == "__main__":
    testcell.main(build)
