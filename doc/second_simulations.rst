Second simulations of the squarer's shift
=========================================

Sign-off re-simulates the ``cw``, ``law`` and ``supply`` testbenches at every
corner, but two of the numbers behind them come from elsewhere. The sizing
code predicts the shift from the gm/ID tables without a transient, and every
testbench runs the quad on the kit's RF card (``rfmode=1``). We compared the
prediction with the ``cw`` testbench at every ci corner, and the RF card with
the quasi-static card in an otherwise equal ``cw`` run at the typical corner.
The testbenches also open their window long before the bias node VG has
settled, so we reran them at its slowest corner with a late window.

All runs below use the schematic netlist of the earlier sizes (quad
W = 120 um in 60 fingers, L = 1 um, RL = 4.0 kohm, CC = 1.5 pF, tail 1:8,
RV = 18 kohm) unless they say otherwise. The present sizes use 10 um fingers
(Squarer circuit and sizing). The testbench figures come from
``signoff run signoff/squarer.toml -v -j 3``.


Sizing prediction against the cw testbench
------------------------------------------

The sizing code's figures are those printed in Squarer sizing (``make size``).
The testbench figures are those of the sign-off run at the same corners.

.. list-table:: Shift at 30 mV, prediction against testbench
   :header-rows: 1

   * - Corner
     - Figure
     - Predicted
     - cw testbench
     - Difference
   * - tt_27c_1v20
     - shift at 3.1 GHz
     - 3.32 mV
     - 3.505 mV
     - +5.7 %
   * - tt_27c_1v20
     - shift at 4.2 GHz
     - 3.18 mV
     - 3.353 mV
     - +5.6 %
   * - tt_27c_1v20
     - shift at 5.3 GHz
     - 3.01 mV
     - 3.186 mV
     - +6.0 %
   * - tt_27c_1v20
     - ratio_5g3_3g1
     - 0.907
     - 0.909
     - +0.3 %
   * - ss_m40c_1v08_rcwcs
     - shift at 4.2 GHz
     - 5.33 mV
     - 5.163 mV
     - -3.2 %
   * - ss_85c_1v08_rcbcs
     - shift at 4.2 GHz
     - 2.02 mV
     - 2.119 mV
     - +4.8 %
   * - ff_85c_1v08_rcbcs
     - shift at 4.2 GHz
     - 2.06 mV
     - 2.164 mV
     - +4.9 %
   * - ff_85c_1v08_rcwcs
     - shift at 4.2 GHz
     - 2.58 mV
     - 2.622 mV
     - +1.7 %
   * - ff_m40c_1v32
     - shift at 4.2 GHz
     - 4.93 mV
     - 5.279 mV
     - +7.0 %

Over the six corners the testbench reads -3.2 to +7.0 % against the
prediction, and the weakest corner is the same in both (ss_85c_1v08_rcbcs).
The hf ratio agrees within 0.5 % at every corner (0.901 to 0.912 predicted,
0.901 to 0.917 on the testbench). The largest difference is at ff_m40c_1v32,
where the quad's ID'' in the cell lies furthest above the table's, which holds
it only at VSB = 0 (Squarer circuit and sizing, Check against the schematic).


Where the earlier model lost its shift
--------------------------------------

Before its RF input figures were replaced, the sizing code picked RL =
5.25 kohm at the same W, L, CC and ratio, and read 16 to 27 % under the
testbench. We split that error with one-off decks on that point's schematic
(``build/scratch/sizingfix/exp1.py``, analysed by ``split2.py`` in the same
folder with the sizing code of that time, none of them kept in the project).
They run the ``cw`` stimulus at 4.2 GHz and take the fundamental of V(GP) -
V(GN) over the window. The shift goes as the square of the gate amplitude, so
the square of its ratio is the part of the error that the gate network
explains.

