MIM capacitor array
===================

``capacitors.cmim_array`` builds matched capacitors from square ``cap_cmim``
units of the kit, placed on one grid with a frame of dummy units around them.
Each capacitor is a set of units joined in parallel by our own wiring. The
top plates (TopMetal1, reached through the kit's Vmim) of a capacitor meet on
a TopMetal1 trunk at the left of the array, and its bottom plates (Metal5)
meet on a Metal5 trunk at the right. The trunks are the capacitor's two
terminals. An optional substrate ring (``rings.substrate_ring``) surrounds the
whole array.


Layout
------

The units sit on a grid of rows and columns. Columns are 0.6 um apart
(Metal5 plate to plate), and the rows are separated by wiring channels. The
pattern says which capacitor each core unit belongs to, one letter a unit and
one string a row, top row first. For two capacitors of four units the default
is the 2 x 4 checkerboard ``ABAB`` over ``BABA``, whose two centroids coincide.
``ABBA`` over ``BAAB`` is another common-centroid choice, and three or more
capacitors use the letters C, D and so on.

Every core unit has two stubs. A TopMetal1 stub leaves the left part of the
top plate and ends in a TopVia2 on a TopMetal2 bus, and a Metal5 stub leaves
the right part of the bottom plate and ends in two Via4 on a Metal4 bus. The
buses run along the channels to the trunks, TopMetal2 to the TopMetal1 trunks
on the left and Metal4 to the Metal5 trunks on the right. Buses and trunks
cross one another on different layers, so any number of capacitors can be
wired.

Core rows alternate in orientation. An even row (counted from the bottom)
sends its top plates up and its bottom plates down, and an odd row does the
reverse. Two neighbouring rows therefore face each other across a channel
with top-plate wiring only, and the next channel carries bottom-plate wiring
only. A top-plate bus beside a bottom-plate bus couples the two. A one-off
trial layout with both kinds in every channel, whose configuration is not kept
in the project, extracted 3.23 fF from TA to the bottom plates but 2.87 fF
from TB, a ratio error of 0.23 %, more than the mismatch sigma. Each channel
holds one band of buses for the row below and one for the row above, and every
other row reverses the order of its buses, so the stubs of A and B come out
equally long in total.

The dummy units have no stubs. Neighbouring dummies are strapped together in
Metal5 and in TopMetal1, and a TopVia1 in every strap ties the two plates.
With a ring, every dummy column of the top and bottom frame rows drops from
Metal5 to the ring's Metal1 through a stack of Via4 to Via1, so all dummies
are on the ring's net.

.. list-table:: Parameters of ``capacitors.cmim_array``
   :header-rows: 1

   * - Parameter
     - Default
     - Limits
   * - ``unit`` (w = l of one unit, um)
     - 5.0
     - 2.40 to 75, on a 0.01 um grid
   * - ``units`` per capacitor
     - 4
     - 1 or more
   * - ``capacitors``
     - 2
     - 1 to 26
   * - ``rows`` of the default checkerboard
     - 2
     - must divide ``capacitors`` x ``units``
   * - ``pattern``
     - checkerboard
     - rows of equal length, exactly ``units`` letters of each capacitor
   * - ``frame`` (dummy rings, units wide)
     - 1
     - 0 or more
   * - ``ring``
     - True
     -
   * - ``ring_space`` (array to ring, um)
     - 0.6
     - 0 or more

The kit's PCell accepts units from 1.14 um (its Wmin), but below 2.40 um it
draws one Vmim only and a top plate of 1.26 um, which fails TM1.a (1.64 um).
The generator refuses such units and names the rule. The upper limit is MIM.g
(5625 um2 a device). Any parameter outside its limits raises
``CapacitorError`` before the layout is touched.

.. list-table:: Ports returned by ``capacitors.cmim_array``
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - TA, TB, ...
     - TopMetal1
     - top plates of capacitor A, B, ... (the trunk)
   * - BA, BB, ...
     - Metal5
     - bottom plates of capacitor A, B, ... (the trunk)
   * - RAIL
     - Metal1 (ring), or Metal5 without a ring
     - the ring and every dummy plate

Without a frame and without a ring there is no RAIL.


Dummies in LVS
--------------

Both plates of every dummy are on the rail, and the schematic shows each
dummy as a ``cap_cmim`` unit of its own with both pins on VSS. A dummy
evens out the etch and the fringe field at the outer units, so it must sit
next to them, and it must be tied to a fixed net. Tying both plates to the
rail keeps the dummies from charging and keeps any signal charge out of them.
Tying them to a capacitor's terminal would load that capacitor and not the
other.

The two LVS decks treat the units differently, and both match.

.. list-table:: cap_cmim units in the two LVS runs of ``caparray_test``
   :header-rows: 1

   * - Deck
     - Capacitor units
     - Dummies
   * - Magic and Netgen (``signoff``)
     - the four units of a capacitor are merged into one device of area
       100 um2, on both sides
     - dropped as shorted, on both sides
   * - kit's KLayout deck (``cupel.klvs``)
     - merged into one device with m = 4, on both sides
     - kept and merged into one device with m = 16, on both sides

The KLayout deck is the reason for the dummies in the schematic. In a one-off
trial run with the dummy lines taken out of the LVS netlist, whose netlist and
configuration are not kept in the project, ``cupel.klvs`` reported a mismatch
on a layout device of m = 16 between VSS and VSS, while the Netgen run still
passed.


Test cell
---------

``caparray_test`` contains the capacitors CA and CB of four 5 um x 5 um units
each in the pattern ``ABAB`` over ``BABA``, a frame one unit wide and a
substrate ring, 53.2 um x 48.7 um in all (2590 um2). The schematic has the
units CA1 to CA4 and CB1 to CB4 and the dummies CD1 to CD16 as separate
instances of the kit's ``cap_cmim`` symbol, and it declares
``*.matched caps cmim CA1 CA2 CA3 CA4 CB1 CB2 CB3 CB4``.

.. list-table:: Ports of caparray_test
   :header-rows: 1

   * - Port
     - Connection
   * - TA, BA
     - top and bottom plate of CA
   * - TB, BB
     - top and bottom plate of CB
   * - VSS
     - the ring, and both plates of every dummy

``signoff run signoff/primitives.toml`` passes DRC, LVS (24 devices and
5 ports) and extraction (71.6 fF of wiring), and ``cupel.klvs`` reports a
match with 3 devices and 5 nets. The MIM rules that shaped the layout are
MIM.c (Metal5 0.6 um around the MIM), MIM.e (TopMetal1 0.6 um from a foreign
MIM) and TM1.a and TM1.b for the stubs and trunks.

In a one-off trial run, whose configuration is not kept in the project, the
kit's DRC decks (run as ``signoff`` runs them) found no violation on eight
other arrays (three capacitors, 2.4 um units, no frame, a frame of two,
``ABBA`` over ``BAAB`` with 12 um units, four rows, no ring, three rows of
4.37 um units). Those arrays had no LVS run, and the tests check their
connectivity instead.


Testbench
---------

The testbench ``cap_ratio`` measures the ratio of CA to CB with an AC
analysis at 1 MHz. The top plate is the sensitive one, because it has far
less capacitance to the substrate and the rest of the wiring than the bottom
plate, so a designer connects it to the high-impedance node (an amplifier's
summing node) and drives the bottom plate. The testbench does the same. TA and
TB sit at AC ground in 0 V sources, BA and BB are driven from two equal 1 V AC
sources, and the currents in the 0 V sources give the two capacitances::

    ratio_err_pct = 100 (I(TA) / I(TB) - 1) = 100 (CA / CB - 1)

A positive value means CA is the larger. The testbench also prints the
magnitude, ``ratio_err_abs_pct``, for the systematic row, and the two
capacitances in fF. A second copy of the cell is driven the other way round,
with AC sources on TA and TB and the bottom plates grounded, and its error
is printed as ``topdrive_err_pct``. It shows what the top-plate wiring does
when the plates are used the wrong way round.


Mismatch in the kit
-------------------

The kit models cap_cmim mismatch. In the mismatch sections of its capacitor
corner library (``cap_typ_mismatch``, ``cap_wcs_mismatch``,
``cap_bcs_mismatch``), every ``cap_cmim`` instance draws one Gaussian factor
of its own, with a mean of 1 and a sigma of 1 %, and scales its capacitance
by 1 + (factor - 1) / sqrt(w l / 1 um2). A unit of area A thus has a
relative sigma of 1 % um / sqrt(A). The instance parameter ``mm_ok = 0``
turns the term off. The corners ``cap_wcs`` and ``cap_bcs`` scale the
capacitance per area by 1.1 and 0.9 for every device alike, and the
statistical section (``cap_typ_stat``) varies it globally, so neither moves a
ratio. signoff loads the mismatch sections for rows with samples.


Hand calculation
----------------

One unit is 1.5 fF/um2 x 25 um2 plus 0.04 fF/um x 20 um of edge, which is
38.3 fF, so a capacitor of four units is 153.2 fF. The mismatch follows from
the kit's term::

    one unit         1 % / sqrt(25)          = 0.200 %
    one capacitor    0.200 % / sqrt(4)       = 0.100 %
    ratio CA / CB    sqrt(2) * 0.100 %       = 0.141 %

The extracted netlist adds 2.80 fF of wiring to each capacitor, which does
not vary, so its sigma is 0.141 % x 153.2 / 156.0 = 0.139 %.

With the bottom plates driven, the current into TA carries CA and every
wiring capacitance from TA to BA and BB, and the same holds for TB. The layout
gives A and B the same wiring. Rows alternate, the stubs are equally long in
total, and the trunks are far from the other plate's wiring. The systematic
error is therefore zero. The extraction agrees exactly.

.. list-table:: Wiring capacitance of caparray_test between ports, from the
   extracted netlist of the sign-off run
   :header-rows: 1

   * - Pair
     - fF
     - Pair
     - fF
   * - TA to BA
     - 2.309
     - TB to BB
     - 2.309
   * - TA to BB
     - 0.489
     - TB to BA
     - 0.489
   * - TA to VSS
     - 7.032
     - TB to VSS
     - 7.183
   * - TA to TB
     - 11.888
     - BA to BB
     - 17.775
   * - BA to VSS
     - 11.324
     - BB to VSS
     - 10.796

With the top plates driven, every capacitance from a top plate to ground
adds in, and there A and B differ. The TA trunk is the inner one, so every TB
bus reaches 3.64 um further left, and 1.64 um of that is over the bare field
between the two trunks. With the extraction's own coefficients for
TopMetal2 (3.23 aF/um2 of area and 31.2 aF/um of edge to the substrate), each
of the two TB buses gains 2.0 x 1.64 x 3.23 + 2 x 1.64 x 31.2 = 0.113 fF,
0.23 fF in all. On 163 fF this gives -0.14 %. The extraction gives 0.151 fF
more from TB to VSS and -0.092 % in simulation. The estimate counts the whole
edge term and leaves out that the TA trunk, next to the frame, couples more to
VSS than the TB trunk, so it is 1.5 times high. A one-off trial with the
pattern swapped to ``BABA`` over ``ABAB``, whose layout is not kept in the
project, left the difference at 0.151 fF, which confirms that it comes from
the trunks and not from the units.


Results
-------

The sign-off figures come from ``signoff run signoff/primitives.toml``. The
other figures come from ``signoff sim signoff/primitives.toml cap_ratio``,
with ``--schematic`` where the tables say so, and ``--samples 0`` for the
corners or ``--samples 40`` and ``--samples 300`` (with ``--corner
tt_27c_1v20`` on the extracted netlist) for the mismatch. Means and ranges were
read from the run logs of every sample. One sample takes about 0.4 s.

.. list-table:: Ratio error without mismatch, bottom plates driven
   :header-rows: 1

   * - Corner
     - CA (fF), schematic
     - CA (fF), extracted
     - ratio_err_pct, both netlists
     - topdrive_err_pct, extracted
   * - tt, 27 C
     - 153.20
     - 156.00
     - 0
     - -0.092
   * - ss, -40 C, cap wcs
     - 168.16
     - 170.96
     - 0
     - -0.085
   * - ff, 85 C, cap bcs
     - 138.23
     - 141.03
     - 0
     - -0.102

On the schematic ``topdrive_err_pct`` is zero at every corner as well
(``signoff sim signoff/primitives.toml cap_ratio --schematic --samples 0``).
The corner values of CA follow the kit's model: 4 x (41.25 + 0.8) fF =
168.2 fF at cap wcs and 4 x (33.75 + 0.8) fF = 138.2 fF at cap bcs, before the
small temperature term.

.. list-table:: Ratio error over mismatch at tt, 27 C
   :header-rows: 1

   * - Source
     - Samples
     - Mean (%)
     - Sigma (%)
     - Range (%)
   * - hand calculation
     -
     -
     - 0.141
     -
   * - extracted netlist, seeds 1 to 40 (sign-off)
     - 40
     - 0.013
     - 0.133
     - -0.226 to 0.277
   * - schematic, seeds 1 to 40
     - 40
     - -0.015
     - 0.143
     - -0.346 to 0.182
   * - schematic, seeds 1 to 300
     - 300
     - 0.006
     - 0.144
     - -0.352 to 0.453
   * - extracted netlist, seeds 1 to 300
     - 300
     - -0.002
     - 0.144
     - -0.435 to 0.370

Over 300 samples the sigma is within 2 % of the hand value on the schematic,
and 4 % above it on the extracted netlist. The 40-sample figures lie within
the 11 % spread of a 40-sample estimate. The sigma of CA alone reads 0.108 %
(schematic, 300 samples) against 0.100 % by hand.

.. list-table:: Specification rows of caparray_test
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Kind
   * - ``caparray_systematic_ratio``
     - ``cap_ratio.ratio_err_abs_pct`` at every corner, no mismatch
     - at most 0.05 %
     - binding
   * - ``caparray_ratio_sigma``
     - sigma of ``cap_ratio.ratio_err_pct`` over seeds 1 to 40 at tt
     - at most 0.2 %
     - stretch

The systematic limit is a third of the hand-calculated sigma, so that wiring
which loads one capacitor more than the other fails before the sigma row would
hide it. The sigma limit is about 1.4 times the hand value. The testbench has
no supply, and signoff asks for a reason when a row's corners set one, so each
row carries it.
