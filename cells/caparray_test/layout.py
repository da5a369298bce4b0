"""Two interleaved cap_cmim capacitors of four units each, dummy frame and substrate ring."""

import klayout.db as db

from cupel import capacitors, testcell


def build(layout):
    top = layout.create_cell("caparray_test")
    array, ports = capacitors.cmim_array(layout, unit=5.0, units=4, capacitors=2, pattern=["ABAB", "BABA"],
                                         frame=1, ring=True, name="caparray_test_array")
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    testcell.label_ports(layout, top, ports, {
        "TA": ("TopMetal1", "TA"), "BA": ("Metal5", "BA"), "TB": ("TopMetal1", "TB"), "BB": ("Metal5", "BB"),
        "VSS": ("Metal1", "RAIL")})
    return top


if __name__ == "__main__":
    testcell.main(build)