.. list-table:: Error of the earlier model at 4.2 GHz
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - Testbench (mV)
     - Gate amplitude, predicted / simulated
     - From the gate amplitude
     - Rest
   * - tt_27c_1v20
     - 3.18
     - 4.188
     - 0.707 / 0.793
     - x 1.257
     - x 1.049
   * - ss_m40c_1v08_rcwcs
     - 5.36
     - 6.360
     - 0.714 / 0.790
     - x 1.225
     - x 0.968
   * - ss_85c_1v08_rcbcs
     - 2.01
     - 2.648
     - 0.703 / 0.788
     - x 1.259
     - x 1.047
   * - ff_85c_1v08_rcbcs
     - 2.04
     - 2.706
     - 0.692 / 0.781
     - x 1.274
     - x 1.039
   * - ff_85c_1v08_rcwcs
     - 2.56
     - 3.229
     - 0.709 / 0.794
     - x 1.254
     - x 1.007
   * - ff_m40c_1v32
     - 4.87
     - 6.625
     - 0.697 / 0.787
     - x 1.272
     - x 1.069

Almost all of the error was the gate amplitude. The model took the quad's gate
input from the 40 x 1 um device of Channel delay and the square-law shift (5
um fingers, 20 uA, source on the bulk), which shows 0.73 of its own Cgg at 4.2
GHz in series with 196 ohm (``python3 benches/study/run_study.py --sizes 40x1
--modes rf``), and applied that share to the table's Cgg of 465 fF, so it had
341 fF. For the present point, ``python3 benches/study/cell_point.py`` runs
one quad device alone at its bias in the cell. At tt it takes 199 fF in series
with 109 ohm at 4.2 GHz, which is 0.47 of its own Cgg at that bias (421 fF at
10 MHz) and 0.43 of the table's 465 fF. Put into the model's network of 50
ohm, CC and RB, that input gives a gate amplitude of 0.795, the figure the
same script simulates in the cell. We read the cause as the RF card's bulk
resistance (``rbulko`` and ``rwello``, 0.002 ng/W each), which depends on the
finger width alone and does not fall as the device gets wider. At 10 MHz in
weak inversion the series resistance of the gate input reads about 800 ohm at
every W from 4 to 240 um, so a wide device hides its gate-bulk capacitance at
the carrier. With 2 um fingers at 20 uA the share of the table's Cgg left at
4.2 GHz falls from 0.83 at W = 8 um to 0.45 at W = 120 um (``python3
benches/study/rf_input.py``), and the sizing code now holds these figures per
L and W.

The rest, -3 to +7 %, sits at the device, and it is what remains in the
comparison above. The tables hold the quad only at VSB = 0 and VDS = 0.6 V. At
the present point's bias in the cell, DC sweeps of one device in
``cell_point.py`` give an ID'' 1.9 to 5.7 % above the one at VSB = 0 and VDS =
0.6 V for the same current, and a gds/ID -20 to +21 % off the table's. The
single-device runs behind the new RF figures also put the shift at 4.2 GHz 2.4
% above its quasi-static value for a 120 um device, where the earlier figures,
from the same run of the 40 x 1 um device, took 0.7 % below it. The fit of
ID'' between the table's VGS points read up to 1.8 % high in weak inversion
against a 1 mV sweep, and the code now fits its logarithm, which comes within
0.4 %. The 800 ohm figure and the fit errors come from one-off decks that are
not kept.


Quasi-static card against the RF card
-------------------------------------

The variant run copies the run folder of ``cw`` at tt_27c_1v20 and sets
``rfmode=0`` on M1 to M4 in the copy of the cell netlist, and on nothing else
(the dummies, whose gates are on VSS, keep ``rfmode=1``). It was made with::

    signoff sim signoff/squarer.toml cw --corner tt_27c_1v20
    python3 -m cupel.variants cw build/signoff/squarer-ci.sim.cw/spec/cw/tt_27c_1v20 \
        build/variants/cw_tt --variants qs -j 1

and ``signoff sim`` gives the same rfmode=1 figures as the sign-off run. The
figures of the copy come from the same post-processing with the rfmode rule
left out (``cupel.post.figures``). Run through ``python3 -m cupel.post cw``,
the copy fails as it should, with ``XM1 (gate GP) has rfmode=0`` and the same
for XM2 to XM4.

.. list-table:: cw at tt_27c_1v20, quasi-static card against the RF card
   :header-rows: 1

   * - Figure
     - rfmode=1 (sign-off)
     - rfmode=0 (variant)
     - Change
   * - shift_3g1_mv
     - 3.505
     - 3.010
     - -14.1 %
   * - shift_4g2_mv
     - 3.353
     - 2.853
     - -14.9 %
   * - shift_5g3_mv
     - 3.186
     - 2.670
     - -16.2 %
   * - ratio_5g3_3g1
     - 0.909
     - 0.887
     - -2.4 %

