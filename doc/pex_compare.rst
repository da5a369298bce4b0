Second extraction of the squarer
================================

The squarer's testbenches run on its extraction by klayout-pex (kpex 0.6.12,
2.5D engine, with R and C), which ``make pex`` writes to
``build/pex/squarer.spice`` and ``signoff/squarer.toml`` hands to sign-off as
``extracted``. Sign-off still extracts the layout itself with Magic (8.3.629
on this machine), holds the kpex netlist to the schematic and to at least
half of Magic's capacitance, and keeps that netlist as the second extraction
we compare with.


The kpex run
------------

kpex needs Python 3.12 and runs from a venv of its own (``make kpex-venv``,
README). ``make pex`` runs it with these options:

.. list-table::
   :header-rows: 1

   * - Option
     - Why
   * - ``--2.5D --mode RC``
     - the analytic engine, with the wiring resistance
   * - ``--blackbox true``
     - keeps the 32 MIM units as ``cap_cmim`` devices. Without it kpex
       removes them and extracts their plates as wiring capacitance, which
       the kit's MIM model already holds.
   * - ``--reduce ticer``
     - removes the nodes with a time constant under 0.1 ps, which takes the
       netlist from 8,286 resistors and 17,425 capacitors to 845 and 6,995
   * - ``--schematic build/netlist/squarer.cdl``
     - kpex reads the xschem SPICE netlist as empty
   * - ``--threads 1``
     - one core, as every run of ours
   * - ``--cthresh 0.01f`` of the adapter
     - moves each of the 4,552 capacitors under 0.01 fF (8.8 fF of 593 fF)
       to ground at both of its ends, which leaves 2,839 capacitors. The
       capacitance of every node stays, and only those couplings are lost.
       0.01 fF is the threshold that kpex gives Magic by default.

