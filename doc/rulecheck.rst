Matched-group layout check
==========================

A matched pair or array only matches as well as its surroundings. Two things
that DRC and LVS never look at decide much of that: a contacted guard ring that
holds the substrate or well around the whole group at one potential, and dummies
at the ends of every row, so that the outer units see the same neighbours as
the inner ones. ``cupel.rulecheck`` checks both on the GDS of every cell that
declares a matched group::

    python3 -m cupel.rulecheck pair_id_test quad_test ...

It prints one line per group and exits with 1 when any group fails or any cell
cannot be checked. ``make rulecheck`` runs it after ``make klvs`` as
``python3 -m cupel.rulecheck --all``, which takes the cells from the schematics
(see Which cells are checked).


Declaring a group
-----------------

A group is declared once, in the schematic's global SPICE property (the
``S {...}`` line of the ``.sch``), as a netlist comment that xschem copies into
both netlists::

    *.matched NAME KIND DEVICE DEVICE ...

KIND is ``mos``, ``rppd`` or ``cmim``, and the devices are the xschem instance
names of the matched devices, without the dummies. ``pair_id_test`` declares
``*.matched pair mos M1 M2``. A group needs at least two devices, a device may
belong to one group only, and a cell may declare several groups. The check
reads the declarations from the LVS netlist ``build/netlist/CELL.cdl``.


What the check reads
--------------------

.. list-table::
   :header-rows: 1

   * - Input
     - Default path
     - Used for
   * - LVS netlist
     - ``build/netlist/CELL.cdl``
     - the declarations, and the device lines to trace combined devices
   * - KLayout LVS database
     - ``build/klvs/CELL/CELL.lvsdb``
     - where each declared device sits in the layout
   * - layout
     - ``build/gds/CELL.gds``
     - every rule

``--layout``, ``--netlist`` and ``--lvsdb`` take other paths, with ``{cell}``
standing for the cell name.


Which cells are checked
-----------------------

With ``--all`` the check takes every cell whose schematic
``cells/CELL/CELL.sch`` holds a declaration, so no list of cells is kept by
hand. Any ``*.match`` text counts, in any case, so that a misspelt declaration
such as ``*.matchd`` puts the cell on the list and then fails on its netlist
rather than drop the cell. ``--cells-dir`` names another folder.

A declared cell must have a layout. When ``build/gds/CELL.gds`` does not
exist, the check still reads the cell's declarations and device models from
its netlist, and then looks in ``signoff/pending`` for the row
``unbuilt:cell:CELL_layout``. If the row is there the cell is not judged, and
the check says so on one line with the row's reason, without failing::

    rulecheck squarer: not judged, no layout build/gds/squarer.gds, so its 4 declared groups (quad, tail, loads, coupling) are not checked; signoff/pending holds unbuilt:cell:squarer_layout: layout from the primitives not drawn yet; ...

Without the row, the cell fails. The pending list is read the way sign-off
reads it: one row a line, a key ``NAME:CHECK`` or ``NAME:CHECK:ITEM``, then the
reason, with blank lines and ``#`` comments skipped. A missing or unreadable
list, a line whose first word is not such a key, a row listed twice, and a
layout row whose reason has fewer than three words all fail the cell. Only the
exact key counts, so ``unbuilt:cell:*`` does not excuse a missing layout.
``--pending`` names another list. The row is read only for a cell without a
layout. Once the squarer's layout is drawn it is judged like the test cells,
whether or not the row is still there.


Finding the devices
-------------------

We never go by cell names. The lvsdb written by ``python3 -m cupel.klvs``
holds the cross-reference of the kit's KLayout LVS run, which pairs every
schematic device (``M1``) with a layout device. The layout side keeps the
terminal shapes of the device and of every finger or unit that KLayout combined
into it, with their positions. For each declared device we collect these
shapes, one placed part per finger, strip or plate.

