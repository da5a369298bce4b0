Matched rppd resistor array
===========================

``resistors.resistor_array`` draws two or more matched ``rppd`` resistors as one
row of identical straight strips. Every strip is the kit's ``rppd`` PCell with
no bends (b = 0), placed side by side at a pitch of w + ``space``. The units of
the resistors are interleaved along the row (ABAB... by default), so a gradient
across the row reaches every resistor nearly alike, and dummy strips of the same
unit close the row at both ends. Each resistor's units are joined in series by our
own wiring, and an optional substrate ring surrounds the array.

Strips of one resistor are chained in column order and joined alternately at the
top and the bottom. A join crosses the heads of other resistors, so it runs on a
Metal2 track (0.29 um wide, on a 0.5 um pitch) with one Via1 at each end, and
Metal1 stubs drop from the heads to the track. Joins between neighbouring strips
take a track too, although a Metal1 bar would do, because a Via1 cut weighs
about 9 Ohm in the kit's extraction rules and every join must carry the same
two. Each resistor has a track level of its own, counted outward from the heads,
and the order of the levels is reversed at the bottom. The first resistor starts
at the bottom and the second at the top, so in a two-resistor array both carry
the same length of Metal1 stubs. The terminals are 0.5 um Metal1 pads on the
first free level past the tracks.

Dummy strips are contacted like the others. Their heads are joined at both ends,
and Metal1 straps take them to the ring. Without a ring, a Metal1 strap beside
each outer dummy joins its top and bottom heads and drops to a Metal2 rail below
the terminals, which then carries the RAIL port.

