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
``rfmode=1``, LVS model ``rfnmos``), because every RF bench runs them with the
RF card. Their fingers are 2 um wide, the finger width of the gm/ID tables,
since the RF card's capacitances depend on it.

The tail is a mirror of repeated units. MR is one unit (4 um in two fingers,
L = 1 um), diode connected on the node REF, and MT is N units drawn as one
device with N times the width and fingers. The mirror and the quad each carry
dummies at their row ends, as in the test cells of the primitives.

VG, the node that biases all three gate nodes through RB, must sit about 0.2 V
above the quad's VGS, so that MT stays saturated. We place a series rppd RV
above MR, so VG is the IBIAS pin itself, VGS(MR) plus 10 uA times RV. This
costs no current beyond IBIAS, where a separate diode branch would take
another 10 uA, and it lets the tail run at 90 uA within the 100 uA supply
budget. The source that drives IBIAS must then work into about 0.55 to 0.75 V,
which an ideal source on its own bench rail does. The sizing code takes RV as
the least value, in steps of 1 kohm, that keeps MT 100 mV above its VDSAT at
every ci corner, plus 20 mV for the error of its model.

GP and GN each reach VG through one RB, and GR through two RB in parallel. CR
is twice CC. GR carries two gates, so this makes its node the image of GP and
GN together: the same time constant and the same share of its output coupled
back through Cgd. A step on VG, or one common to both outputs, then moves both
halves alike and leaves the difference alone. The coupling capacitors have
their top plate on the gate, so the bottom plate's capacitance to the
substrate loads the 50 ohm source and not the gate node.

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
schematic and layout alike.


How the sizes are chosen
------------------------

The sizing code evaluates a grid of quad W (8 to 120 um) and L (the table's
lengths), load values, coupling capacitors and tail ratios, at every corner
of the ci set. For each point it biases the devices from the gm/ID tables and
predicts the figures below.

* Shift. A sine of amplitude a on a gate adds ID'' a^2 / 4 to the device's
  mean current. With the tail fixed, the replica gives back what the pair
  gains, so the output moves by RL ID'' a^2 / 2, where RL is taken in
  parallel with the quad's own output resistance (its gds/ID is about
  0.5 /V at L = 1 um, which takes 10 to 15 % off the shift).
* Gate amplitude. Each half is a 50 ohm source into CC in series with the
  gate node, which holds RB and the device. The device is a series R and C at
  the carrier, scaled from the RF card's figures in the note on the channel
  delay (20 uA, 5 um fingers), and the shift keeps that note's gate-referred
  loss.
* Rise. A two-pole model of one half, with the output node (1 pF, the Cgd of
  two devices and a 0.25 pF allowance for drain, wiring and the loads) and the
  gate node coupled through Cgd, gives the 10-90 % rise for a step of
  rectified current.
* Offset. The threshold term (3.9 mV um), the current-factor terms
  (0.5 % um, 4 nm of W and 2 nm of L per device) and the rppd mismatch of RLP
  against RLN, all referred to the output at the typical corner.
* Fault. Every load strip at a quarter of its length with its heads kept,
  0.257 of the load at 1 x 28.6 um.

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

The predictions were compared once with ngspice on the schematic netlist
(``make build/netlist/squarer.spice``), in one-off decks that are not kept in
the project. Each deck drives the cell from two 50 ohm halves in antiphase,
30 mV peak differential open circuit, with 1 pF on each output and IBIAS from
an ideal 10 uA source on its own rail. Every run starts from a fresh
operating point, and the shift is the mean of V(OUTP) - V(OUTN) from 80 to
100 ns minus the zero-input value, at 40 steps a carrier period. The two
halves of the window agree within 0.02 %, and a run at 100 steps a period
with ``reltol=1e-6`` moved the shift by less than 0.03 %. The zero-input
output read under 3e-7 mV at every corner.

.. list-table:: shift_4g2 (mV), sizing code against the schematic in ngspice
   :header-rows: 1

   * - Corner
     - Predicted
     - Simulated
     - Difference
   * - tt_27c_1v20
     - 2.80
     - 2.84
     - +1.6 %
   * - ss_m40c_1v08_rcwcs
     - 4.35
     - 4.12
     - -5.4 %
   * - ss_85c_1v08_rcbcs
     - 1.79
     - 1.86
     - +3.9 %
   * - ff_85c_1v08_rcbcs
     - 1.90
     - 1.96
     - +3.4 %
   * - ff_85c_1v08_rcwcs
     - 2.31
     - 2.29
     - -1.1 %
   * - ff_m40c_1v32
     - 4.24
     - 4.35
     - +2.5 %

The other figures agree as closely. At tt the hf ratio reads 0.979 predicted
and 0.989 simulated, and 15 mV in place of 30 mV gives a ratio of 4.00 at tt,
at ss -40 C and at ss 85 C. VG comes within 1.2 mV of the prediction at every
corner, TAIL reads up to 11 mV lower than predicted (the reason for the 20 mV
added to RV), and the supply current within 1.4 %. For the rise, a burst of
30 mV at 4.2 GHz switched on at a zero crossing gives 14.5 ns at tt and
15.2 ns at ff_85c_1v08_rcwcs. The code predicts 14.5 and 16.0 ns without the
0.25 pF allowance, and 17.9 and 19.8 ns with it. The allowance stays until an
extracted netlist replaces it.


Where the chosen point stands
-----------------------------

The chosen point meets every rule, but its weakest shift (1.79 mV predicted,
1.86 mV simulated) is under the 2 mV target, and its offset estimate of about
12.6 mV misses the 6 mV stretch row by a factor of two. The threshold term is
most of it.

The grid stops at W = 24 um for L = 1 um because the tables begin at
VGS = 0.2 V. At ff and 85 C, 0.2 V already carries 0.83 uA per um at
L = 1 um, so a wider quad at 22 uA a device falls outside the table and is
left out. A wider quad in weaker inversion gives more shift for the same
offset. In a one-off trial with the sweep of the gm/ID generator started at
VGS = 0.05 V (a table that is not kept in the project), the same code picked
W = 120 um, L = 1 um, RL = 5.25 kohm, CC = 1.5 pF and a ratio of 1 : 8, with
a weakest shift of 2.01 mV, an offset estimate of 5.41 mV, an hf ratio of
0.939 and a rise of 16.2 ns. That point was not simulated.

The quarter-length load fault reads under 1 mV at the four corners at 27 and
85 C, so sign-off catches it. At the two corners at -40 C the faulted shift
stays above 1 mV.


Not run
-------

Nothing here is extracted, since there is no layout yet, and the offset is a
hand model with no Monte Carlo behind it. Only the six ci corners were
predicted and checked, and the ngspice check covered the shift, hf ratio,
square law, rise, bias and supply of the schematic. Noise and compression
were not run. The RF input figures come from a single device at tt and 27 C
with 5 um fingers, and the body effect of the quad is fitted to one run at
tt.