KLayout also combines devices in the schematic. The parallel devices M3 and M4
of ``quad_test`` become one device named M3, and the four series units
RA1 to RA4 of ``resarray_test`` become one. A declared name that is missing from
the comparison is therefore traced through the device lines of the netlist,
combining parallel devices of one model and two-terminal devices in series
through a net that no other terminal and no pin touches, and the device that
survives in the comparison stands for it.

The placed parts are then looked up in the GDS, flattened from the top cell:

.. list-table::
   :header-rows: 1

   * - Kind
     - Part in the GDS
   * - mos
     - a gate, GatPoly AND Activ
   * - rppd
     - a strip, PolyRes AND pSD AND SalBlock without nSD, touching its GatPoly heads
   * - cmim
     - a unit, a MIM island over Metal5 and under TopMetal1

Every part the lvsdb places must be found in the GDS and lie within the
device's terminal shapes. If not, the lvsdb does not belong to this GDS and the
check stops with an error rather than judge the wrong shapes.

The dummies and the ring are read from the GDS alone, never from LVS. The
kit's deck combines the dummies of a row into one device, and a layout with a
dummy missing no longer matches its schematic, so LVS cannot tell us which
dummies are there. A mismatching lvsdb is still usable as long as it pairs the
declared devices (see the planted case with its own LVS run below).

A layout can also fail LVS so badly that the comparison pairs none of a group's
devices. The squarer's quad drawn without its ``rfnmos`` ring is such a case:
the deck extracts M1 to M4 as plain nmos, which the schematic's rfnmos devices
do not pair with, and with the devices unpaired the nets stay unpaired too. A
declared device that the lvsdb pairs with nothing is then looked for by the
names of its nets, which the labels on the layout give. An unpaired layout
device of the group's kind stands for it when its nets carry the same names:
for a MOS device the gate, and the source and drain in either order; for a
resistor its two ends in either order; for a capacitor its top and bottom
plates. The bulk or substrate terminal is not compared. A device with a
compared terminal on an unnamed net (such as ``$7``) stays unfound, and so does
the extra device of ``pair_id_test_extra.cdl``, whose nets no layout device
carries.


Rules
-----

Every group must meet R1 and R2, and the rule of its kind.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Rule
     - Statement
   * - R1
     - A tap ring, whose Activ AND Metal1 form one closed loop (a polygon with
       a hole), encloses every part of the group. A substrate ring is Activ
       with pSD outside NWell, an n-well ring is Activ in NWell without pSD,
       and Activ under GatPoly never counts. The innermost such ring must be of
       the kind the group needs: an n-well ring for pmos devices, a substrate
       ring for nmos, rppd and cap_cmim devices.
   * - R2
     - No stretch of that innermost loop is longer than 2 um without a contact.
   * - R3 (mos)
     - Every diffusion row (a continuous Activ island) that holds a gate of the
       group holds, beyond the group's outermost gate on each side, a free gate
       (one that belongs to no declared group). The next gate beyond the
       outermost gate must be free, have the group gate's L (extent along the
       row) and finger width (extent across it) within 5 nm, and sit at the
       row's pitch within 5 nm, centre to centre.
   * - R4 (rppd)
     - Every row of parallel strips that holds the group has, beyond the
       outermost group strip at each end, a strip that is not a unit of any
       group, has the group's width and length within 5 nm, and is the next
       strip in the row.
   * - R5 (cmim)
     - Every row and every column of the group's unit grid has, beyond the
       outermost group unit at each end, a unit that is not a unit of any group
       and is the next unit in that row or column.

The row direction of a MOS row is the direction of the gate edges that lie on
the diffusion edge, so rows may run along x or y. A strip's length runs the way
its GatPoly heads stick out of the body, and strips whose extents along that
direction overlap form one row. Units of a cmim grid form a row when their y
extents overlap and a column when their x extents overlap.

