Squarer layout
==============

The squarer's layout is one cell, ``squarer``, that ``cells/squarer/layout.py``
assembles from the primitive generators in ``cupel/``, reading every size from
``cells/squarer/sizes.toml`` as the schematic does. ``make
build/gds/squarer.gds`` builds it, and ``make layouts`` builds it with the
test cells. No kit macro is copied. The kit's ``SG13_dev`` PCells are placed
only through the generators.

The quad sits in the middle in its own ``rfnmos`` ring, the loads above it,
the gate resistors and the coupling array below it, and the tail mirror with
its bias resistor on its right. The inputs leave at the bottom edge and the
outputs at the top edge. Every block keeps the ring and the dummies of its
generator, and every ring is on VSS.


Floorplan
---------

Positions are in um, with the origin at the centre of the quad, as built by
``make build/gds/squarer.gds``. The cell is 155 um wide and 188 um tall.

.. list-table::
   :header-rows: 1

   * - Block
     - Generator
     - Devices
     - Lower left
     - Upper right
   * - quad in its rfnmos ring
     - ``groups.build``
     - M1 to M4, MD1 to MD4
     - (-22.58, -13.42)
     - (22.58, 13.42)
   * - loads
     - ``resistors.resistor_array``
     - RLP1 to RLP4, RLN1 to RLN4, RLD1, RLD2
     - (-12.00, 15.42)
     - (12.00, 28.29)
   * - gate resistors
     - ``resistors.resistor_array``
     - RBP, RBR1, RBR2, RBN, RBD1, RBD2
     - (-4.64, -23.13)
     - (4.64, -15.42)
   * - coupling array, turned by 270 degrees
     - ``capacitors.cmim_array``
     - CCP1 to CCP4, CCN1 to CCN4, CD1 to CD16
     - (-50.74, -157.53)
     - (50.74, -25.13)
   * - replica capacitor, turned by 270 degrees
     - ``capacitors.cmim_array``
     - CR1 to CR8
     - (-104.22, -112.29)
     - (-52.74, -25.13)
   * - tail mirror, turned by 90 degrees
     - ``groups.mirror``
     - MR, MT, MTD1, MTD2
     - (29.08, -16.62)
     - (34.40, 16.62)
   * - bias resistor
     - ``resistors.resistor_array``
     - RV1 to RV4, RVD1, RVD2
     - (27.22, 18.62)
     - (33.50, 30.82)

The gate and bias resistor rows need a dummy strip at each end, which the
schematic did not have. ``cupel.squarer_schematic`` now writes RBD1, RBD2,
RVD1 and RVD2 with both ends and the body on VSS, and the count comes from
``dummies = 1`` in the ``[gate]`` and ``[bias]`` sections of the sizes file,
which ``make size`` writes. The replica capacitor has no dummy frame. It is
not a matched device, and a frame of 16 more units of 18.2 um would double its
area.


Quad
----

Each quad device has 12 fingers of 10 um, that is 6 units of two fingers, and
the four devices share two diffusion rows of 12 units each. The upper row is
``ABCDDCBAABCD`` and the lower row is its reverse, with A to D standing for M1
to M4. Every device has three units in each row, and the columns of its units
in the two rows add up to the row length, so the centroids of all four
devices, and therefore of M1 + M2 and of M3 + M4, fall on the centre of the
quad. ``quad_pattern`` in the layout script builds the rows and the script
checks the centroids before it draws. Two dummy gates at each end of each row
are MD1 to MD4, with their gates on VSS and their strips on TAIL.

We kept the two rows of the sizes file. The rows are 39 um of gates (45 um
with straps and ring) and the quad is 27 um tall, an aspect ratio of about
1.7. With the 10 um fingers of the earlier finger-width study the strip is
short, so a third or fourth row was not needed. A gate net has one track per
row whatever the folding, and more rows would add tracks, strap length and
track crossings to GP and GN for no gain in matching. The width also fits
between the load array above and the coupling array below.