The quasi-static card reads 14 to 16 % low. It shows the whole of Cgg at the
carrier (343 fF for one quad device at its bias in the cell at tt, from
``cell_point.py``), while the RF card hides most of the gate-bulk part behind
its bulk resistance and shows 199 fF at 4.2 GHz, so the gate gets a larger
share of the source through CC. At the earlier W = 24 um point the two cards
came within 2.4 % of each other, because a device of 12 fingers hides far
less. The card therefore matters most for a wide quad, and the rule that every
RF testbench runs the quad with ``rfmode=1`` stays.


Settling of the bias node
-------------------------

VG, the IBIAS pin, is the slowest node of the cell. It sees RV in series with
the diode MR against CCP and CCN (each through its 50 ohm half of the source),
CR, the gates and the resistor bodies. A tone that starts from the operating
point disturbs it, and it then settles over far more than the 40 ns that the
testbenches wait. It moves the three gate nodes together, so the difference
should hardly see it. We bounded its effect at ss_m40c_1v08_rcwcs, where res
and cap wcs and the cold make the node slowest, with::

    python3 benches/study/bias_window.py

The script runs ``cw``, ``law`` and ``supply`` at that corner with
``signoff sim``, finds the time constant of VG from the operating point and an
AC run into IBIAS at 100 kHz, and reruns each deck with every window moved
seven time constants after the stimulus, 20 ns long as before. With
``--trace`` it also writes one 4.2 GHz tone of ``cw`` from its start.

.. list-table:: Time constant of VG at ss_m40c_1v08_rcwcs
   :header-rows: 1

   * - Part
     - Value
   * - RV, from its drop at 10 uA
     - 19.59 kohm
   * - MR, 1/(gm + gds)
     - 6.07 kohm
   * - Resistance of the node at 100 kHz
     - 25.66 kohm
   * - CCP, CCN and CR (16 units of 549.3 fF)
     - 8.79 pF
   * - The rest of the node (gates and resistor bodies)
     - 1.01 pF
   * - Time constant, and seven of them
     - 251.3 ns, 1759 ns

The late windows run from 1760 to 1780 ns.

.. list-table:: Figures at ss_m40c_1v08_rcwcs, window at 40 ns against 1760 ns
   :header-rows: 1

   * - Figure
     - 40 to 60 ns (testbench)
     - 1760 to 1780 ns
     - Change
   * - cw.shift_3g1_mv
     - 5.2697
     - 5.2706
     - +0.017 %
   * - cw.shift_4g2_mv
     - 4.9785
     - 4.9798
     - +0.025 %
   * - cw.shift_5g3_mv
     - 4.7259
     - 4.7267
     - +0.017 %
   * - cw.ratio_5g3_3g1
     - 0.89681
     - 0.89681
     - below 0.001 %
   * - law.shift_15_mv
     - 1.2534
     - 1.2538
     - +0.028 %
   * - law.shift_30_mv
     - 4.9785
     - 4.9798
     - +0.025 %
   * - law.ratio
     - 3.9719
     - 3.9718
     - -0.003 %
   * - supply.idd_ua
     - 84.709
     - 84.706
     - -0.004 %

Every change is far inside 0.5 % of the shift, so the testbenches keep their
window at 40 to 60 ns. The same check with the earlier sizes and the earlier
window at 80 to 100 ns moved the 4.2 GHz shift by 0.063 %, and traces of that
tone at 20 and 40 points per carrier period showed that error of the fixed
time step, not VG, caused most of it.

The late runs take 466 k time points for ``cw``, 317 k for ``law`` and 167 k
for ``supply`` on the schematic, which is why they stay outside CI.


Not run
-------

No comparison was made on an extracted netlist, since the squarer has no
layout yet. Only the tt corner was run with the quasi-static card, and the
bias node was checked at ss_m40c_1v08_rcwcs alone. The RF input figures of the
sizing code come from single devices at tt, 27 C and 20 uA, and they were not
checked at the other corners except through the comparison with the testbench
above and the lone device at the cell's bias in ``cell_point.py``.