kpex runs the LVS deck that it ships for the kit, with device merging off, to
find the nets. On the clean squarer that LVS ends with "Netlists don't match"
in its log, and kpex still exits 0 and writes the netlist. We do not use that
verdict. ``make klvs`` (the kit's own deck) and sign-off's LVS judge the
layout, and both match.

``cupel/kpexnet.py`` then makes the netlist ready for sign-off. kpex writes the
ports in the layout's order and makes a port of every labelled net, so the
adapter writes the schematic's ports in the schematic's order and keeps GP,
GN, GR, TAIL and REF inside. It stops on a schematic port that is missing or
listed twice, on a port that is neither a schematic port nor a labelled net,
and on a labelled net that is not in the netlist, since kpex names an
unlabelled net by a generated name such as ``$7``. It also sets
``pre_layout=0`` on every MOS card and ``postsim=1`` on every rppd card. The
kit's models otherwise add their own estimate of the gate overlap and fringe
and of the rppd head contacts, which the extracted wiring already holds.
Sign-off's Magic netlist carries both switches too. Last, ``make pex`` runs
``cupel.rfcheck`` on the result. kpex gives rfmode=1 to the 56 fingers inside
the ``rfnmos`` ring (48 on GP, GN and GR, and 8 dummies) and to no other
device.

The kpex run takes about 65 s on one core. With the threshold, the six ci
corners of sign-off take about as long on the kpex netlist as on Magic's
(Simulation time of the squarer's sign-off).


The binding rows on both netlists
---------------------------------

Both are sign-off runs at the six ci corners. The Magic column comes from
``signoff run signoff/squarer.toml -j 6``, recorded in commit d8fb128 before
sign-off took the kpex netlist. The kpex column comes from the sign-off of
``.ci/run`` on a clean clone of commit e4fd67c, on the netlist as signed off.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Magic, six corners
     - kpex, six corners
     - Weakest corner on kpex
   * - shift_4g2 (mV)
     - at least 1
     - 1.449 to 3.787
     - 1.580 to 4.119
     - ss_85c_1v08_rcbcs
   * - square_law_ratio
     - 3.3 to 4.7
     - 3.977 to 3.991
     - 3.975 to 3.990
     - ff_m40c_1v32
   * - hf_ratio
     - at least 0.5
     - 0.710 to 0.725
     - 0.744 to 0.760
     - ff_85c_1v08_rcwcs
   * - supply_current (uA)
     - at most 500
     - 84.7 to 92.4
     - 84.6 to 92.4
     - ff_85c_1v08_rcwcs
   * - burst_rise (ns)
     - at most 30
     - 9.90 to 11.82
     - 9.82 to 11.73
     - ss_m40c_1v08_rcwcs

Every binding row holds on the kpex netlist. Its shift is 9 % above Magic's at
the weakest corner and its hf ratio 0.03 higher, because kpex puts less
capacitance on GP and GN (next section). The stretch rows on kpex were offset
-4.975 mV (3 sigma of 40 samples at tt), noise_psd 0.009 to 0.527 dB and the
1 dB deviation -17.74 to -13.74 dBm, all met. The ``ook`` peak of ``make
signoff`` was 0.325 to 0.779 mV. The noise figure moves from run to run,
because the trnoise record does (0.056 to 0.426 dB in the same run on the
netlist with every capacitor).

The load fault (every load strip at a quarter of its length) fails
``shift_4g2`` on the kpex netlist at tt and at the three 85 C corners (0.821,
0.512, 0.518 and 0.642 mV) and meets it at ss_m40c_1v08_rcwcs and
ff_m40c_1v32 (1.349 and 1.314 mV), as it did on Magic's. All five faults of
``signoff/squarer.toml`` were caught.


Capacitance, kpex against Magic
-------------------------------

Four netlists are compared.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Made by
     - Capacitors
   * - ``build/pex/squarer.spice``
     - ``make pex`` (kpex, reduced by TICER, under 0.01 fF to ground)
     - 2839
   * - ``build/pex/squarer_allcaps.spice``
     - the same kpex run, reduced by TICER, with every capacitor
     - 6995
   * - ``build/pex/run/squarer__squarer/squarer_k25d_pex_netlist.spice``
     - the same kpex run, before TICER
     - 17425
   * - ``build/pex/squarer_magic.spice``
     - ``signoff extract signoff/squarer.toml squarer -D pex=`` (Magic)
     - 486

``make pexcompare`` runs ``python3 -m cupel.pexcompare build/pex/squarer.spice
--against build/pex/squarer_magic.spice --pairs 16``. The figures of this
section come from that command on the netlist with every capacitor
(``build/pex/squarer_allcaps.spice`` in place of ``build/pex/squarer.spice``),
which is what ``make pex`` wrote before the threshold. The five nets read the
same in both to the last digit. It reads both netlists
with the reader of ``make wiring``, so a node counts for the net before its
first dot or double underscore (``GP.$3.TopMetal2`` and ``gp__label1xn4`` are
both GP), and a coupling capacitor counts in full on both of its nets. The
total is the sum of every capacitor between two different nets. Capacitors
between two pieces of one net load nothing and are listed apart. In kpex these
are the 201.4 fF between pieces of VSS and the substrate, which kpex names VSS
too.

.. list-table::
   :header-rows: 1

   * - Net
     - kpex (fF)
     - Magic (fF)
     - kpex / Magic
   * - GP
     - 85.684
     - 112.171
     - 0.764
   * - GN
     - 85.921
     - 111.879
     - 0.768
   * - GR
     - 102.660
     - 141.578
     - 0.725
   * - OUTP
     - 26.841
     - 32.161
     - 0.835
   * - OUTN
     - 26.888
     - 32.184
     - 0.835
   * - all nets
     - 391.869
     - 536.635
     - 0.730
   * - all nets, as signed off
     - 397.073
     - 536.635
     - 0.740

The command fails when one of the five nets has no capacitor in one of the
netlists, when a netlist is missing or cannot be read, or when the kpex total
is under half of Magic's. Sign-off asks the same of a netlist given to it with
``extracted``, and sign-off stays the judge of that. Our sum leaves out the
capacitors within one net, and Magic's netlist has none, so our check is never
looser than a sum over every capacitor would be. Sign-off simulates the kpex
netlist (it is given as ``extracted`` in ``signoff/squarer.toml``). The
signed-off netlist holds 5.2 fF more between nets than the one with every
capacitor, because the small capacitors between two pieces of one net now go
to ground at both ends. A coupling pair loses what went to ground, GN to GP
from 22.126 to 21.767 fF.

TICER keeps the capacitance. The same command on the netlist before reduction
gives every figure above to the last digit. ``python3 -m cupel.pexcompare
build/pex/squarer_allcaps.spice --against
build/pex/run/squarer__squarer/squarer_k25d_pex_netlist.spice --labels
ticer,full`` gives a ratio of 1.0000 for every net and the total, and the
capacitance within VSS falls from 204.69 to 201.35 fF as nodes are merged.

Two kpex runs on the same layout (ours and the one in the main tree) gave the
same sums per net pair to 0.00001 fF, but a few capacitors between INP or INN
and pieces of VSS were split differently between the pieces, so the netlist is
not the same file twice. Two Magic extractions of the same layout differed
only in the numbers of the node pieces and the order of the resistor cards.
They hold the same values, and the same capacitance per net pair.


Hand check of OUTP
------------------

We took OUTP's shapes from the lvsdb of the kpex run and applied the
substrate coefficients of kpex's layer table for the kit, with
``python3 -m cupel.netcap build/pex/run/squarer__squarer/squarer.lvsdb.gz
--net OUTP`` (the table is read from the kpex venv). The areas and perimeters
are those that the kit deck's lvsdb gave in Squarer layout, Wiring
capacitance.

.. list-table::
   :header-rows: 1

   * - Layer
     - Area (um2)
     - Perimeter (um)
     - Area coefficient (aF/um2)
     - Fringe coefficient (aF/um)
     - Area part (fF)
     - Fringe part (fF)
   * - GatPoly
     - 0.860
     - 4.86
     - 87.433
     - 44.537
     - 0.075
     - 0.216
   * - Metal1
     - 23.931
     - 275.92
     - 35.015
     - 39.585
     - 0.838
     - 10.922
   * - Metal2
     - 24.006
     - 167.19
     - 18.180
     - 34.798
     - 0.436
     - 5.818
   * - Metal3
     - 15.415
     - 103.28
     - 11.994
     - 31.352
     - 0.185
     - 3.238

The sum is 1.534 + 20.194 = 21.73 fF, as if every shape stood alone over the
field. kpex's 26.84 fF for OUTP is 1.24 times that and Magic's 32.16 fF 1.48
times, so the extractions and the hand figure agree well within a factor of 2.

The coefficients are the same in the kit's Magic extraction rules. The area
coefficients also follow from the kit's typical interconnect stack (its ITF
description) as parallel plates, with the dielectrics from the bottom of the
field oxide up to the layer taken in series (eps0 = 8.854 aF/um). The 0.4 um
trench that the ITF lists under the field oxide is left out, as kpex's own
stack does.

.. list-table::
   :header-rows: 1

   * - Layer
     - Height (um)
     - Parallel plate (aF/um2)
     - kpex table (aF/um2)
   * - GatPoly
     - 0.40
     - 87.43
     - 87.433
   * - Metal1
     - 1.08
     - 33.60
     - 35.015
   * - Metal2
     - 2.00
     - 18.15
     - 18.180
   * - Metal3
     - 3.03
     - 11.98
     - 11.994
   * - Metal4
     - 4.06
     - 8.940
     - 8.948
   * - Metal5
     - 5.09
     - 7.131
     - 7.136
   * - TopMetal1
     - 6.43
     - 5.645
     - 5.649
   * - TopMetal2
     - 11.23
     - 3.232
     - 3.233

Every layer agrees within 0.2 % except Metal1, which is 4 % above the plate.
The fringe and sidewall coefficients cannot be checked this way.

Only 5.27 fF of kpex's OUTP is to VSS (Magic 5.28 fF), a quarter of the hand
figure. The rest goes to the nets under and beside OUTP, because most of its
Metal1 and Metal2 is not over the field. Its Metal1 straps run on its own drain
diffusion between the gate fingers of GR (19.7 of its 23.9 um2), and its
Metal2 crosses the gates. The 19.7 um2 here and the 14.8 um2 below come from a
one-off overlap count on the same lvsdb, which is not among the tools.
``python3 -m cupel.pexcompare
build/pex/run/squarer__squarer/squarer_k25d_pex_netlist.spice --against
build/pex/squarer_magic.spice --split OUTP,GR`` lists kpex's capacitance by
the layers at the ends of each capacitor. 7.91 fF of OUTP to GR is fringe from
OUTP's Metal1 down to GR's gate poly, and 3.18 fF of OUTP to TAIL is Metal1 to
Metal1 beside it. Metal3 is the part of OUTP that lies over open field
(14.8 of its 15.4 um2), and there the two meet. The hand figure gives 3.42 fF,
and kpex puts 2.96 fF from OUTP's Metal3 onto the substrate and 0.17 fF onto
Metal1 of VSS (``--split OUTP,VSS``).

A field figure has no lateral coupling, which the extractors add. With the
sidewall coupling of OUTP to every other net added by hand (next section),
14.36 fF at the full coefficient, the hand figure becomes 36.1 fF against
Magic's 32.16 fF, and with half of it 28.9 fF against kpex's 26.84 fF. Both
stay about 10 % high, because the hand figure does not let a neighbour shield
the fringe.

GP was not checked this way. Most of its poly is gate, which the device model
holds, and its TopMetal1 lies on the MIM plates of the coupling array, so a
field figure would say little about it. Its coupling to GN is checked below.


Where the two differ
--------------------

The pairs that differ most, from ``make pexcompare`` on the netlist with every
capacitor:

.. list-table::
   :header-rows: 1

   * - Pair
     - kpex (fF)
     - Magic (fF)
     - Sidewall by hand, full (fF)
     - Magic less half of it (fF)
   * - INN, INP
     - 24.651
     - 45.863
     - 42.04
     - 24.84
   * - GN, GP
     - 22.126
     - 29.922
     - 27.93
     - 15.96
   * - GP, GR
     - 10.439
     - 18.110
     - 15.54
     - 10.34
   * - GN, GR
     - 11.459
     - 18.123
     - 17.87
     - 9.19
   * - OUTP, TAIL
     - 5.665
     - 8.828
     - 6.38
     - 5.64
   * - OUTN, TAIL
     - 5.736
     - 8.867
     - 6.69
     - 5.52
   * - OUTN, OUTP
     - 2.417
     - 3.997
     - 3.32
     - 2.34
   * - GR, VSS
     - 53.332
     - 74.908
     - 2.67
     - 73.58
   * - GP, VSS
     - 30.221
     - 41.026
     - 5.65
     - 38.20
   * - GN, VSS
     - 29.009
     - 40.063
     - 4.86
     - 37.63
   * - unlabelled nets, VSS
     - 7.390
     - 29.631
     -
     -
   * - unlabelled nets among themselves
     - 1.511
     - 14.433
     -
     -

The hand sidewall is ``python3 -m cupel.netcap
build/pex/run/squarer__squarer/squarer.lvsdb.gz --net INP --against INN``
(and so on). For every pair of facing edges of the two nets on one layer, up
to 8 um apart and with no shape of any net between them, it adds the facing
length times the layer's sidewall coefficient over (distance + offset). The
coefficients are the same in kpex's table and in the kit's Magic rules.

Most of the difference between signal nets is the sidewall coefficient. kpex
0.6.12 counts half of the coefficient for a facing pair, and Magic counts all
of it. A comment in kpex's sidewall extraction says that Magic counted the full value on every edge until
its version 8.3.679, and the Magic on this machine is 8.3.629. Where a pair is mostly sidewall,
Magic's figure less half of the hand sidewall lands on kpex's figure within
0.3 fF (INN-INP, GP-GR, OUTP-TAIL, OUTN-OUTP). kpex's split by layer
(``--split INP,INN`` and ``--split GP,GN`` as above) matches the hand figure
at half the coefficient layer by layer.

.. list-table::
   :header-rows: 1

   * - Pair and layer
     - kpex (fF)
     - Half the hand sidewall (fF)
   * - INP-INN on Metal4
     - 13.457
     - 13.457
   * - INP-INN on Metal5
     - 7.550
     - 7.562
   * - GP-GN on TopMetal2
     - 7.644
     - 7.621
   * - GP-GN on TopMetal1
     - 3.875
     - 3.874
   * - GP-GN on Metal3
     - 1.320
     - 1.305
   * - OUTP-OUTN on Metal2
     - 1.578
     - 1.577

Over all 66 pairs of the twelve labelled nets, half the hand sidewall comes
to 90.4 fF of the 144.8 fF between the two totals.

Which count is right was not settled. As a lower bound, the plate between the
side faces of two lines (eps0 times 4.1 times the thickness over the
distance) gives 59 aF/um for Metal4 at 0.3 um. kpex gives 81 aF/um there and
Magic 163 aF/um. For TopMetal2, 3 um thick at 2 um, the plate gives 54 aF/um,
kpex 29 aF/um and Magic 58 aF/um. So kpex's half is below the plate on
TopMetal2 and Magic's full value far above it on Metal4. A field solver would
decide. None was run, and kpex's FasterCap engine was not tried.

The GP-GN coupling is the one the shift feels most (Squarer layout, Shift on
the extracted netlist). By hand, 22.99 fF of its 27.93 fF of sidewall is on
TopMetal2 (15.24 fF) and TopMetal1 (7.75 fF) in the coupling array, which is
the split that the layout note left unmeasured. kpex lies 6.2 fF above
Magic's figure less half the sidewall, and its layer split shows where:
4.12 fF of fringe between TopMetal1 of one net and TopMetal2 of the other, and
1.59 fF between the MIM top plates of the two nets.

The couplings to VSS differ by more than their sidewall. Magic gives GR
21.6 fF more than kpex, and GP and GN 10.8 and 11.1 fF more, while their hand
sidewall to VSS is 2.7, 5.6 and 4.9 fF. GR carries eight MIM units on VSS and
GP and GN four each on INP and INN, and the top plate of an 18.2 um unit over
the substrate at the Metal5 area coefficient would be 2.36 fF, which fits.
We tested that guess on ``caparray_test`` (``signoff extract
signoff/primitives.toml caparray_test`` against kpex run by hand with the
options of ``make pex`` but no reduction). Its four 5 um units on TA would add
0.71 fF to TA to VSS in Magic, but TA to VSS is 7.03 fF in Magic and 7.06 fF in
kpex. The guess does not hold for that array, and the cause was not found.

The unlabelled nets do not match one to one. kpex names nine, the joints of
the load and bias resistor strings. Magic names 35 by their position, the same
joints and 26 more that carry no device, 0.9 to 3.1 fF each, coupled to VSS
and to one another. At three of the points they are named after, the layout
holds the layers of an rppd head (GatPoly, pSD, SalBlock, PolyRes and EXTBlock)
with Activ and Metal1. kpex shows no such net. What Magic extracts there was
not found.


Shift on the three netlists
---------------------------

``make pexshift`` runs ``cw`` at tt_27c_1v20 with ``signoff sim`` on the
schematic, on Magic's netlist and on four forms of the kpex netlist, with
``-D pex=`` choosing the netlist. The times are the wall time of each run of
four transients (15,812 steps with KLU), one run at a time on one core of a
machine that was running two ``.ci/run`` at the same time, so only their
ratios mean much.

.. list-table::
   :header-rows: 1

   * - Netlist
     - shift_3g1 (mV)
     - shift_4g2 (mV)
     - shift_5g3 (mV)
     - hf ratio
     - Time (s)
   * - schematic
     - 3.3527
     - 3.1974
     - 3.0529
     - 0.9106
     - 7
   * - Magic
     - 2.7477
     - 2.3435
     - 1.9756
     - 0.7190
     - 69
   * - kpex, as signed off
     - 2.9213
     - 2.5511
     - 2.2017
     - 0.7537
     - 57
   * - kpex with every capacitor
     - 2.9201
     - 2.5497
     - 2.2003
     - 0.7535
     - 84
   * - kpex before TICER, every capacitor
     - 2.9200
     - 2.5496
     - 2.2001
     - 0.7535
     - 551
   * - kpex as signed off, without ``pre_layout=0`` and ``postsim=1``
     - 2.7496
     - 2.3586
     - 2.0014
     - 0.7279
     - 62

The kpex netlist gives 8.9 % more shift at 4.2 GHz than Magic's, and both
stay well below the schematic (20 % and 27 % less), where the quad has one RF
card per device and no wiring (Squarer layout, Shift on the extracted netlist).
Most of the gap between the two extractions is the capacitance on GP and GN,
26 fF less per net in kpex, which the sidewall count explains above.

TICER moves no figure by more than 0.01 % and the threshold none by more than
0.07 %, and together they cut the time of the run by a factor of ten. Without
the post-layout switches the kit's models add their own overlap and fringe
estimate on top of the extracted wiring, and the shift falls by 7.5 %, which
happens to land near Magic's figure. In ``burst`` at tt_27c_1v20 the
threshold moved the rise from 10.8784 to 10.8776 ns and took the run from
about 160 s to 59 s (``signoff sim signoff/squarer.toml burst --corner
tt_27c_1v20`` with each netlist).