.. list-table:: Parameters of ``resistors.resistor_array``
   :header-rows: 1

   * - Parameter
     - Default
     - Allowed
   * - ``width``
     - 1.0 um
     - 0.5 um (the kit's Wmin) or more, a multiple of 0.01 um
   * - ``length``
     - 6.0 um
     - 0.5 um (Lmin) or more, a multiple of 0.005 um
   * - ``units``
     - 4
     - units per resistor, 1 or more
   * - ``resistors``
     - 2
     - 1 to 26, used when no pattern is given
   * - ``pattern``
     - ABAB...
     - letters A to Z, each resistor exactly ``units`` times
   * - ``dummies``
     - 1
     - dummy strips per row end, 0 or more
   * - ``space``
     - 0.18 um
     - poly space between strips, 0.18 to 0.36 um or 0.82 um and more
   * - ``ring``
     - on
     - substrate ring around the array
   * - ``ring_space``
     - 0.6 um
     - 0.34 um or more, from the array's outline to the ring

Note that in ABABABAB the centroids of A and B lie one strip pitch apart, so a
linear gradient along the row still leaves a small ratio error. A pattern such as
ABBAABBA puts both centroids in the middle, but its Metal2 tracks differ in
length between the resistors (see the trials under Testbench).

Strips closer than 0.36 um share one pSD, SalBlock and EXTBlock. From 0.82 um
on they keep the SalBlock space (Sal.b) and the pSD space. Any space in between
fails one of them, so the generator refuses it. The ring must stay 0.31 um from
the strips' pSD and EXTBlock (pSD.b, EXTB.c), which sets the least ring space.
Every refused parameter raises ``ResistorError`` with the reason, before any cell
is created.

.. list-table:: Ports returned by ``resistors.resistor_array``
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - A1, B1, ...
     - Metal1
     - first terminal of each resistor, named by its pattern letter
   * - A2, B2, ...
     - Metal1
     - second terminal
   * - RAIL
     - Metal1 (ring) or Metal2 (no ring)
     - the ring and every dummy, returned when there is a ring or a dummy

The first resistor's terminals start at the bottom of the row and the second's
at the top. With an even number of units both terminals of a resistor are on the
same side, with an odd number on opposite sides.


Dummies in LVS
--------------

Dummy strips are contacted and both of their heads are tied to the rail. In the
schematic they are ``rppd`` instances of the same unit with both terminals and
the body on VSS. We do not leave them floating. A floating strip would have no
defined potential next to the outer units and would collect charge during
processing, and a dummy with its heads and contacts drawn exactly like the
other strips keeps the etch and silicide block around the outer units the same
as around the inner ones.

The two LVS runs treat the dummies differently, and both accept them.

- Sign-off LVS (Magic and Netgen) drops devices whose terminals are all on one
  net, on both sides. It therefore matches with or without the dummies in the
  schematic.
- The kit's KLayout deck keeps them. It merges the two dummies in parallel into
  one device with m = 2, on both sides, so the schematic must hold them.

In a one-off trial run with a planted schematic netlist without dummies, whose
netlist and configuration are not kept in the project, sign-off LVS still
passed and the KLayout deck failed.

Leaving dummies unconnected was not tried in either LVS run.


Series units in LVS
-------------------

Both LVS runs merge units in series before they compare, so each resistor of
the test cell is compared as one ``rppd`` of w = 1 um and l = 24 um.

- Sign-off LVS merges series resistors and compares sizes within 1 %. Its log
  shows two resistors and five ports on each side.
- The kit's KLayout deck merges series resistors in its netlist simplification
  by summing l over units of equal w, b, ps and m, and shows one device of
  l = 24 um for each resistor on both sides.

In a one-off trial run, whose configuration is not kept in the project, a
schematic with three units in RA in place of four failed both runs (sign-off
reported RA as L = 18 in the schematic against L = 24 in the layout, KLayout
reported the same lengths), so the merge still checks the unit count.

The ``rppd`` symbol of the kit gives the instance value as an ``expr_eng(...)``
expression. xschem 3.4.7 copies it unevaluated into the LVS netlist, which the
KLayout deck's reader cannot parse, and the schematic side then comes out as
garbled devices. Every ``rppd`` instance in ``resarray_test`` therefore sets
``value=1.621k`` (the symbol's own formula for this unit). LVS does not compare
the value of a poly resistor, and the simulation netlist does not use it.


Test cell
---------

``resarray_test`` holds two resistors RA and RB of four units each
(w = 1 um, l = 6 um, about 1.61 kOhm a unit), in the pattern ABABABAB with one
dummy at each row end and a substrate ring 0.6 um away. It measures
14.0 um x 11.04 um. The schematic has RA1 to RA4 and RB1 to RB4 as separate
instances in series, the dummies RD1 and RD2 with every pin on VSS, and the body
of every instance on VSS. It declares the matched group once::

    *.matched res rppd RA1 RA2 RA3 RA4 RB1 RB2 RB3 RB4

.. list-table:: Ports of resarray_test
   :header-rows: 1

   * - Port
     - Connection
   * - A1, A2
     - terminals of RA (both at the bottom of the row)
   * - B1, B2
     - terminals of RB (both at the top)
   * - VSS
     - the ring, the dummies and the body of every strip

``signoff run signoff/primitives.toml`` passes DRC, LVS and extraction, and
``python3 -m cupel.klvs`` reports a match with 3 devices and 5 nets. The
configuration extracts ``resarray_test`` with wiring resistance
(``parasitics = "rc"``), which gives 17.7 fF of wiring capacitance and
70 wiring resistors.

In a one-off trial run, whose configuration is not kept in the project, four
other arrays from the generator passed the same DRC. They were three resistors
of three units with two dummies a side, w = l = 0.5 um at a space of 0.82 um
without a ring, the pattern AABBBBAA at a space of 0.36 um and ring space
0.34 um, and five units without a ring.


Testbench
---------

The bench ``res_ratio`` drives 10 uA from ideal sources into A1 and B1, with A2,
B2 and VSS at ground, and reads both terminal voltages from one DC point. It
prints both resistances (``ra_kohm``, ``rb_kohm``), the ratio error
``ratio_err_pct`` = 100 (RA/RB - 1) and its magnitude ``ratio_err_abs_pct``. A
positive ratio error means RA came out the larger one. The DC sweep runs on a
spare source. In a one-off trial, a version of the bench that swept the current
source itself (not kept in the project) read a ratio error of 1e-5 % on the
schematic, where the two resistors are identical.

The cell has no supply, so the corners change the resistance only through the
sheet resistance and the temperature. Without mismatch both resistors come out
equal at every corner.

.. list-table:: Resistance without mismatch
   :header-rows: 1

   * - Corner
     - RA = RB, schematic (kOhm)
     - RA = RB, extracted (kOhm)
     - Ratio error, extracted (%)
   * - tt_27c_1v20
     - 6.446
     - 6.507
     - 5.2e-12
   * - ss_m40c_1v08_rcwcs
     - 7.015
     - 7.074
     - 6.5e-12
   * - ff_85c_1v32_rcbcs
     - 5.876
     - 5.939
     - 5.9e-12

The schematic column comes from ``signoff sim signoff/primitives.toml res_ratio
--schematic --samples 0``, where the ratio error is 0 at every corner, and the
extracted columns from ``signoff run signoff/primitives.toml``. The extraction
adds about 61 Ohm (0.9 %) of wiring to each resistor, the same to both.

Three trial layouts of the same schematic show what the wiring is worth. The
first gave the inner track to RA at both ends, so RB carried six Metal1 stubs
more, and read a ratio error of 0.013 % to 0.015 % over the three corners with
"rc". The second used the pattern ABBAABBA with the neighbour joins as Metal1
bars, so RA took four Via1 cuts and RB two, and read 0.25 % to 0.30 %. The
third is ABBAABBA as the generator now draws it, with every join on a track,
and reads 0.010 % to 0.012 %, which is the 2.4 um of Metal2 that RA has more.
Each trial layout passed DRC and LVS. They were one-off trial runs, and their
configurations are not kept in the project.


Mismatch in the kit
-------------------

The kit's ``rppd`` subcircuit passes W = w + 6 nm and L = (b + 1) l to the
``r3_cmc`` model, which adds another 6 nm of width (``xw``). Two contacts of
35 Ohm each (``rzspec``/w) sit in series with the body and carry no mismatch. In
the mismatch section of the resistor corner library (``res_typ_mismatch``) each
instance draws three Gaussian numbers of its own, scaled by the model's mismatch
parameters and the drawn size.

.. list-table:: rppd mismatch terms, one unit of w = 1 um, l = 6 um
   :header-rows: 1

   * - Term
     - Kit parameter
     - Sigma
     - For one unit
   * - sheet resistance
     - ``smm_rsh`` = 1.5 % um
     - 1.5 % / sqrt(m W L)
     - 0.611 %
   * - width
     - ``smm_w`` = 0.01 um^1.5
     - 0.01 um^1.5 / sqrt(m L)
     - 4.08 nm, 0.403 % of 1.012 um
   * - length
     - ``smm_l`` = 0.01 um^1.5
     - 0.01 um^1.5 / sqrt(m W)
     - 9.97 nm, 0.166 % of 6 um

Note that the kit draws each number as ``gauss(1, 1, ...)``, whose mean is 1,
not 0. Every unit is therefore shifted by one sigma of every term on average, and
``mm_ok = 0`` leaves that shift in place instead of removing it. A one-off
standalone ngspice run of one unit in ``res_typ_mismatch``, whose deck is not
kept in the project, read 1617.3 Ohm with ``mm_ok = 0`` against 1611.5 Ohm
without mismatch. The shift is the same for equal units, so it cancels in the
ratio, but absolute values under mismatch read about 0.36 % high.

For a row with ``samples = N``, signoff loads the ``_mismatch`` section of every
corner library and runs one ngspice process a sample with ``.option seed=1`` to
``seed=N``, as in the pair offset note.


Hand calculation
----------------

The body of one unit is 260 Ohm x 6 um / 1.012 um = 1541.5 Ohm, and the two
contacts add 70 Ohm, so the body is 95.7 % of the 1611.5 Ohm unit. Four units in
series average four independent draws, and the ratio of two resistors adds two
of them::

    unit body   sqrt(0.611^2 + 0.403^2 + 0.166^2)   = 0.750 %
    unit        0.750 % x 1541.5 / 1611.5            = 0.718 %
    resistor    0.718 % / sqrt(4)                    = 0.359 %
    ratio       sqrt(2) x 0.359 %                    = 0.508 %

The mean shift above predicts +0.611 - 0.403 + 0.166 = +0.374 % of the body, or
+0.357 % of each resistor.


Monte Carlo result
------------------

The extracted figures come from ``signoff run signoff/primitives.toml`` for
seeds 1 to 40 and from ``signoff sim signoff/primitives.toml res_ratio
--samples 300 --corner tt_27c_1v20`` for seeds 1 to 300, both on the "rc"
extraction. The schematic figures come from ``signoff sim
signoff/primitives.toml res_ratio --schematic --samples 40`` (and
``--samples 300``). Means and ranges were read from the run logs of every
sample. One sample takes about 0.3 s.

.. list-table:: Ratio error ratio_err_pct at tt, 27 C
   :header-rows: 1

   * - Source
     - Samples
     - Mean (%)
     - Sigma (%)
     - Range (%)
   * - hand calculation
     -
     -
     - 0.508
     -
   * - extracted netlist, seeds 1 to 40 (sign-off)
     - 40
     - 0.147
     - 0.439
     - -0.759 to 1.082
   * - schematic, seeds 1 to 40
     - 40
     - 0.030
     - 0.526
     - -1.015 to 0.878
   * - extracted netlist, seeds 1 to 300
     - 300
     - 0.014
     - 0.502
     - -1.792 to 1.349
   * - schematic, seeds 1 to 300
     - 300
     - 0.031
     - 0.522
     - -1.462 to 1.548

Over 300 samples the sigma is within 3 % of the hand value on both netlists.
The 40-sample figures differ from it by -14 % and +4 %, which is the spread of
a 40-sample estimate (about 11 %). The seven blocks of 40 seeds from 1 to 280
give 0.375 % to 0.590 % on the extracted netlist and 0.444 % to 0.596 % on the
schematic. The same seed gives different draws on the extracted netlist and
the schematic, because Magic lists the units in another order. The wiring of
the extracted netlist lowers the sigma by its 0.9 % share of each resistor.
Each resistor on its own spreads by 0.360 % (RA) and 0.391 % (RB) over the
300 extracted samples, against 0.359 % by hand, and its mean is 6.531 kOhm
against 6.507 kOhm without mismatch, which is the +0.37 % shift that the kit's
draw predicts.

No per-term check (a fit of the ratio to the drawn terms, as in the pair offset
note) was run.


Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Kind
   * - ``resarray_systematic_ratio``
     - ``res_ratio.ratio_err_abs_pct`` at every corner, no mismatch
     - at most 0.05 %
     - binding
   * - ``resarray_ratio_sigma``
     - sigma of ``res_ratio.ratio_err_pct`` over seeds 1 to 40 at tt
     - at most 1.0 %
     - stretch

The systematic row holds the ratio error without mismatch below a tenth of the
hand sigma at every corner, so wiring that loads one resistor more than the
other fails even when the sigma looks normal. Of the trial layouts above it
fails the one whose resistors differ by two Via1 cuts, by a factor of five,
and passes those that differ by a few squares of metal. It sees the wiring only
because ``resarray_test`` is extracted with ``parasitics = "rc"``. The sigma
row is bound at about twice the hand value, so it fails once the mismatch
grows to about twice the kit's, while the 40-sample scatter (at most 0.60 %
over the seven blocks above) stays well below it. Both rows carry a reason,
because the bench never uses the supply voltage. In sign-off they read
6.5e-12 % and 0.439 %.
