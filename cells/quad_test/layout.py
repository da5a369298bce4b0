"""Matched nmos quad on a common tail in two rows, two dummies a row end, inside a substrate ring."""

import klayout.db as db

from cupel import groups, testcell


def build(layout):
    top = layout.create_cell("quad_test")
    group, ports = groups.matched_group(layout, "nmos", finger_width=2.0, length=1.0,
                                        devices={"A": ("GP", "OUTN"), "B": ("GN", "OUTN"),
                                                 "C": ("GR", "OUTP"), "D": ("GR", "OUTP")},
                                        pattern=["ABCD", "DCBA"], source="TAIL", dummies=2, ring=True,
                                        name="quad_test_group")
    top.insert(db.DCellInstArray(group.cell_index(), db.DTrans()))
    testcell.label_ports(layout, top, ports, {
        "OUTN": ("Metal2", "OUTN"), "OUTP": ("Metal2", "OUTP"), "GP": ("Metal2", "GP"), "GN": ("Metal2", "GN"),
        "GR": ("Metal2", "GR"), "TAIL": ("Metal2", "TAIL"), "VSS": ("Metal1", "RAIL")})
    return top


if __name__ == "__main__":
    testcell.main(build)
