"""Substrate ring around one nmos."""

import klayout.db as db

from cupel import devices, rings, testcell


def build(layout):
    top = layout.create_cell("ring_sub_test")
    device, ports = devices.single(layout, "nmos", width=1.0, length=0.13, name="ring_sub_test_nmos")
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    inner = device.dbbox().enlarged(0.6, 0.6)
    ring = rings.substrate_ring(layout, inner, name="ring_sub_test_ring")
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    metal = rings.metal_box(inner, 0.36)
    ports["RING"] = db.DBox(metal.left, metal.bottom, metal.right, inner.bottom)
    testcell.label_ports(layout, top, ports, {
        "D": ("Metal1", "D"), "G": ("Metal1", "G"), "S": ("Metal1", "S"), "VSS": ("Metal1", "RING")})
    return top


if __name__ == "__main__":
    testcell.main(build)