The gate tracks run ``GP, GR, GN`` outward from the upper row and ``GN, GR,
GP`` outward from the lower row, so GR lies between GP and GN in both rows
and GP and GN each take one inner and one outer track. The straps beside the
rows are mirror images, ``GP, TAIL, GR, OUTP`` on the left and ``GN, TAIL,
GR, OUTN`` on the right, innermost first. GR and TAIL are strapped on both
sides, so their tracks run the full width and GP and GN see the same
neighbours. GP and GN also get a Metal3 copy of their tracks and straps
(``doubled``), tied down by a Via2 every 0.41 um, which halves the resistance
of their 0.29 um tracks.


Rings and the rfnmos marker
---------------------------

The quad and its dummies, and no other device, sit inside one closed ptap
ring, and the text ``rfnmos`` on TEXT (63/0) lies on that ring's lower left
corner. The kit's KLayout LVS deck takes a ptap ring with its holes, keeps the
ones that touch an ``rfnmos`` text, and extracts every gate inside as
``rfnmos``, which its model mapping turns into ``sg13_lv_nmos`` with
``rfmode=1``. MR, MT and their dummies stand in the mirror's own ring to the
right of the quad, so they stay ``rfmode=0``. Every other block has its own
ring, and the rings are joined by Metal1 straps across the gaps between them,
never by diffusion, so no ring encloses another and only the quad's ring
carries the marker.

The deck replaces each device inside the marked ring by a copy without its
geometry. The rule check used to locate a device by that geometry, and
crashed on the squarer, so it now finds the gates of such a device from its
nets: a gate whose poly carries the gate net, with the source or drain net on
the diffusion beside it.


Routing
-------

Each routed pair is a mirror image about the vertical axis through the centre
of the quad.

.. list-table::
   :header-rows: 1

   * - Nets
     - Route
   * - GP, GN
     - Metal3 from the inner strap through the outer straps and the ring, 1.5 um
       wide, down beside the quad to the top-plate trunk of the coupling array
       (a 3 x 2 um via array from Metal3 to TopMetal1), and on to RBP and RBN
   * - OUTP, OUTN
     - Metal3 from the outer strap at the level of the upper row's OUTP bus, up
       beside the quad to the load's end strip and on to the top edge
   * - INP, INN
     - Metal5 from the end of each bottom-plate trunk, out beside the other
       trunk and down to the bottom edge
   * - GR
     - Metal4 from a via column on the left strap to RBR1 and RBR2 and to the
       replica's trunk
   * - TAIL
     - Metal4 from a via column on the right strap to the mirror's output bus
   * - IBIAS
     - Metal4 from the top ends of the gate resistors round the mirror to RV
       and the right edge
   * - REF
     - Metal2 from the mirror's input bus straight up to the end of RV

The loads use the row ``ABBABAAB`` for RLP (A) and RLN (B). It has one
centroid for both, and read backwards with A and B swapped it is itself, so
with both chains starting at the top (a new ``start`` option of the resistor
array) OUTP and OUTN take the outer end strips and VDD the two inner ones as
mirror images. The coupling array is turned so that its top-plate trunks face
the quad. GP taps the lower trunk at its left end and GN the upper one at its
right end, which is the only break in the mirror (3.64 um more vertical Metal3
on GP). The GR and TAIL exits are via columns on both sides of the quad, up to
Metal3 on the side that is not routed, so the surroundings of GP and GN stay
the same.


