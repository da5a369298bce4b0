Squarer circuit and sizing
==========================

The squarer turns the energy of the RF burst into a DC shift between OUTP and
OUTN. Four equal ``sg13_lv_nmos`` devices share the source node TAIL. M1 and M2
take the input on GP and GN and drain into OUTN, while M3 and M4 sit at the
reference GR and drain into OUTP. The tail current is fixed, so whatever M1 and
M2 gain from the square of the input, M3 and M4 give up, and the output
V(OUTP) - V(OUTN) rises with input power. The sizes are chosen by
``cupel.sizing`` and written to ``cells/squarer/sizes.toml``, and
``cupel.squarer_schematic`` writes the schematic ``cells/squarer/squarer.sch``
from that file. Both run under ``make size``. The generated report (Squarer
sizing) holds the chosen sizes and the predicted figures per corner.

.. list-table:: Ports of squarer
   :header-rows: 1

   * - Port
     - Direction
     - Connection
   * - INP, INN
     - input
     - bottom plates of CCP and CCN
   * - OUTP, OUTN
     - output
     - drains of M3 and M4, drains of M1 and M2, and the loads RLP and RLN
   * - IBIAS
     - input
     - the bias node VG, which carries the 10 uA reference into RV and MR
   * - VDD
     - supply
     - top of RLP and RLN
   * - VSS
     - ground
     - sources of MR and MT, every bulk and rppd body, CR, every dummy


Circuit
-------

The quad devices are the kit's RF variant (symbol ``sg13_lv_rf_nmos``,
``rfmode=1``, LVS model ``rfnmos``), because every RF testbench runs them with
the RF card. Each has 12 fingers of 10 um. The sizing code chose that finger
width because both extractors write one RF card per finger, and the kit's RF
card behaves differently with one finger than with many (see Finger width and
the extracted netlist).

The tail is a mirror of repeated units. MR is one unit (4 um in two fingers,
L = 1 um), diode connected on the node REF, and MT is N units drawn as one
device with N times the width and fingers. The mirror and the quad each carry
dummies at their row ends, as in the test cells of the primitives.

VG, the node that biases all three gate nodes through RB, must sit about 0.2 V
above the quad's VGS, so that MT stays saturated. We place a series rppd RV
above MR, so VG is the IBIAS pin itself, VGS(MR) plus 10 uA times RV. This
costs no current beyond IBIAS, where a separate diode branch would take
another 10 uA. With the 1:8 mirror the tail runs at 78 uA at tt, and the cell
draws 88 uA, IBIAS included. The source that drives IBIAS must work into 0.46
to 0.63 V over the ci corners, which an ideal source on its own testbench rail
does. These are operating points of the schematic from ``python3
benches/study/cell_point.py`` (see Check against the schematic). The sizing
code takes RV as the least value, in steps of 1 kohm, that keeps MT 100 mV
above its VDSAT at every ci corner, plus 20 mV for the error of its model.

