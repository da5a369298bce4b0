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
the RF card. Their fingers are 2 um wide, the finger width of the gm/ID tables.
The RF card's input at the carrier depends on the finger width and on the total
width, so the sizing code holds its own figures for this finger (see How the
sizes are chosen).

The tail is a mirror of repeated units. MR is one unit (4 um in two fingers,
L = 1 um), diode connected on the node REF, and MT is N units drawn as one
device with N times the width and fingers. The mirror and the quad each carry
dummies at their row ends, as in the test cells of the primitives.

VG, the node that biases all three gate nodes through RB, must sit about 0.2 V
above the quad's VGS, so that MT stays saturated. We place a series rppd RV
above MR, so VG is the IBIAS pin itself, VGS(MR) plus 10 uA times RV. This
costs no current beyond IBIAS, where a separate diode branch would take
another 10 uA. With the 1:8 mirror the tail runs at 77 uA at tt, and the cell
draws 87 uA, IBIAS included. The source that drives IBIAS must work into 0.46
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
gates, which takes 200 ns at ss_m40c_1v08_rcwcs, far longer than the 80 ns
that the testbenches wait. At that corner a window seven of these time
constants late moves no shift by more than 0.07 %, and most of that is error
of the fixed time step (Second simulations of the squarer's shift, Settling of
the bias node). The coupling capacitors have their top plate on the gate, so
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

The sizing code evaluates a grid of quad W (8 to 120 um) and L (the table's
lengths of at least 1 um), load values, coupling capacitors and tail ratios,
at every corner of the ci set. For each point it biases the devices from the
gm/ID tables and predicts the figures below.

* Shift. A sine of amplitude a on a gate adds ID'' a^2 / 4 to the device's
  mean current. With the tail fixed, the replica gives back what the pair
  gains, so the output moves by RL ID'' a^2 / 2, where RL is taken in
  parallel with the quad's own output resistance. At the picked point gds/ID
  is 0.65 to 0.79 /V, which takes 9 to 11 % off the shift. ID'' is read from
  the tables at the device's current density by fitting its logarithm through
  the three nearest VGS points, because it grows about exponentially in weak
  inversion.
* Gate amplitude. Each half is a 50 ohm source into CC in series with the
  gate node, which holds RB and the device. The device is a series R and C at
  the carrier, taken per L and W from single-device runs of the RF card with
  2 um fingers (20 uA, tt, 27 C, 0.3 V from source to bulk, made by
  ``python3 benches/study/rf_input.py``, see RF input figures and body factor
  of the quad). A test of the sizing code repeats the AC run of the 120 um
  device. The card's bulk resistance depends on the finger width alone and
  does not fall as the device gets wider, so a wide device hides most of its
  gate-bulk capacitance at the carrier. The figures are kept as a share of the
  table's Cgg at the same current, which holds VSB = 0 and VDS = 0.6 V. At
  4.2 GHz and L = 1 um an 8 um device shows 0.83 of that Cgg and a 120 um
  device 0.45, which for the quad at tt is 0.45 of 465 fF. The shift is scaled by
  the same runs' ratio of the shift at the carrier to its quasi-static value
  for the same gate voltage, 0.91 to 1.06 over the grid.
* Rise. A two-pole model of one half, with the output node (1 pF, the Cgd of
  two devices and a 0.25 pF allowance for drain, wiring and the loads) and the
  gate node coupled through Cgd, gives the 10-90 % rise for a step of
  rectified current.
* Offset. The threshold term (3.9 mV um), the current-factor terms
  (0.5 % um, 4 nm of W and 2 nm of L per device) and the rppd mismatch of RLP
  against RLN, all referred to the output at the typical corner.
