Second simulations of the squarer's shift
=========================================

Sign-off re-simulates the ``cw``, ``law`` and ``supply`` testbenches at every
corner, but two of the numbers behind them come from elsewhere. The sizing
code predicts the shift from the gm/ID tables without a transient, and every
testbench runs the quad on the kit's RF card (``rfmode=1``). We compared the
prediction with the ``cw`` testbench at every ci corner, and the RF card with
the quasi-static card in an otherwise equal ``cw`` run at the typical corner.

All runs below use the schematic netlist of the sizes in Squarer sizing (quad
W = 24 um in 12 fingers, L = 1 um, RL = 7.5 kohm, CC = 2 pF, tail 1:9, RV =
28 kohm). The
testbench figures come from ``signoff run signoff/squarer.toml -v -j 3``.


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
     - 2.83 mV
     - 2.855 mV
     - +0.9 %
   * - tt_27c_1v20
     - shift at 4.2 GHz
     - 2.80 mV
     - 2.843 mV
     - +1.5 %
   * - tt_27c_1v20
     - shift at 5.3 GHz
     - 2.77 mV
     - 2.823 mV
     - +1.9 %
   * - tt_27c_1v20
     - ratio_5g3_3g1
     - 0.979
     - 0.989
     - +1.0 %
   * - ss_m40c_1v08_rcwcs
     - shift at 4.2 GHz
     - 4.35 mV
     - 4.117 mV
     - -5.4 %
   * - ss_85c_1v08_rcbcs
     - shift at 4.2 GHz
     - 1.79 mV
     - 1.857 mV
     - +3.8 %
   * - ff_85c_1v08_rcbcs
     - shift at 4.2 GHz
     - 1.90 mV
     - 1.962 mV
     - +3.3 %
   * - ff_85c_1v08_rcwcs
     - shift at 4.2 GHz
     - 2.31 mV
     - 2.287 mV
     - -1.0 %
   * - ff_m40c_1v32
     - shift at 4.2 GHz
     - 4.24 mV
     - 4.348 mV
     - +2.5 %

At tt the testbench reads 0.9 to 1.9 % above the prediction, and over the six
corners the two stay within 5.4 % of each other, with both signs. The largest
difference is cold (ss_m40c_1v08_rcwcs), where the prediction is high. The weakest corner is
the same in both (ss_85c_1v08_rcbcs). The prediction loses a little more
toward 5.3 GHz than the testbench does, so it puts the hf ratio 1 % low. A
factor of 2, or a shift of the wrong sign, would stand out at once in this
table.


Quasi-static card against the RF card
-------------------------------------

The variant run copies the sign-off run folder of ``cw`` at tt_27c_1v20 and
sets ``rfmode=0`` on M1 to M4 in the copy of the cell netlist, and on nothing
else (the dummies, whose gates are on VSS, keep ``rfmode=1``). It was made
with::

    python3 -m cupel.variants cw build/scratch/benches/signoff_real_run/spec/cw/tt_27c_1v20 \
        build/scratch/benches/variants/cw_tt --variants qs

where ``build/scratch/benches/signoff_real_run`` is a copy of the sign-off
run folder ``build/signoff/squarer-ci``. The figures of the copy come from the
same post-processing with the rfmode rule left out (``cupel.post.figures``).
Run through ``python3 -m cupel.post cw``, the copy fails as it should, with
``XM1 (gate GP) has rfmode=0`` and the same for XM2 to XM4.

.. list-table:: cw at tt_27c_1v20, quasi-static card against the RF card
   :header-rows: 1

   * - Figure
     - rfmode=1 (sign-off)
     - rfmode=0 (variant)
     - Change
   * - shift_3g1_mv
     - 2.855
     - 2.924
     - +2.4 %
   * - shift_4g2_mv
     - 2.843
     - 2.894
     - +1.8 %
   * - shift_5g3_mv
     - 2.823
     - 2.856
     - +1.2 %
   * - ratio_5g3_3g1
     - 0.989
     - 0.977
     - -1.2 %

The quasi-static card reads 1.2 to 2.4 % high. That is far less than the 12 %
of the single 40 x 1 um device driven straight from 50 ohm in Channel delay and
the square-law shift. We read the difference as the effect of the coupling
capacitor. With CC = 2 pF in series, the gate gets CC / (CC + Cgate) of the
source voltage. With a quad device of about 0.1 pF (scaled from the 40 x 1 um
device of that note), that share hardly depends on the gate input impedance
that the RF card changes. In an early
trial with a stand-in cell (40 x 1 um quad devices, CC = 0.4 pF), the RF card
read 11 to 21 % higher than the quasi-static one, because its lower effective
gate capacitance at the carrier raised the gate's share of the capacitive
divider. The card therefore matters most where CC is small against Cgate,
and the rule that every RF testbench runs the quad with ``rfmode=1`` stays.


Not run
-------

Neither comparison was made on an extracted netlist, since the squarer has no
layout yet. Only the tt corner was run with the quasi-static card. The
stand-in trial used an ideal tail source and an ideal VG, and is not kept in
the project.