Pins and labels
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Edge
   * - INP, INN
     - Metal5
     - bottom, x = -32.75 and 32.75
   * - VSS
     - Metal1 (the coupling array's ring)
     - bottom, x = 0
   * - OUTP, OUTN
     - Metal3
     - top, x = -7.63 and 7.63
   * - VDD
     - Metal2
     - top, x = 0
   * - IBIAS
     - Metal4
     - right, y = 19.86

GP, GN, GR, TAIL and REF are labelled on their route metal in the top cell as
well, on the pin and text purposes, so that every extractor names them. The
kit deck makes a top-level pin of every labelled net, and our reading of its
cross-reference (``cupel.klvs``) took the five extra layout pins for a
mismatch. A layout pin without a schematic pin now passes only when its net is
matched to the schematic net of the same name. A schematic with GP renamed
fails with ``pin GP/- Match``, as its test shows.


Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC (kit deck, full), LVS (Magic and netgen, ports and sizes), extraction
     - ``signoff run signoff/squarer.toml --only drc,lvs,pex -j 2``
     - pass; 66 devices and 7 ports match
   * - kit KLayout LVS deck
     - ``make klvs``
     - match, 20 devices, 12 nets; M1 to M4 and MD1 to MD4 ``rfmode=1``, MR,
       MT, MTD1 and MTD2 ``rfmode=0``
   * - rule check of the four declared groups
     - ``python3 -m cupel.rulecheck --all``
     - pass, with and without the pending row ``unbuilt:cell:squarer_layout``
   * - RF model rule on the extracted netlist
     - ``python3 -m cupel.rfcheck build/signoff/squarer-ci/netlists/squarer.spice``
       (Magic's, before sign-off took the kpex netlist), and ``make pex`` on
       the kpex netlist
     - pass, 48 devices on GP, GN and GR with ``rfmode=1`` in both

The same layout with the ``rfnmos`` text removed fails ``make klvs`` (M1 to M4
unmatched, the layout devices being plain ``sg13_lv_nmos``). Sign-off's LVS
does not see the marker.

Planted faults
--------------

Each is a ``[[fault]]`` entry of ``signoff/squarer.toml``, a patch of the
layout script (or of the group generator) applied to a copy of the project.
All five faults of ``signoff/squarer.toml`` (these four and the load fault)
were caught in both sign-off runs on the kpex netlist that Second extraction
of the squarer reports.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``inputs_shorted``
     - a Metal5 bridge joins INP and INN
     - sign-off's LVS
   * - ``output_open``
     - the first segment of the OUTP wire from the quad to the loads is
       dropped
     - sign-off's LVS
   * - ``ring_spacing_cut``
     - the quad's ring is drawn 0.5 um closer than asked (a patch of the
       group generator)
     - the kit's DRC deck
   * - ``ring_deleted``
     - the shapes of the quad's ring are deleted after placement, so the
       ``rfnmos`` text marks nothing and the dummy gates float
     - ``make rulecheck-squarer``, R1 no closed ring

Without its ring the quad is no longer RF to the kit deck, which then pairs
none of M1 to M4, and the rule check finds them by the names of their nets
(Layout rule check, Finding the devices).


Wiring capacitance
------------------

The figures come from sign-off's own extraction (Magic, ``parasitics =
"rc"``), the netlist that ``signoff run signoff/squarer.toml --only
drc,lvs,pex -j 2`` wrote before sign-off took the klayout-pex netlist. ``make
wiring`` now reads the same extraction from ``signoff extract
signoff/squarer.toml squarer -D pex=`` (``build/pex/squarer_magic.spice``),
and kpex's figures are in Second extraction of the squarer. ``make wiring``
(``python3 -m cupel.wiring``) strips the suffix from every node name
(``gp__label1xn4`` is GP) and adds up every capacitor with one end on the net
and the other on any other net, VSS included. A coupling capacitor between two
nets counts in full on both. A capacitor between two pieces of one net would be
left out, and there is none. The command fails when a net is missing or over
its limit, or when GP and GN differ by more than 2 % of the smaller.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - To VSS (fF)
     - Largest couplings (fF)
     - Limit (fF)
   * - GP
     - 112.2
     - 41.0
     - GN 29.9, GR 18.1, TAIL 9.2
     - 150
   * - GN
     - 111.9
     - 40.1
     - GP 29.9, GR 18.1, TAIL 9.2
     - 150
   * - GR
     - 141.6
     - 74.9
     - GP 18.1, GN 18.1, TAIL 15.8
     - none
   * - OUTP
     - 32.2
     - 5.3
     - GR 10.6, TAIL 8.8, OUTN 4.0
     - 100
   * - OUTN
     - 32.2
     - 5.2
     - TAIL 8.9, GP 5.6, GN 4.4
     - 100

GP and GN are within 0.26 % of each other, and every target is met. The
inputs are not held to a limit. INP carries 91.3 fF and INN 88.8 fF, 45.9 fF
of it between the two, where the Metal4 buses of the bottom plates run side by
side in the coupling array.

