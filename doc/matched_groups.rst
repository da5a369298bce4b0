Matched groups
==============

A matched group is a set of MOS devices of one type and size that share a
source net and are cut into units, which are laid out in one or two diffusion
rows in a pattern we choose. ``groups.matched_group`` draws it, and the
interdigitated pair, the common-centroid pair, the squarer's quad and the
ratioed mirror are all cases of it.

A unit is two fingers with the drain strip in the middle, so its two outer
strips are source. Neighbouring units share a source strip, and a whole row,
dummies included, is one kit PCell (``sg13_lv_nmos`` or ``sg13_lv_pmos``) with
2 x (units + dummies) gates. The dummies sit at both ends of every row in the
same continuous diffusion. Their gates are on the rail and their strips on the
source net, so they are off and carry no current, and every finger of a device
sees the same neighbours.


Patterns
--------

The pattern gives one or two rows of device names, one name per unit, and
with two rows the first row is the upper one. A row is a string when every
name is one letter (``"ABBA"``) or a list of names (``["M1", "M2"]``).

.. list-table::
   :header-rows: 1

   * - Group
     - Pattern
     - Devices
   * - interdigitated pair
     - ``"ABAB"``
     - A, B
   * - common-centroid pair
     - ``["ABBA", "BAAB"]``
     - A, B
   * - squarer quad
     - ``["ABCD", "DCBA"]``
     - A, B, C, D
   * - mirror 1:4
     - ``"BBABB"``
     - A (reference), B (output)

The generator does not ask for equal unit counts, so a ratioed group such as
the mirror is written the same way as a pair. Where devices are meant to
match, the pattern has to give them equal counts and a common centroid, and
the generator leaves that to the caller.


Wiring
------

Every net has horizontal tracks on Metal2 and every vertical connection is on
Metal1, so wires of different nets only ever cross on different metals and no
third metal is needed however many nets the group has.

Drain and source buses run along each row over the diffusion, one Metal2 bus
for each drain net in that row plus one for the source, with the source in the
middle. Every strip reaches its own bus through a Via1. Buses are 0.29 um wide
and 0.21 um apart, so a row with n buses needs a finger width of at least
0.5 n - 0.21 um. The generator refuses a smaller finger width.

.. list-table::
   :header-rows: 1

   * - Buses in a row
     - Least finger width
   * - 2
     - 0.79 um
   * - 3
     - 1.29 um
   * - 4
     - 1.79 um

The two gates of a unit are joined by a short contacted poly bar one poly space
beyond the gate ends, and a Metal1 riser takes it out to the Metal2 track of its
gate net. Gate tracks are stacked outward at a 0.50 um pitch. In a group of two
rows, the upper row contacts its gates above itself and the lower row below
itself, so nothing but the gate end caps lies between the rows, which sit
0.54 um apart. A single row puts its first, third and further gate nets above
and the others below (G1 above and G2 below in a pair).

Nets with more than one track (a drain in both rows, a gate above and below,
or the gate and drain of a diode-connected device) are joined by vertical
Metal1 straps beside the rows, 0.51 um apart and alternating left and right.

The dummy gates of each row end have their own contacted bar on the outer
side. With a ring, a Metal1 strap takes each bar straight into the ring.
Without a ring, the bars reach one more Metal2 track, the outermost, and
those tracks are strapped together like any other net, so the dummies of both
ends and of both rows are one rail net in either case.

Any net named ``RAIL`` belongs to the rail. The mirror uses this for its
sources: with a ring, each RAIL bus is carried out to both sides of the ring
and dropped onto it through a Via1.

With ``ring=True`` a substrate ring (nmos) or an n-well ring (pmos) from
``cupel.rings`` is drawn ``ring_space`` outside everything else, 0.36 um wide.
Two pmos rows without a ring get one n-well that covers both.


Parameters and ports
--------------------