* Fault. Every load strip at a quarter of its length with its heads kept,
  0.277 of the load for the picked strips of 2 x 7.47 um. With the load cut,
  the drains rise by the lost drop, (4.0 - 1.1) kohm x 39 uA or about 0.11 V
  at tt, which the tables at VDS = 0.6 V cannot show. We therefore start from
  the clean shift_4g2 and move ID'', gds/ID and the input capacitance at the
  carrier along their slopes in VDS (``DRAIN_SLOPES``, see RF input figures and
  body factor of the quad). The higher drains raise ID'' and the gate
  amplitude and take less of the shift through the quad's own output
  conductance. The report counts the fault as caught where the prediction
  stays under 1 mV with 8 % to spare, which covers the error of the shift
  prediction in Check against the schematic.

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
offset, hf ratio, rise and weakest shift, and picks the front point of least
offset whose weakest shift is at least 2 mV. When no point reaches 2 mV, it
takes the strongest.


Check against the schematic
---------------------------

We compared the predictions with the testbenches of sign-off on the
schematic netlist, made by ``make build/netlist/squarer.spice
build/benches/cw.spice build/benches/law.spice build/benches/supply.spice``
and ``signoff run signoff/squarer.toml -j 3`` (Testbenches of the squarer).
The gate amplitude and the operating point come from ``python3
benches/study/cell_point.py``. It places the schematic netlist in the
testbenches' source, loads and bias at every ci corner, takes the operating
point and runs an AC analysis at 4.2 GHz, where the gate amplitude is the
magnitude of V(GP) - V(GN) over the open-circuit voltage of the whole source.
It then runs one quad device alone at the cell's bias, and compares both with
the sizing code's figures for the sizes in ``cells/squarer/sizes.toml``.

.. list-table:: shift_4g2, sizing code against the cw testbench
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - Testbench (mV)
     - Prediction off by
     - Gate amplitude, predicted / simulated
   * - tt_27c_1v20
     - 3.18
     - 3.353
     - -5.3 %
     - 0.788 / 0.795
   * - ss_m40c_1v08_rcwcs
     - 5.33
     - 5.163
     - +3.3 %
     - 0.794 / 0.792
   * - ss_85c_1v08_rcbcs
     - 2.02
     - 2.119
     - -4.6 %
     - 0.783 / 0.790
   * - ff_85c_1v08_rcbcs
     - 2.06
     - 2.164
     - -4.6 %
     - 0.775 / 0.783
   * - ff_85c_1v08_rcwcs
     - 2.58
     - 2.622
     - -1.7 %
     - 0.791 / 0.796
   * - ff_m40c_1v32
     - 4.93
     - 5.279
     - -6.6 %
     - 0.780 / 0.788

The gate amplitude is the share of the open-circuit source voltage of one
half that reaches the gate, and the model comes within 1.1 % of it at every
corner. The rest of the difference sits at the device, in figures that the
tables hold only at VSB = 0 and VDS = 0.6 V. In the cell the quad sits 0.27 to
0.33 V above its bulk and at a VDS of 0.57 to 0.90 V. DC sweeps of one device
in the same script put its ID'' there 1.9 to 5.7 % above the one at VSB = 0
and VDS = 0.6 V for the same current. Its gds/ID at the operating point
differs from the table's by -20 to +21 %, which in parallel with RL moves the
shift by about 2 %. The hf ratio is predicted within 0.5 % (0.901 to 0.912
against 0.901 to 0.917 on the testbench). VG comes within 1.2 mV of the
prediction at every corner, TAIL within 6.4 mV, and the tail current within
1.8 %.

The burst rise was checked with a transient of the schematic,
``python3 benches/study/burst_rise.py``. The same source switches 30 mV at
4.2 GHz on at a zero crossing, and the script takes the 10-90 % rise of
V(OUTP) - V(OUTN) averaged over one carrier period, with the final value taken
80 to 100 ns after the start. It reads 10.3 ns at tt_27c_1v20 and 11.1 ns at
ff_85c_1v08_rcwcs. The code predicts 9.6 and 10.6 ns without the 0.25 pF
allowance and 11.6 and 12.7 ns with it, so the schematic, whose devices and
resistors carry some capacitance of their own, falls between the two. The
allowance stays until an extracted netlist replaces it.