The kind of ring comes from the device models in the LVS netlist: a model
whose name holds ``pmos`` needs an n-well ring, one that holds ``nmos``
(``sg13_lv_nmos``, ``rfnmos``) a substrate ring. A mos group that mixes the two,
or whose model names neither, is an error. rppd strips and cap_cmim plates sit
over the p-substrate, so their groups need a substrate ring. We judge the
innermost ring because the ring nearest the devices is the one that holds their
body. An n-well ring outside the substrate ring of an nmos group is allowed, one
inside it fails, and the message then says whether a ring of the right kind
closes further out.

The pitch of R3 is the centre-to-centre distance from the group's outermost
gate in the row to the next gate inward. In a row that holds a single group
gate there is no such distance, and the dummy must then sit at one of the
pitches of the group's other rows. When no row holds two group gates the pitch
is not compared. The rule asks for one free gate at the pitch and nothing
beyond it, so with two dummy gates at a row end, removing the inner one fails
(the next free gate is then two pitches away) but removing the outer one passes,
by the rule: a second dummy gate is not required. Removing both fails with
``no dummy gate``. A dummy gate of another L or finger width fails even at the
right pitch. Gates beyond the first dummy, the dummy's net and its source and
drain strips are not checked.

For R4 and R5 a dummy must also sit at the group's own pitch. The space between
the dummy and the outermost group part may be no wider than the widest space
between neighbouring parts inside the same line, or inside any line of the
group when a line holds a single group part. When no line holds two group parts
there is no limit. We added this because a strip or
plate far away does not give the outer unit the neighbour that the inner units
have. The size of a cmim dummy is not compared.

The 2 um of R2 is a choice of ours. The kit's layout rules (SG13G2 Layout
Rules, section 7.2, Latch-up, rule LU.c) let a tie run 6 um beyond its contact.
A guard ring of a matched group has a stricter job, because it must hold the
substrate under both halves of the group at the same potential. A ring with a
side left without contacts is a resistive line, and the two halves then see
different substrate potentials and noise. Our ring generators place contacts
at a 0.36 um pitch, so 2 um flags a missing side or a long bare stretch but
never the spacing at a corner. The check measures the stretch by growing every
contact of the loop by 1 um on each side and reporting any part of the loop
left uncovered.


Messages
--------

A passing group reads, for example::

    rulecheck pair_id_test pair: pass, mos, 2 devices, 8 gates in 1 row, substrate ring

A failing group lists every problem after ``FAIL``. Coordinates are in um in
the top cell.

.. list-table::
   :header-rows: 1

   * - Message
     - Meaning
   * - ``R1 no closed ring of tap Activ and Metal1 around the group (...)``
     - no loop of tap Activ AND Metal1 encloses the group. The parenthesis says
       whether tap Activ or Metal1 closes on its own.
   * - ``R1 the innermost ring around the group is an n-well ring, where sg13_lv_nmos devices need a substrate ring``
     - the ring nearest the group is of the wrong kind for its devices
   * - ``R2 substrate ring runs over 2 um without a contact at (x1,y1;x2,y2)``
     - the box is the part of the ring farther than 1 um from every contact
   * - ``R3 no dummy gate left of M1 in the diffusion row (box)``
     - the named outermost group gate has no free gate beyond it
       (``right of``, ``below`` and ``above`` for the other ends)
   * - ``R3 the gate left of M1 ... is L 0.13 x W 2.00 um, the group's L 1.00 x W 2.00 um``
     - the next gate has another length or finger width
   * - ``R3 the nearest gate left of M1 ... is 2.76 um from it centre to centre, off the row's pitch of 1.38 um``
     - the next gate is off the row's pitch
   * - ``R3 the gate above M2 ... belongs to group other``
     - the next gate is a gate of another group
   * - ``R4 no dummy strip left of RA1/RA2/RA3/RA4 in the strip row at y = 3.00``
     - no strip beyond the outermost group strip. Devices that KLayout
       combined are named together.
   * - ``R4 the strip left of R1 ... is 0.55 x 4.00 um, the group's 0.50 x 4.00 um``
     - the next strip has another size
   * - ``R4 the nearest strip left of R1 ... is 1.50 um away, wider than the group's widest space of 0.50 um``
     - the next strip is off the group's pitch (R5 reads the same with ``unit``)
   * - ``R4 the strip right of R2 ... belongs to group other``
     - the next strip is a unit of another group
   * - ``R5 no dummy unit below CA1/CA2/CA3/CA4 in the unit column at x = 16.70``
     - a row or column of the grid has no unit beyond the group at that end