Note that 29.9 fF of GP and GN is between the two, and a differential signal
sees it twice. Before the Metal3 copy of the gate tracks it was 27.1 fF, and
GR separates the two nets in the quad, so we take most of it to lie in the
coupling array, where the TopMetal2 buses of CCP and CCN run side by side
2 um apart (A, B, A, B in the middle channel). A later hand count of the
sidewall put 23.0 of the 27.9 fF between the two on TopMetal2 and TopMetal1 in
the coupling array (Second extraction of the squarer, Where the two differ).

As a hand check we took OUTP. Its shapes in the kit deck's extraction (the
lvsdb of ``make klvs``) are 23.93 um2 and 275.9 um of perimeter on Metal1,
24.01 um2 and 167.2 um on Metal2, 15.41 um2 and 103.3 um on Metal3 and
0.86 um2 and 4.9 um on poly. With the typical area and perimeter capacitance
to substrate of the kit's Magic extraction rules (35.0 aF/um2 and 39.6 aF/um
on Metal1, 18.2 and 34.8 on Metal2, 12.0 and 31.4 on Metal3, 87.4 and 44.5 on
poly) that is 11.8 + 6.3 + 3.4 + 0.3 = 21.7 fF. The extraction's 32.2 fF is
1.48 times that. The hand figure counts field capacitance only, while most of
OUTP lies over the quad next to TAIL and GR, so the extraction is expected to
be the larger, and the two agree well within the factor of 2 that the check
has to catch.

A second extraction by kpex gives the five nets 17 to 28 % less. Much of that
is because kpex counts half the sidewall coefficient where Magic counts all of
it, and the rest of the gap on the couplings to VSS was not explained (Second
extraction of the squarer).


Shift on the extracted netlist
------------------------------

One run of the cw bench at tt on the same extraction, ``signoff sim
signoff/squarer.toml cw --corner tt_27c_1v20 --out
build/signoff/squarer-cw-tt``, gave these figures.

.. list-table::
   :header-rows: 1

   * - Netlist
     - shift_3g1 (mV)
     - shift_4g2 (mV)
     - shift_5g3 (mV)
     - hf ratio
   * - extracted (this layout, rc)
     - 2.748
     - 2.343
     - 1.976
     - 0.719
   * - per finger, no wiring (Finger width and the extracted netlist)
     - 3.558
     - 3.366
     - 3.152
     - 0.886

The shift at 4.2 GHz is 30 % below the per-finger netlist and 26 % below the
sizing code's prediction of 3.166 mV. The run took 4 min 16 s on one core for
its four transients, about 9.5 ms per step, against 2.9 ms on the per-finger
netlist without wiring.

To find the cause we ran the 4.2 GHz tone and the zero-input run by hand, with
ngspice on one thread, on copies of the extracted netlist (``build/scratch``,
not signed off).

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - shift_4g2 (mV)
   * - devices only (every wiring capacitor removed, every wiring resistor 1 mOhm)
     - 3.553
   * - wiring resistance only
     - 3.249
   * - wiring capacitance only
     - 2.644
   * - wiring capacitance without the capacitors on GP and GN
     - 3.233
   * - wiring capacitance without the capacitors on TAIL
     - 2.680
   * - as extracted
     - 2.343

The capacitance on GP and GN costs about 18 % and the wiring resistance about
9 %. The capacitive divider ((CC + Cg)/(CC + Cg + Cw))^2 alone gives about
13 % at 150 fF (cupel-blocks architecture, Layout). The wiring also adds to the capacitance
that the 50 ohm source drives through CC, which lowers the input pole, so at
4.2 GHz the loss is about twice the divider's. The first routing, with single
vias and 0.3 um Metal3 on the gate path, had 64 ohm from the coupling
capacitors to the gates (summed from the extracted resistors) and gave 1.81 mV.
Via arrays at the exits and trunks, 1.5 um Metal3 and the Metal3 copy of the
gate tracks brought that to 12 ohm.

If the same 30 % held at the weakest ci corner, ss_85c_1v08_rcbcs, its
2.079 mV on the per-finger netlist would become about 1.45 mV, under the
1.5 mV margin and above the 1.0 mV limit. That is an estimate, not a run. The
levers left in the layout are the GP-GN coupling in the coupling array
(TopMetal2 buses in the order A, B, B, A, or spaced wider), the single Via1 at
each gate riser of the quad, and a shorter path from the coupling trunks to
the quad.
