Squarer on per-finger device cards
==================================

The schematic gives each quad device one card of 12 fingers, but both
extractors (sign-off's Magic extraction and klayout-pex) write one card per
finger with ``ng=1``. The kit's RF card depends on the finger count (its dlq
grows by 40 nm below three fingers, and cfrw and rbulko scale with ng), so the
extracted quad will not simulate like the schematic's even before any wiring
is added. To see what sign-off will judge once the layout lands, we split the
schematic netlist the way the extractors will and ran the binding testbenches
on it at the six ci corners.


The per-finger netlist
----------------------

``python3 -m cupel.fingers`` reads ``build/netlist/squarer.spice`` and writes
``build/netlist/squarer_fingers.spice``. Every ``sg13_lv_nmos`` and
``sg13_lv_pmos`` card becomes ng cards of one finger each, with the same nets,
length and other parameters and a width of W/ng. We split every MOS device, not
only the quad, because the extractors do. MR, MT, the quad's dummies MD1 to MD4
and the tail's dummies are therefore split too. The .subckt line, the port
order and every other card are kept.

Each finger takes its device's name with the finger number appended, so XM1
becomes XM1_1 to XM1_12. No card keeps the bare name XM1, so the RF card rule of
the bench posts (``cupel.rfcheck``) finds none of the quad's names and judges
the quad by gate net, as it will on an extracted netlist. Every post of the run
below found 48 devices with ``rfmode=1`` on GP, GN and GR, adding up to the
quad's gate width. A finger that kept the bare name would make the rule judge
by name and report M2 to M4 missing, which a test shows.

The splitter refuses a card whose ng is missing or not a whole number of at
least one, a card with ``m`` other than 1, a card that sets diffusion areas or
perimeters (``as``, ``ad``, ``ps``, ``pd``, ``nrs``, ``nrd``), which do not split
by finger, a garbled card and an empty file.

.. list-table:: Devices at 10 um fingers (the present sizes)
   :header-rows: 1

   * - Device
     - Schematic card
     - Per-finger cards
   * - XM1 to XM4
     - 120 um, ng = 12, ``rfmode=1``
     - 4 x 12 of 10 um, ``rfmode=1``
   * - XMD1 to XMD4
     - 20 um, ng = 2, ``rfmode=1``
     - 4 x 2 of 10 um, ``rfmode=1``
   * - XMT
     - 32 um, ng = 16
     - 16 of 2 um
   * - XMR, XMTD1, XMTD2
     - 4 um, ng = 2
     - 3 x 2 of 2 um
   * - all MOS
     - 12 cards, 8 with ``rfmode=1``
     - 78 cards, 56 with ``rfmode=1``

``--finger-um`` redraws every ``rfmode=1`` device in fingers of another width
before the split. A device with its gate on GP, GN or GR keeps its width and
changes its finger count, and the dummies keep two fingers each, as in the
sizes file. It was used to study 10 um fingers at tt while the sizes still
held 2 um fingers (see The earlier 2 um sizes).


Figures at the ci corners
-------------------------

These are the figures of ``make fingers FINGERS_JOBS=4`` on the present sizes,
which runs ``signoff run signoff/squarer.toml --only spec -D cards=_fingers -j
4 --out build/signoff/squarer-fingers`` with the sparse solver. The ``cards``
entry of ``[vars]`` only selects ``build/netlist/squarer_fingers.spice`` as the
cell netlist, and is empty in the default run. Sign-off labels the figures
"met on the schematic" because the squarer has no layout. The run took 4 min
24 s of wall time and 17.2 CPU-minutes on four cores of a machine that was
also running ``.ci/run`` on two others. An earlier run of the same sizes with
KLU gave the same figures to five digits (Simulation time of the squarer's
sign-off). The figures below are read from the posts' logs in the run folder.

.. list-table:: Binding figures on the per-finger netlist, 10 um fingers
   :header-rows: 1

   * - Corner
     - shift_3g1 (mV)
     - shift_4g2 (mV)
     - shift_5g3 (mV)
     - hf ratio
     - law ratio
     - idd (uA)
   * - tt_27c_1v20
     - 3.558
     - 3.366
     - 3.152
     - 0.8858
     - 3.980
     - 88.41
   * - ss_m40c_1v08_rcwcs
     - 5.727
     - 5.411
     - 5.065
     - 0.8844
     - 3.969
     - 84.71
   * - ss_85c_1v08_rcbcs
     - 2.190
     - 2.079
     - 1.953
     - 0.8917
     - 3.987
     - 88.02
   * - ff_85c_1v08_rcbcs
     - 2.242
     - 2.120
     - 1.983
     - 0.8842
     - 3.987
     - 91.31
   * - ff_85c_1v08_rcwcs
     - 2.768
     - 2.606
     - 2.427
     - 0.8767
     - 3.986
     - 92.46
   * - ff_m40c_1v32
     - 5.766
     - 5.443
     - 5.091
     - 0.8829
     - 3.967
     - 87.84

Every binding row holds with the margin of the budgets in cupel-blocks
architecture. The weakest
shift at 4.2 GHz is 2.079 mV at ss_85c_1v08_rcbcs, 39 % above the 1.5 mV that
a 50 % margin on the 1.0 mV floor asks for. The lowest hf ratio is 0.877
(0.75 needed), the law ratio stays between 3.97 and 3.99, and the largest
current is 92.5 uA (333 uA allowed).

The layout may add up to 150 fF of wiring on GP and on GN. With the shift
scaling as ((CC + Cg) / (CC + Cg + Cw))^2 and CC + Cg near 2.35 pF at the
present 2 pF coupling capacitors, that costs about 12 % and would take the
weakest corner to about 1.83 mV. That figure is an estimate, not a run.