A cell that cannot be checked gives one line ``rulecheck CELL: ERROR, ...``
with one of these reasons.

.. list-table::
   :header-rows: 1

   * - Reason
     - Cause
   * - ``netlist ... not found``, ``layout ... not found``, ``no lvsdb at ..., run 'make klvs' first``
     - a missing input
   * - ``unreadable layout``, ``unreadable lvsdb``, ``lvsdb ... holds no comparison``
     - a broken or empty file
   * - ``layout ... has no cell CELL``, ``lvsdb ... does not compare CELL with its schematic``
     - a file of another cell
   * - ``... declares no matched group``
     - no ``*.matched`` line
   * - ``line N: bad declaration ...``, ``bad declaration keyword``, ``bad name``
     - a garbled line, for example ``*.matchd`` or ``M1, M2``
   * - ``line N: group G has unknown kind ...``
     - KIND is not mos, rppd or cmim
   * - ``line N: group G names 1 device(s) ...``
     - fewer than two devices
   * - ``device M1 is named twice``, ``group G is declared twice``
     - a repeated name
   * - ``device M7 is not in the schematic netlist``
     - a declared name without a device line
   * - ``device M1 is a ..., not a rppd device``
     - a device of another kind than declared
   * - ``group G mixes nmos and pmos devices``, ``model '...', which names neither nmos nor pmos``
     - no ring kind can be chosen for the group
   * - ``layout ... not found, and signoff/pending holds no row unbuilt:cell:CELL_layout ...``
     - a declared cell without a layout and without its pending row
   * - ``no pending list at ...``, ``unreadable pending list``, ``line N: '...' is not a key``, ``the row ... is listed twice``, ``the row ... needs its reason``
     - a cell without a layout, and a pending list that cannot be trusted
   * - ``declared device M3 is not found in the layout``
     - the lvsdb pairs no layout device with it, and no unpaired layout device carries its nets by name
   * - ``the lvsdb places M1 at (box), where the GDS holds no matching mos part (lvsdb older than the GDS?)``
     - the lvsdb was written for another version of the layout
   * - ``device ... was combined away in the LVS run and cannot be traced``
     - the netlist does not show which surviving device stands for it


Planted cases
-------------

GDS files are not committed, so each planted layout is a short script in
``tests/cases/rulecheck/`` that reads the clean GDS and writes a damaged copy.
Its first line says that it is a deliberate test bug and what it changes.
``tests/test_rulecheck.py`` runs every script, checks the damaged copy against
the clean cell's lvsdb and requires a failure. The clean lvsdb fits, because a
planted change never touches a group part, and the check confirms that fit
before it applies the rules. The case ``mos_dummy_left`` is also run with an
LVS run of its own on the damaged layout, which mismatches, and gives the same
R3 failure. The test cells hold no pmos group, so the tests draw
``pair_id_test`` with pmos devices (the pair generator puts them in an n-well
ring), netlist it by turning the cell's four ``sg13_lv_nmos`` models into
``sg13_lv_pmos``, and run LVS on it (match). That pmos pair passes, and it is
the source of ``pmos_ring_substrate``. ``mos_dummy_outer_left`` is the one
planted case that must pass, because R3 does not ask for it.

