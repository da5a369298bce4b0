"""Common-centroid nmos pair in two rows, two dummies a row end, inside a substrate ring."""

import klayout.db as db

from cupel import groups, testcell


def build(layout):
    top = layout.create_cell("pair_cc_test")
    group, ports = groups.matched_group(layout, "nmos", finger_width=2.0, length=1.0,
                                        devices={"A": ("G1", "D1"), "B": ("G2", "D2")},
                                        pattern=["ABBA", "BAAB"], source="S", dummies=2, ring=True,
                                        name="pair_cc_test_group")
    top.insert(db.DCellInstArray(group.cell_index(), db.DTrans()))
    testcell.label_ports(layout, top, ports, {
        "D1": ("Metal2", "D1"), "D2": ("Metal2", "D2"), "G1": ("Metal2", "G1"), "G2": ("Metal2", "G2"),
        "S": ("Metal2", "S"), "VSS": ("Metal1", "RAIL")})
    return top


if __name__ == "__main__":
    testcell.main(build)
