"""Two interleaved rppd resistors of four units each, one dummy a row end, in a substrate ring."""

import klayout.db as db

from cupel import resistors, testcell


def build(layout):
    top = layout.create_cell("resarray_test")
    array, ports = resistors.resistor_array(layout, width=1.0, length=6.0, units=4, pattern="ABABABAB",
                                            dummies=1, ring=True, name="resarray_test_array")
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    testcell.label_ports(layout, top, ports, {
        "A1": ("Metal1", "A1"), "A2": ("Metal1", "A2"), "B1": ("Metal1", "B1"), "B2": ("Metal1", "B2"),
        "VSS": ("Metal1", "RAIL")})
    return top


if __name__ == "__main__":
    testcell.main(build)