.. list-table::
   :header-rows: 1

   * - Case
     - Cell
     - Change
     - Result
   * - ``mos_ring_removed``
     - ``pair_id_test``
     - ring Activ, Metal1, contacts and pSD removed
     - R1 (neither closes)
   * - ``mos_ring_gap``
     - ``pair_id_test``
     - 1 um cut through the right side of the ring
     - R1 (neither closes)
   * - ``mos_ring_bare_side``
     - ``pair_id_test``
     - every contact of the right side removed
     - R2 at (17.46,-0.36;17.82,2.36)
   * - ``mos_dummy_left``
     - ``pair_id_test``
     - dummy MD1 (the two leftmost gates) removed
     - R3 no dummy gate left of M1
   * - ``mos_dummy_right``
     - ``pair_id_test``
     - dummy MD2 (the two rightmost gates) removed
     - R3 no dummy gate right of M2
   * - ``mos_dummy_inner_left``
     - ``pair_id_test``
     - inner gate of MD1 removed, so the next free gate is 2.76 um from M1
     - R3 2.76 um, off the row's pitch of 1.38 um
   * - ``mos_dummy_short``
     - ``pair_id_test``
     - inner gate of MD1 redrawn at L = 0.13 um about its centre
     - R3 L 0.13 x W 2.00 um, the group's L 1.00 x W 2.00 um
   * - ``mos_dummy_outer_left``
     - ``pair_id_test``
     - outer gate of MD1 removed
     - pass, by the rule
   * - ``quad_dummy_lower_left``
     - ``quad_test``
     - the dummy at the left end of the lower row (two gates) removed
     - R3 no dummy gate left of M3/M4
   * - ``quad_dummy_lower_inner_right``
     - ``quad_test``
     - inner dummy gate at the right end of the lower row removed
     - R3 2.76 um from M1, off the row's pitch
   * - ``mos_ring_nwell``
     - ``pair_id_test``
     - ring pSD cut away, an NWell band drawn over the ring
     - R1 an n-well ring, sg13_lv_nmos devices need a substrate ring
   * - ``quad_ring_nwell``
     - ``quad_test``
     - the same
     - R1 as above
   * - ``pmos_ring_substrate``
     - the pmos pair
     - NWell cut away around its n-well ring, pSD drawn over the ring
     - R1 a substrate ring, sg13_lv_pmos devices need an n-well ring
   * - ``mos_layout_moved``
     - ``pair_id_test``
     - everything moved 1 um to the right
     - ERROR, lvsdb older than the GDS
   * - ``rppd_ring_removed``
     - ``resarray_test``
     - ring removed
     - R1 (neither closes)
   * - ``rppd_ring_gap``
     - ``resarray_test``
     - 1 um cut through the right side of the ring
     - R1 (neither closes)
   * - ``rppd_dummy_first``
     - ``resarray_test``
     - dummy RD1 (leftmost strip) removed with its heads
     - R4 no dummy strip left of RA1/RA2/RA3/RA4
   * - ``rppd_dummy_last``
     - ``resarray_test``
     - dummy RD2 (rightmost strip) removed
     - R4 no dummy strip right of RB1/RB2/RB3/RB4
   * - ``rppd_ring_nwell``
     - ``resarray_test``
     - ring turned into an n-well ring
     - R1 an n-well ring, rppd devices need a substrate ring
   * - ``cmim_ring_removed``
     - ``caparray_test``
     - ring removed
     - R1 (neither closes)
   * - ``cmim_ring_gap``
     - ``caparray_test``
     - 1 um cut through the right side of the ring
     - R1 (neither closes)
   * - ``cmim_dummy_first``
     - ``caparray_test``
     - frame unit at the left end of the lower group row removed
     - R5 no dummy unit left of CB1/CB2/CB3/CB4
   * - ``cmim_dummy_last``
     - ``caparray_test``
     - frame unit at the right end of the upper group row removed
     - R5 no dummy unit right of CB1/CB2/CB3/CB4
   * - ``cmim_dummy_bottom``
     - ``caparray_test``
     - frame unit below the second group column removed
     - R5 no dummy unit below CA1/CA2/CA3/CA4
   * - ``cmim_dummy_top``
     - ``caparray_test``
     - frame unit above the third group column removed
     - R5 no dummy unit above CA1/CA2/CA3/CA4
   * - ``cmim_ring_nwell``
     - ``caparray_test``
     - ring turned into an n-well ring
     - R1 an n-well ring, cap_cmim devices need a substrate ring