.. list-table:: ``groups.matched_group``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``device``
     - ``"nmos"``
     - ``nmos`` or ``pmos`` (``sg13_lv_nmos``, ``sg13_lv_pmos``)
   * - ``finger_width``, ``length``
     - 2.0, 1.0 um
     - finger width and gate length
   * - ``devices``
     -
     - ``{name: (gate_net, drain_net)}``
   * - ``pattern``
     -
     - one or two rows of names, one a unit
   * - ``source``
     - ``"S"``
     - the source net of every device, ``"RAIL"`` to tie it to the rail
   * - ``dummies``
     - 2
     - dummy gates at each row end
   * - ``ring``
     - ``True``
     - draw the guard ring
   * - ``ring_space``
     - 0.6 um
     - from the group to the ring's inner edge, at least 0.22 um

The generator fails with a ``DeviceError`` that names the problem for an
unknown device type, a pattern naming a device that does not exist, a device
with no unit, more than two rows, an empty row, a negative dummy count, a
drain on the source net, a finger width too small for the buses, and a length
below the kit's minimum. It checks everything before it creates a cell, so a
rejected call leaves the layout as it was.

.. list-table:: Ports returned by ``matched_group``
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - every gate, drain and source net by name
     - Metal2
     - that net's first track
   * - RAIL
     - Metal1
     - the ring's lower side, or without a ring the left dummy bar of the
       upper row (a source strip when the source is RAIL and there are no
       dummies)

RAIL is missing only when there is neither a ring nor a dummy nor a RAIL net.
``groups.pair`` keeps its own ports: D1, D2 and S on Metal2, and G1 and G2 on
Metal1 at the first gate bar of A and of B.


Current mirror
--------------

``groups.mirror(layout, device, unit_width, unit_length, ratio, dummies, ring,
diode=True)`` is one row with a reference A of one unit and an output B of
``ratio`` units, split around A with the larger half on the right (1:4 gives
``BBABB``, 1:3 gives ``BABB``). Both devices share the gate net, and their
sources are on the rail, which for an nmos mirror in its ring is VSS. With
``diode=True`` the reference's gate track and drain bus are one net (IN),
joined by a strap. The ratio must be a whole number of at least 1.

.. list-table:: Ports returned by ``mirror``
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - IN
     - Metal2
     - reference drain, and the gates when ``diode=True``
   * - OUT
     - Metal2
     - output drain
   * - G
     - Metal2
     - gates, only when ``diode=False``
   * - RAIL
     - Metal1
     - sources, dummies and the ring


Test cells
----------

All three are ``sg13_lv_nmos`` with a finger width of 2 um, L = 1 um, two
dummies at each row end and a substrate ring. Each dummy pair of a row end is a
device of its own in the schematic (W = 4 um, ng = 2, gate on VSS, drain and
source on the source net), MD1 to MD4 in the two-row cells and MD1 and MD2 in
``mirror_test``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pattern
     - Devices
     - Ports
   * - ``pair_cc_test``
     - ``ABBA`` over ``BAAB``
     - M1 (A): G1, D1. M2 (B): G2, D2. Source S. W = 16 um, 8 fingers each.
     - D1, D2, G1, G2, S, VSS
   * - ``quad_test``
     - ``ABCD`` over ``DCBA``
     - M1 (A): GP, OUTN. M2 (B): GN, OUTN. M3 (C) and M4 (D): GR, OUTP.
       Source TAIL. W = 8 um, 4 fingers each.
     - OUTN, OUTP, GP, GN, GR, TAIL, VSS
   * - ``mirror_test``
     - ``BBABB``
     - M1 (A, reference): IN, IN. M2 (B, output): IN, OUT. Source VSS.
       M1 W = 4 um in 2 fingers, M2 W = 16 um in 8.
     - IN, OUT, VSS

VSS is the ring and the dummy gates in every cell. In ``mirror_test`` the
source is VSS too, so its dummies have every terminal on VSS. Each cell must be
clean in the kit's DRC, match its schematic in LVS (Magic and Netgen) and in
the kit's KLayout deck, and extract.

The tests in ``tests/test_groups.py`` and ``tests/test_mirror.py`` read the
wiring back from the geometry. They extract the nets of poly, contacts,
Metal1, Via1 and Metal2, and check that every gate and every strip of every
row is on the net that the pattern gives it, with the port boxes (or, in the
test cells, the pin labels) naming the nets. Diffusion is left out of that
extraction so that source and drain stay apart.
