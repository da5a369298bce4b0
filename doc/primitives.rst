Primitives
==========

Every primitive is a Python function in ``cupel`` that takes a ``klayout.db``
layout and returns a new cell. The generators place the kit's SG13_dev PCells
(``sg13_lv_nmos``, ``sg13_lv_pmos``) and draw the rest themselves: gate bars,
Metal1 and Metal2 wiring, taps, rings and pin labels. The PCell library is loaded
from the kit's own Python folders under ``PDK_ROOT``, and layer numbers come from
the kit's layer properties file (``sg13g2.lyp``), so no layer is typed in by hand.
All dimensions are in um on a 5 nm grid.

Each primitive has a test cell in ``cells/`` with a layout script and an xschem
schematic. ``make`` builds both, and ``signoff/primitives.toml`` takes every test
cell through the kit's DRC, LVS (Magic and Netgen) and extraction. ``make klvs``
also runs the kit's KLayout LVS deck on each test cell (see below).


Guard rings
-----------

``rings.substrate_ring(layout, inner, width, pitch)`` draws a closed ptap ring
whose inner Activ edge is the box ``inner``. The band of ``width`` carries Activ,
Metal1 and one row of contacts at ``pitch``, and pSD covers the Activ by 30 nm
on both edges. ``rings.nwell_ring(layout, inner, width, pitch, well_overlap)``
draws the same band as an ntap inside an NWell, which fills the ring and
everything inside it and extends ``well_overlap`` past the outer edge. The
ring's Metal1 is the rail, and the caller labels it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Least value
   * - ``width``
     - 0.36 um
     - 0.30 um (contact plus its Activ enclosure on both sides)
   * - ``pitch``
     - 0.36 um
     - 0.34 um (contact plus contact space)
   * - ``well_overlap``
     - 0.30 um
     - 0.24 um (NW.e)

The contact rows on the top and bottom run corner to corner, and the side
columns stop one contact space short of them, so the corners never violate the
contact spacing whatever the box size is.


Interdigitated pair
-------------------

``groups.pair(layout, device, finger_width, length, fingers, dummies, ring)``
draws a differential pair of ``sg13_lv_nmos`` or ``sg13_lv_pmos`` in one
diffusion row with the pattern ABAB. It is one case of the matched-group
generator (see Matched groups), which also gives the common-centroid pair, the
squarer's quad and the ratioed mirror. Each unit of A or B is two fingers with
its drain in the middle, so neighbouring units share a source strip. Drain and
source buses run along the row on Metal2, and every unit's gates are joined by
a contacted poly bar and taken to a Metal2 gate track, A above the row and B
below it. With ``ring=True`` a substrate ring (nmos) or n-well ring (pmos)
surrounds the row 0.6 um away, and the dummy gate bars are strapped to it in
Metal1.

.. list-table:: Ports returned by ``groups.pair``
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - D1, D2
     - Metal2
     - drains of A and B
   * - G1, G2
     - Metal1
     - gates of A and B
   * - S
     - Metal2
     - common source
   * - RAIL
     - Metal1
     - the ring, and the dummy gates


Dummies in LVS
--------------

The dummies sit at the row ends in the same diffusion as the pair, so each
dummy's source and drain strips are the pair's outermost source strip and the
row-end strip, both on S. Their gates are on the rail, so they are always off.
We keep them in the schematic as real devices (MD1 and MD2 in
``pair_id_test``, gate on VSS, drain and source on S) and do not move them to a
diffusion of their own with every terminal on the rail. The reason is matching:
a dummy only does its job when its diffusion continues the row, so the outer
fingers of A and B see the same neighbours as the inner ones. A dummy on its own
island would need a diffusion break next to the pair, which is exactly the edge
effect (stress and etch) that the dummy is there to move away. The cost is that
the dummies load S with their junction and gate overlap capacitance, and the
schematic shows that load where a simulation can see it.

Magic and Netgen keep the two dummies as two devices. The kit's KLayout deck
merges them into one device of twice the width, because they are in parallel
(the same three nets), and it merges the two schematic dummies the same way,
so both LVS runs match.


Test cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - ``ring_sub_test``
     - one ``sg13_lv_nmos`` (W = 1 um, L = 0.13 um) in a substrate ring
     - D, G, S, VSS (the ring)
   * - ``ring_nwell_test``
     - one ``sg13_lv_pmos`` (W = 1 um, L = 0.13 um) in an n-well ring
     - D, G, S, VDD (the ring)
   * - ``pair_id_test``
     - nmos pair, 4 fingers of 2 um x 1 um a device, 2 dummies a row end,
       substrate ring
     - D1, D2, G1, G2, S, VSS (the ring)
   * - ``pair_cc_test``
     - common-centroid nmos pair, ABBA over BAAB, 8 fingers of 2 um x 1 um a
       device, substrate ring
     - D1, D2, G1, G2, S, VSS
   * - ``quad_test``
     - the squarer's quad M1 to M4, ABCD over DCBA, 4 fingers of 2 um x 1 um
       a device, substrate ring
     - OUTN, OUTP, GP, GN, GR, TAIL, VSS
   * - ``mirror_test``
     - nmos mirror 1:4 from units of two 2 um x 1 um fingers, BBABB, substrate
       ring
     - IN, OUT, VSS
   * - ``resarray_test``
     - two rppd resistors of four units (w = 1 um, l = 6 um) in the pattern
       ABABABAB, one dummy strip a row end, substrate ring
     - A1, A2, B1, B2, VSS
   * - ``caparray_test``
     - two cap_cmim capacitors of four 5 um units, interleaved, a frame of
       dummy units, substrate ring
     - TA, BA, TB, BB, VSS

The ring test cells are judged by DRC, LVS and extraction only, and have no
bench. Every other cell has a bench and a hand calculation, described in the
notes on the pair offset, the quad offset, the mirror ratio, the resistor array
and the capacitor array. The MOS groups and the resistor array are extracted
with wiring resistance as well as capacitance (``parasitics = "rc"``), because
their offset and ratio rows read the difference in wiring between two devices.
The capacitor array keeps capacitance only. The matched-group generator is described in its own
note, and so is the rule check that looks for the ring and the dummies of every
matched group.


KLayout LVS
-----------

The kit's KLayout LVS deck (``run_lvs.py`` in deep mode) reads MOS devices
from an ``M`` line only. xschem writes ``XM1 ... sg13_lv_nmos`` for simulation,
which the deck's reader takes as a call of an unknown subcircuit, so its
schematic circuit comes out empty and the comparison fails. ``make`` therefore
writes a second netlist of each test cell with xschem's LVS format
(``build/netlist/CELL.cdl``), and the deck compares against that one.

The deck exits with code 0 even when the netlists differ, so its exit code
says nothing about the result. ``cupel.klvs`` reads the verdict from the
deck's database (``CELL.lvsdb``) and from its log, fails unless both say
that the netlists match, and fails when either one is missing.