Three planted netlists of ``pair_id_test`` cover the declaration.
``pair_id_test_garbled.cdl`` writes ``M1, M2`` and fails with ``bad name``.
``pair_id_test_absent.cdl`` declares M7, which the schematic does not hold.
``pair_id_test_extra.cdl`` adds a device M3 to the schematic and to the group,
and after an LVS run of its own fails with ``declared device M3 is not found in
the layout``. The other declaration errors, the combining of devices, R2 just
past its limit and the pitch and size conditions of R4 and R5 are tested on
short texts and drawn geometry in the same test file, and so are the ring kind
of each model, a second ring inside or outside the first, and the pitch, L and
finger width of a dummy gate. The squarer's netlist, without a layout, is run
against pending lists with and without its row and against broken lists. The
sign-off fault ``ring_deleted`` is replayed on a copy of the layout script,
and so is the squarer's ``ring_deleted`` fault, where the check finds the quad
by its nets and fails it on R1. The name match alone is tested on small
netlists: source and drain swapped, gate and source swapped, an unnamed gate
net, a layout device that is already paired, a device of another kind,
resistor ends in either order and capacitor plates swapped.

Both ``ring_deleted`` faults run ``make rulecheck-CELL`` as their command. It
runs the kit's deck on the damaged layout for a fresh lvsdb, ignores the deck's
verdict (a layout without its ring may fail LVS, and ``make klvs`` gives that
verdict), and then runs the rule check on the cell.


Results
-------

``make rulecheck`` on the clean tree (which runs ``make klvs`` first, all six
cells match) prints::

    rulecheck caparray_test caps: pass, cmim, 8 devices, 8 units in 2 rows and 4 columns, substrate ring
    rulecheck mirror_test mirror: pass, mos, 2 devices, 10 gates in 1 row, substrate ring
    rulecheck pair_cc_test pair: pass, mos, 2 devices, 16 gates in 2 rows, substrate ring
    rulecheck pair_id_test pair: pass, mos, 2 devices, 8 gates in 1 row, substrate ring
    rulecheck quad_test quad: pass, mos, 4 devices, 16 gates in 2 rows, substrate ring
    rulecheck resarray_test res: pass, rppd, 8 devices, 8 strips in 1 row, substrate ring
    rulecheck squarer: not judged, no layout build/gds/squarer.gds, so its 4 declared groups (quad, tail, loads, coupling) are not checked; signoff/pending holds unbuilt:cell:squarer_layout: layout from the primitives not drawn yet; ...

Every clean cell passes the pitch and size conditions of R3, with dummies at the
1.38 um gate pitch of the rows. ``python3 -m pytest -q tests/test_rulecheck.py``
passed all 142 tests in about 16 s, including its own nine KLayout LVS runs.
Every planted case fails as listed above, except ``mos_dummy_outer_left``, which
passes by the rule, and no test is marked as a known miss.

The pmos pair of the tests runs along x. A scratch pmos version of the pair,
turned by 90 degrees so that its row runs along y, was checked once outside the
tests, before R3 compared pitch and size. It passed with an n-well ring, and
with its two lowest gates removed it failed with ``R3 no dummy gate below M1``.
Devices that LVS keeps inside a layout subcircuit are not searched, because the
check reads the top circuit of the cross-reference. Our test cells all compare
flat.