GP and GN each reach VG through one RB, and GR through two RB in parallel. CR
is twice CC. GR carries two gates, so this makes its node the image of GP and
GN together: the same time constant and the same share of its output coupled
back through Cgd. A step on VG, or one common to both outputs, then moves both
halves alike and leaves the difference alone. This matters because VG is the
slowest node of the cell. It sees RV and MR against CCP, CCN, CR and the
gates, which takes 251 ns at ss_m40c_1v08_rcwcs, far longer than the 40 ns
that the testbenches wait. At that corner a window seven of these time
constants late moves no shift by more than 0.03 % (Second simulations of the
squarer's shift, Settling of the bias node). The coupling capacitors have their top plate on the gate, so
the bottom plate's capacitance to the substrate loads the 50 ohm source and
not the gate node.

.. list-table:: Matched groups declared in the schematic
   :header-rows: 1

   * - Group
     - Kind
     - Devices
     - Dummies in the schematic
   * - quad
     - mos
     - M1 to M4
     - MD1 to MD4, two gates each, gates on VSS, drain and source on TAIL
   * - tail
     - mos
     - MR, MT
     - MTD1, MTD2, every terminal on VSS
   * - loads
     - rppd
     - RLP1 to RLP4, RLN1 to RLN4
     - RLD1, RLD2, every terminal on VSS
   * - coupling
     - cmim
     - CCP1 to CCP4, CCN1 to CCN4
     - CD1 to CD16, a frame one unit wide around two rows of four

The sizes file also holds the arrangement that these dummies assume (rows,
dummy gates per row end, dummy strips, the capacitor frame), so the layout
generator must read it from there. CR and the resistors RB and RV are not
matched groups and have no dummies. The quarter-length load fault is written
in the sizes file as ``quarter_l_um``, so a fault patch changes one number for
schematic and layout alike. The planted fault ``load_quarter_length``
(``tests/faults/load_quarter_length.patch``) sets the load's ``l_um`` to it.


How the sizes are chosen
------------------------

The sizing code evaluates a grid of quad W (8 to 120 um), finger width (2, 4,
5 and 10 um) and L (the table's lengths of at least 1 um), load values,
coupling capacitors and tail ratios, at every corner of the ci set. W must be
an even number of fingers, because the group generator draws the fingers in
pairs around a shared drain, so with 10 um fingers W runs from 20 to 120 um in
steps of 20 um. For each point the code biases the devices from the gm/ID
tables and predicts the figures below.

* Shift. A sine of amplitude a on a gate adds ID'' a^2 / 4 to the device's
  mean current. With the tail fixed, the replica gives back what the pair
  gains, so the output moves by RL ID'' a^2 / 2, where RL is taken in
  parallel with the quad's own output resistance. At the picked point gds/ID
  is 0.65 to 0.79 /V, which takes 10 to 13 % off the shift. ID'' is read from
  the tables at the device's current density by fitting its logarithm through
  the three nearest VGS points, because it grows about exponentially in weak
  inversion.
* Gate amplitude. Each half is a 50 ohm source into CC in series with the
  gate node, which holds RB and the device. The device is a series R and C at
  the carrier, taken per L, finger width and W from single-device runs of the
  RF card (20 uA, tt, 27 C, 0.3 V from source to bulk, made by
  ``python3 benches/study/rf_input.py``, see RF input figures and body factor
  of the quad). There are two sets of these figures. One is for the quad as
  the extractors write it, one card per finger, and the rules are held on it.
  The other is for the schematic's one card of ng fingers, which the report
  gives beside it. The figures are kept as a share of the table's Cgg at the
  same current, which holds VSB = 0 and VDS = 0.6 V. At 4.2 GHz the picked
  120 x 1 um device in 10 um fingers shows 0.65 of that Cgg behind 27 ohm
  when split and 0.53 behind 116 ohm as one card, against 465 fF at tt. Tests
  of the sizing code repeat the AC run of a 120 um device in both forms. The
  shift is scaled by the same runs' ratio of the shift at the carrier to its
  quasi-static value for the same gate voltage, 0.82 to 1.06 over the grid.
* Rise. A two-pole model of one half, with the output node (1 pF, the Cgd of
  two devices and a 0.25 pF allowance for drain, wiring and the loads) and the
  gate node coupled through Cgd, gives the 10-90 % rise for a step of
  rectified current.
* Offset. The threshold term (3.9 mV um), the current-factor terms
  (0.5 % um, 4 nm of W and 2 nm of L per device) and the rppd mismatch of RLP
  against RLN, all referred to the output at the typical corner.
* Fault. Every load strip at a quarter of its length with its heads kept,
  0.273 of the load for the picked strips of 2 x 8.435 um. With the load cut,
  the drains rise by the lost drop, (4.5 - 1.23) kohm x 39 uA or about 0.13 V
  at tt, which the tables at VDS = 0.6 V cannot show. We therefore start from
  the clean shift_4g2 and move ID'', gds/ID and the input capacitance at the
  carrier along their slopes in VDS (``DRAIN_SLOPES``, see RF input figures and
  body factor of the quad). The higher drains raise ID'' and the gate
  amplitude and take less of the shift through the quad's own output
  conductance. The report counts the fault as caught where the prediction
  stays under 1 mV with 8 % to spare. That margin covered the error of the
  shift prediction with 2 um fingers, but with the present 10 um fingers the
  clean shift reads up to 9.4 % low and the faulted shift up to 7.8 % low
  (Check against the schematic).

.. list-table:: Rules of the sizing code
   :header-rows: 1

   * - Rule
     - Limit
   * - quad L
     - at least 1 um
   * - area of each load
     - at least 40 um2 of rppd
   * - RB (CC + Cgate) at typical
     - 2 to 3 ns (RB is set for 2.5 ns)
   * - weakest shift_4g2 over the ci corners
     - 1.5 to 3 mV
   * - hf ratio at every ci corner
     - at least 0.75
   * - rise at every ci corner
     - at most 20 ns
   * - M1 to M4 and MT at every ci corner
     - VDS at least VDSAT + 100 mV, with VDSAT = max(2 ID/gm, 4 UT)
   * - supply current, IBIAS included
     - at most 100 uA at typical and 333 uA at every corner

The code keeps the points that meet every rule, takes their Pareto front in
offset, hf ratio, rise, weakest shift and RF cards, and picks the front point of
least offset whose weakest shift is at least 2 mV. When no point reaches 2 mV,
it takes the strongest. RF cards count the quad and its dummies as the
extractors write them, 4 ng + 8 (the four dummies MD1 to MD4 carry two fingers
each). The tail mirror's cards are not RF and are not counted.


Check against the schematic
---------------------------

We compared the one-card predictions with the testbenches of sign-off on the
schematic netlist, made by ``make netlists benches`` and ``signoff run
signoff/squarer.toml -j 2`` (Testbenches of the squarer). That run took 2 min
on two cores, the load fault included. The gate amplitude and the operating
point come from ``python3 benches/study/cell_point.py``. It places the
schematic netlist in the testbenches' source, loads and bias at every ci
corner, takes the operating point and runs an AC analysis at 4.2 GHz, where the
gate amplitude is the magnitude of V(GP) - V(GN) over the open-circuit voltage
of the whole source. It then runs one quad device alone at the cell's bias, and
compares both with the sizing code's figures for the sizes in
``cells/squarer/sizes.toml``.

.. list-table:: shift_4g2, sizing code (one card per device) against the cw testbench on the schematic
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - Testbench (mV)
     - Prediction off by
     - Gate amplitude, predicted / simulated
   * - tt_27c_1v20
     - 2.98
     - 3.198
     - -6.7 %
     - 0.775 / 0.778
   * - ss_m40c_1v08_rcwcs
     - 4.99
     - 4.979
     - +0.2 %
     - 0.780 / 0.777
   * - ss_85c_1v08_rcbcs
     - 1.91
     - 2.011
     - -5.1 %
     - 0.771 / 0.774
   * - ff_85c_1v08_rcbcs
     - 1.95
     - 2.055
     - -5.3 %
     - 0.763 / 0.767
   * - ff_85c_1v08_rcwcs
     - 2.41
     - 2.469
     - -2.3 %
     - 0.776 / 0.779
   * - ff_m40c_1v32
     - 4.63
     - 5.107
     - -9.4 %
     - 0.767 / 0.772

The gate amplitude is the share of the open-circuit source voltage of one
half that reaches the gate, and the model comes within 0.7 % of it at every
corner. The rest of the difference sits at the device, in figures that the
tables hold only at VSB = 0 and VDS = 0.6 V and only for 2 um fingers. In the
cell the quad sits 0.30 to 0.35 V above its bulk and at a VDS of 0.52 to
0.85 V. DC sweeps of one device in the same script put its ID'' there 1.1 to
5.1 % above the one at VSB = 0 and VDS = 0.6 V for the same current. Its gds/ID
at the operating point differs from the table's by -18 to +25 %, which in
parallel with RL moves the shift by about 2 %. The hf ratio is predicted within
0.8 % (0.901 to 0.913 against 0.897 to 0.920 on the testbench), and the square
law ratio reads 3.97 to 3.99. VG comes within 1.2 mV of the prediction at every
corner and the tail current within 1.5 %. TAIL sits 20 to 31 mV above the
prediction, where it came within 6.4 mV with 2 um fingers, so the 10 um finger
needs more VGS than the table's 2 um finger for the same current. The error
is on the safe side for MT, whose headroom it adds to. The 10 um finger also
has less gate capacitance than the table's RF card, which widens every finger
by a fixed offset (347 fF at 10 MHz and tt, against the table's 465 fF). RB
(CC + Cgate) is therefore about 2.38 ns on the schematic where the code sets
2.50 ns, still inside its window of 2 to 3 ns.

The burst rise was checked with a transient of the schematic,
``python3 benches/study/burst_rise.py``. The same source switches 30 mV at
4.2 GHz on at a zero crossing, and the script takes the 10-90 % rise of
V(OUTP) - V(OUTN) averaged over one carrier period, with the final value taken
80 to 100 ns after the start. It reads 10.8 ns at tt_27c_1v20 and 11.7 ns at
ff_85c_1v08_rcwcs. The code predicts 10.5 and 11.6 ns without the 0.25 pF
allowance and 12.7 and 14.0 ns with it, so the schematic, whose devices and
resistors carry some capacitance of their own, falls between the two. The
allowance stays until an extracted netlist replaces it.

Earlier sizes (120 um in 2 um fingers, RL = 4.0 kohm, CC = 1.5 pF) were
checked the same way and read 3.3 % over to 6.6 % under the testbench. Second
simulations of the squarer's shift (Where the earlier model lost its shift)
covers how the RF input figures came to be taken per W.


Finger width and the extracted netlist
--------------------------------------

The schematic writes each quad device as one card of ng fingers, because that
is the card the kit's PDK writes for a multi-finger device, and it is likely the
closer one to silicon. Both extractors instead write one card per finger, and
sign-off will judge the extracted netlist, so the binding rows are held on the
per-finger prediction. The kit's RF card gives each card a bulk resistance of
0.002 ng / W, so a split device has far less of it and shows more of its
gate-bulk capacitance at the carrier (see RF input figures and body factor of
the quad). With narrow fingers the split quad loses about a fifth of its
shift. With 10 um fingers it gains a little, because the split device's much
smaller Rin (27 against 116 ohm at 4.2 GHz and tt) matters more than its larger
Cin.

The finger width also sets the cost of every extracted run, since the RF cards
dominate the time per step. The table gives the point that the pick takes for
each finger width (from the report Squarer sizing, made by ``make size``).

.. list-table:: Pick per finger width, weakest ci corner
   :header-rows: 1

   * - Finger (um)
     - Quad
     - RF cards, split / schematic
     - RL, CC
     - Offset (mV)
     - Weakest shift, split / schematic (mV)
   * - 2
     - 120 x 1 um, ng = 60
     - 248 / 8
     - 5.0 kohm, 2.0 pF
     - 5.21
     - 2.04 / 2.53
   * - 4
     - 120 x 1 um, ng = 30
     - 128 / 8
     - 4.75 kohm, 2.0 pF
     - 4.99
     - 2.05 / 2.33
   * - 5
     - 120 x 1 um, ng = 24
     - 104 / 8
     - 4.75 kohm, 2.0 pF
     - 4.99
     - 2.07 / 2.27
   * - 10 (picked)
     - 120 x 1 um, ng = 12
     - 56 / 8
     - 4.5 kohm, 2.0 pF
     - 4.77
     - 2.01 / 1.91

The pick is the same rule as before, least offset among the front points whose
weakest shift is at least 2 mV, and it lands on 10 um fingers because they keep
the most gate amplitude per unit of offset. It also has the fewest cards, so
the card count did not have to decide anything. The card count does sit on the
front, so a point with more cards and nothing better is dropped.

To check the per-finger prediction, we split the schematic netlist of the
sign-off run by hand into one card per finger (56 RF cards, no RC) and ran the
cw testbench's deck of that run at two corners with ngspice's sparse solver.
The split files were kept out of the project.

.. list-table:: shift_4g2 of the split schematic netlist, no RC
   :header-rows: 1

   * - Corner
     - Predicted, split (mV)
     - Simulated, split (mV)
     - Prediction off by
     - Simulated, split over one card
     - hf ratio, predicted / simulated
   * - tt_27c_1v20
     - 3.17
     - 3.365
     - -5.9 %
     - +5.2 %
     - 0.886 / 0.886
   * - ss_85c_1v08_rcbcs
     - 2.01
     - 2.079
     - -3.2 %
     - +3.4 %
     - 0.893 / 0.892

Each of these runs took 75 s. The per-finger prediction is off by about as
much as the one-card prediction at the same corner. For the earlier 2 um sizes
the sizing code puts the split quad 22 % under its one-card figure at tt, close
to the 23 % (3.35 to 2.57 mV) that an earlier hand split of that netlist gave,
which was not repeated here.


Quarter-length load fault
-------------------------

The planted fault ``load_quarter_length`` runs in ``signoff run
signoff/squarer.toml -j 2``, which patches a copy of the project, rebuilds the
schematic, its netlists and the benches from the patched sizes, and simulates
shift_4g2 alone on the cw testbench at the six ci corners. The patch sets the
load strips to 2.11 um, a quarter of 8.435 um, which leaves 0.27 of the load
with the heads kept. That part took 40 s on two cores. The faulted copy fails
the row at tt and at the three corners at 85 C, and meets it at the two
corners at -40 C.

.. list-table:: Faulted shift_4g2, sizing code (one card per device) against the cw testbench on the schematic
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - Testbench (mV)
     - Prediction off by
     - Row
   * - tt_27c_1v20
     - 0.918
     - 0.984
     - -6.8 %
     - failed
   * - ss_m40c_1v08_rcwcs
     - 1.562
     - 1.583
     - -1.3 %
     - met
   * - ss_85c_1v08_rcbcs
     - 0.581
     - 0.620
     - -6.3 %
     - failed
   * - ff_85c_1v08_rcbcs
     - 0.591
     - 0.632
     - -6.5 %
     - failed
   * - ff_85c_1v08_rcwcs
     - 0.738
     - 0.776
     - -5.0 %
     - failed
   * - ff_m40c_1v32
     - 1.438
     - 1.560
     - -7.8 %
     - met

The prediction starts from the clean shift_4g2 and moves it along the drain
slopes, so it carries the error of the clean shift at the same corner. At tt
the testbench reads 0.984 mV, only 1.6 % under the limit, so that corner is
caught by a narrow margin. On the split quad the sizing code predicts 0.977 mV
at tt, which the report leaves to the simulation, and the fault passes at both
corners at -40 C there too.


Where the chosen point stands
-----------------------------

The chosen point (W = 120 um in 12 fingers of 10 um, L = 1 um, RL = 4.5 kohm,
CC = 2.0 pF, 1:8) meets every rule on the split quad. Its weakest shift is
2.01 mV predicted for the split quad, and 1.91 mV predicted and 2.01 mV on the
testbench for the schematic, all at ss_85c_1v08_rcbcs. That sits inside the
window of 1.5 to 3 mV on the schematic. Its offset estimate of 4.77 mV, with
the threshold term the largest part of it, meets the 6 mV stretch row at the
typical corner. The row fails at -40 C (Testbenches of the squarer, Offset).
The quad and its dummies are 56 RF cards when extracted, where the 2 um
fingers of the earlier sizes gave 248.

The point sits at the widest W of the grid and at its widest finger, which
are also the limits of the RF input figures. A wider quad or a wider finger
can be expected to do better still, but either would need RF input figures of
its own.

The quarter-length load fault is caught by shift_4g2 at tt and at the three
corners at 85 C (see Quarter-length load fault). At the two corners at -40 C
the faulted copy still meets the row.


Offset against Monte Carlo
--------------------------

``make mc`` runs the offset testbench at tt_27c_1v20 with fixed seeds, 500
samples with every mismatch section of the kit on, and 200 samples each with
the mismatch left on the MOS devices only or on the passives only (Testbenches
of the squarer, Offset). Its figures are in Offset Monte Carlo. The table sets
them against the sizing code's terms for the present sizes (Squarer sizing,
Offset). The model's MOS sigma is the root sum of squares of its threshold
(1.49 mV) and current-factor (0.32 mV) terms.

.. list-table:: Output offset sigma at tt_27c_1v20
   :header-rows: 1

   * - Part
     - Sizing model (mV)
     - ``make mc`` (mV)
     - Samples
     - Difference
   * - MOS devices
     - 1.52
     - 1.67
     - 200
     - +9.8 %
   * - rppd and cap_cmim
     - 0.44 (RLP against RLN)
     - 0.45
     - 200
     - +2 %
   * - all
     - 1.59
     - 1.70
     - 500
     - +6.9 %
   * - \|mean\| + 3 sigma
     - 4.77
     - 5.12
     - 500
     - +7.3 %

The passives agree with the load term alone. RB, RV and the capacitors carry
no DC current that differs between the halves, so their mismatch adds nothing
at the operating point, which the run bears out. The MOS part reads about
10 % above the model. That is about two standard errors of a sigma from 200
samples (5 %), so the run suggests, without settling it, that the model is
low there. We did not split the MOS mismatch into its threshold, current
factor, W and L parts, so which term falls short is not known. One candidate
is the 2 nm sigma of L, which the model counts only as a current factor.
The mean is +0.03 mV over 500 samples, in line with the zero that the model
assumes.

The sign-off row with 40 samples (the first 40 seeds of the same run) reads
5.95 mV, from a mean of -0.76 mV and a sigma of 1.73 mV. It meets the 6 mV
stretch row by less than 1 %, mostly because those 40 samples happen to
lean negative. The 500-sample figure of 5.12 mV is the better estimate.


Not run
-------

The figures here are of the schematic. The extracted squarer is in Squarer
layout and Design review (row 24), and the Monte Carlo runs of ``make mc``
are on the schematic only. The per-finger prediction was checked
on a schematic netlist split by hand, without RC, at two corners only. Only
the six ci corners were predicted and checked, and the ngspice check covered
the shift, hf ratio, square law, rise, bias and supply of the schematic. Noise
and compression were not run. The RF input figures come from single devices at
tt and 27 C and at one current. The gm/ID tables, the body factor and the drain
slopes all come from 2 um fingers in one card, and the sizing applies them to
every finger width and to the split quad. The fault prediction keeps the
carrier's shift ratio at its clean value.