Sign-off holds each row at its limit, and a row missed on this netlist fails
the run with exit 1 (a copy of the earlier sizes with the loads at a quarter of
their length, run the same way, failed ``shift_4g2/schematic`` at three
corners). The margins above are read from the table, not checked by the run.


Against the sizing prediction
-----------------------------

The sizing code predicts the shift on per-finger cards, and
``cells/squarer/sizes.toml`` holds that prediction under ``[predicted]``. It
reads 1.3 to 10.1 % under the run, most at ff_m40c_1v32, where the one-card
prediction of the schematic is also 9.4 % low (Squarer circuit and sizing).
The hf ratio is predicted within 0.004. With 10 um fingers the per-finger
netlist gives 3 to 9 % more shift than the schematic's one card at every
corner, because its lower gate resistance matters more than its larger input
capacitance.

.. list-table:: shift_4g2 and hf ratio against the sizing code and the schematic
   :header-rows: 1

   * - Corner
     - Per finger, predicted (mV)
     - Per finger, run (mV)
     - Prediction error
     - hf ratio, predicted / run
     - Schematic, run (mV)
   * - tt_27c_1v20
     - 3.166
     - 3.366
     - -5.9 %
     - 0.886 / 0.886
     - 3.198
   * - ss_m40c_1v08_rcwcs
     - 5.332
     - 5.411
     - -1.5 %
     - 0.882 / 0.884
     - 4.979
   * - ss_85c_1v08_rcbcs
     - 2.012
     - 2.079
     - -3.2 %
     - 0.893 / 0.892
     - 2.011
   * - ff_85c_1v08_rcbcs
     - 2.044
     - 2.120
     - -3.6 %
     - 0.887 / 0.884
     - 2.055
   * - ff_85c_1v08_rcwcs
     - 2.573
     - 2.606
     - -1.3 %
     - 0.878 / 0.877
     - 2.469
   * - ff_m40c_1v32
     - 4.892
     - 5.443
     - -10.1 %
     - 0.880 / 0.883
     - 5.107


The earlier 2 um sizes
----------------------

Before the sizing code took the finger width as a variable, the quad had 60
fingers of 2 um (248 RF cards). ``make fingers`` on those sizes (commit of the
splitter, 25 min 21 s on 2 cores with KLU, machine shared at a load of about 2.5)
gave these figures, which led to the change.

.. list-table:: Binding figures on the per-finger netlist, earlier 2 um sizes
   :header-rows: 1

   * - Corner
     - shift_3g1 (mV)
     - shift_4g2 (mV)
     - shift_5g3 (mV)
     - hf ratio
     - law ratio
     - idd (uA)
   * - tt_27c_1v20
     - 2.732
     - 2.570
     - 2.387
     - 0.8736
     - 3.982
     - 87.25
   * - ss_m40c_1v08_rcwcs
     - 4.437
     - 4.171
     - 3.872
     - 0.8727
     - 3.972
     - 83.30
   * - ss_85c_1v08_rcbcs
     - 1.675
     - 1.582
     - 1.475
     - 0.8808
     - 3.988
     - 86.84
   * - ff_85c_1v08_rcbcs
     - 1.703
     - 1.602
     - 1.488
     - 0.8737
     - 3.989
     - 90.36
   * - ff_85c_1v08_rcwcs
     - 2.156
     - 2.015
     - 1.860
     - 0.8626
     - 3.988
     - 91.54
   * - ff_m40c_1v32
     - 4.373
     - 4.109
     - 3.812
     - 0.8717
     - 3.971
     - 86.68

The weakest shift was 1.582 mV at ss_85c_1v08_rcbcs, only 5 % above the
1.5 mV margin, before any wiring.

.. list-table:: Earlier 2 um sizes, per-finger figures against the schematic
   :header-rows: 1

   * - Corner
     - shift_4g2, schematic (mV)
     - shift_4g2, per finger (mV)
     - Change
     - hf ratio change
   * - tt_27c_1v20
     - 3.353
     - 2.570
     - -23.4 %
     - -3.9 %
   * - ss_m40c_1v08_rcwcs
     - 5.163
     - 4.171
     - -19.2 %
     - -3.2 %
   * - ss_85c_1v08_rcbcs
     - 2.119
     - 1.582
     - -25.4 %
     - -3.9 %
   * - ff_85c_1v08_rcbcs
     - 2.164
     - 1.602
     - -26.0 %
     - -4.0 %
   * - ff_85c_1v08_rcwcs
     - 2.622
     - 2.015
     - -23.1 %
     - -4.2 %
   * - ff_m40c_1v32
     - 5.279
     - 4.109
     - -22.2 %
     - -3.6 %

The split costs 19 to 26 % of the shift, most at the hot corners, and about
4 % of the hf ratio. The law ratio rises by 0.1 to 0.2 % and the current moves
by less than 0.01 %.

On those sizes a ``make fingers-10um`` target ran the three testbenches at
tt_27c_1v20 on the quad redrawn in 10 um fingers (``signoff sim signoff/squarer.toml cw law supply
--corner tt_27c_1v20 -D cards=_fingers10 -j 2``). It gave shift_3g1 3.047 mV,
shift_4g2 2.900 mV (13.5 % under the schematic), shift_5g3 2.730 mV, hf ratio
0.8959, law ratio 3.981 and 88.42 uA. The current is 1.2 uA above the 2 um
figure, which we have not traced. The target was removed once the sizes held
10 um fingers, and the present run gives 3.366 mV at tt with the 2 pF coupling
capacitors and 4.5 kohm loads of the new point.


Not run
-------

The per-finger netlist has no wiring resistance or capacitance, so it shows
the effect of the RF card's finger-count terms alone. The load fault, the
offset and the planned testbenches were not run on it.