Before the RF input figures were taken per W for the 2 um finger, the code
picked RL = 5.25 kohm and read 16 to 27 % under the testbench. Its figures
then came from the 40 x 1 um device of Channel delay and the square-law shift
(5 um fingers), which shows 0.73 of its own Cgg at 4.2 GHz. One quad device of
60 fingers at its bias in the cell at tt takes 199 fF at 4.2 GHz, which is
0.47 of its own Cgg there (421 fF) and 0.43 of the table's 465 fF
(``cell_point.py``). The sizing code's 0.45 comes from a lone device at 20 uA
and VDS = 0.6 V, while the quad in the cell runs at 19.3 uA and VDS = 0.75 V
at tt. Second simulations of the squarer's shift (Where the earlier model lost
its shift) splits that error into its parts.


Quarter-length load fault
-------------------------

The planted fault ``load_quarter_length`` runs in ``signoff run
signoff/squarer.toml -j 2``, which patches a copy of the project, rebuilds the
schematic, its netlists and the benches from the patched sizes, and simulates
shift_4g2 alone on the cw testbench at the six ci corners. That part took 42 s
and 48 s in two such runs on two cores, with the same figures. The faulted
copy fails the row at the three corners at 85 C and meets it at the other
three.

.. list-table:: Faulted shift_4g2, sizing code against the cw testbench
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - Testbench (mV)
     - Prediction off by
     - Load alone, off by
     - Row
   * - tt_27c_1v20
     - 0.975
     - 1.030
     - -5.3 %
     - -8.0 %
     - met
   * - ss_m40c_1v08_rcwcs
     - 1.661
     - 1.627
     - +2.1 %
     - -1.4 %
     - met
   * - ss_85c_1v08_rcbcs
     - 0.616
     - 0.652
     - -5.6 %
     - -7.9 %
     - failed
   * - ff_85c_1v08_rcbcs
     - 0.626
     - 0.665
     - -5.8 %
     - -8.1 %
     - failed
   * - ff_85c_1v08_rcwcs
     - 0.784
     - 0.818
     - -4.2 %
     - -7.0 %
     - failed
   * - ff_m40c_1v32
     - 1.529
     - 1.613
     - -5.2 %
     - -8.1 %
     - met

The column "Load alone" is what ``make size`` predicted before the drain
slopes were added, when it scaled the clean shift by the cut load and kept the
quad at the table's VDS. It read up to
8.1 % low, more than the clean shift does, and put tt under 1 mV (0.947 mV),
so the documents claimed the fault was caught there. With the drain slopes the
faulted prediction is off by -5.8 to +2.1 %, close to the error of the clean
shift at the same corner, because the ratio of faulted to clean shift now
comes within 2.5 % of the testbench's. At tt the prediction of 0.975 mV sits
within the 8 % margin of the limit, so the report leaves that corner to the
simulation, which finds 1.030 mV.


Where the chosen point stands
-----------------------------

The chosen point (W = 120 um, L = 1 um, RL = 4.0 kohm, CC = 1.5 pF, 1:8)
meets every rule. Its weakest shift is 2.02 mV predicted and 2.12 mV on the
testbench, both at ss_85c_1v08_rcbcs, and its offset estimate of 4.31 mV meets
the 6 mV stretch row, with the threshold term the largest part of it. The
point sits at the widest W of the grid, which is also the widest width of the
RF input figures. A wider quad can be expected to lower the offset further
for the same shift, but it would need RF input figures of its own.

The quarter-length load fault is caught by shift_4g2 at the three corners at
85 C only (see Quarter-length load fault). At tt and at the two corners at
-40 C the faulted copy still meets the row.


Not run
-------

Nothing here is extracted, since there is no layout yet, and the offset is a
hand model with no Monte Carlo behind it. Only the six ci corners were
predicted and checked, and the ngspice check covered the shift, hf ratio,
square law, rise, bias and supply of the schematic. Noise and compression
were not run. The RF input figures come from single devices at tt and 27 C
and at one current, and the body effect of the quad is fitted to one run at
tt. The drain slopes come from one device at 20 uA and 0.3 V above its bulk,
and the fault prediction keeps the carrier's shift ratio at its clean value.
