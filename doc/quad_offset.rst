Input offset of the matched quad
================================

The test cell ``quad_test`` holds the detector's input quad on its own. Four
``sg13_lv_nmos`` devices (W = 8 um in four fingers, L = 1 um) share the source
net TAIL. M1 and M2 drain into OUTN, and M3 and M4 drain into OUTP. M1 takes
its gate from GP and M2 from GN, while M3 and M4 share GR. In the squarer GP and
GN carry the input and GR the reference, so a DC error between the M1 and M2
half and the M3 and M4 half appears at the output like a signal. This note
defines that offset, estimates its sigma from the kit's mismatch parameters and
compares the estimate with Monte Carlo.

The layout places the devices in two rows, ABCD over DCBA, where A to D stand
for units of two fingers of M1 to M4, with two dummy gates at each row end. In the schematic these are the dummies MD1 to MD4 (W = 4 um in
two fingers each), with their gates on VSS and their drains and sources on
TAIL, so they carry no current.

.. list-table:: Ports of quad_test
   :header-rows: 1

   * - Port
     - Connection
   * - OUTN
     - drains of M1 and M2
   * - OUTP
     - drains of M3 and M4
   * - GP, GN
     - gates of M1 and M2
   * - GR
     - gates of M3 and M4
   * - TAIL
     - common source, and the drains and sources of the dummies
   * - VSS
     - bulk of every device, gates of the dummies


Testbench
---------

The testbench ``quad_offset`` treats the quad as a differential pair whose
halves are M1 + M2 and M3 + M4. An ideal 40 uA source pulls the tail current out
of TAIL, so each device carries 10 uA at balance. OUTN and OUTP are both held at
VDD/2 + 0.2 V by voltage sources, so the output conductance plays no part. The
gates sit at a common mode of VDD/2. GP and GN both get the common mode plus
vd/2, and GR gets the common mode minus vd/2. A DC sweep moves vd from -30 mV to
+30 mV in 50 uV steps, and the offset is the vd at which I(OUTN) equals I(OUTP).

The sign convention is ``vos_mv = v(GP) - v(GR)`` at balance, in mV, with GN
equal to GP. A positive value means the M1 + M2 half needs the higher gate
voltage. The deck also prints the magnitude, ``vos_abs_mv``, for the systematic
offset row. As in the pair offset testbench, the swept source is in millivolts
and is scaled down by the E sources.

The outputs sit 0.2 V above the gates, which keeps every device well out of
the triode region at all three corners. The values below come from one ``.op``
of the same bias with the plain corner models (no mismatch).

.. list-table:: Operating point of each device at balance
   :header-rows: 1

   * - Corner
     - VGS (V)
     - Vth (V)
     - VDS (V)
     - VDSsat (V)
     - gm/ID (1/V)
   * - tt, 27 C, 1.2 V
     - 0.340
     - 0.281
     - 0.540
     - 0.132
     - 16.7
   * - ss, -40 C, 1.08 V
     - 0.406
     - 0.354
     - 0.606
     - 0.105
     - 20.4
   * - ff, 85 C, 1.32 V
     - 0.279
     - 0.210
     - 0.479
     - 0.155
     - 14.3

At tt each device runs at the current density of the interdigitated pair
(1.25 uA per um of width), and gm/ID is the same 16.7 /V.


Hand calculation
----------------

The kit's mismatch terms are listed in the pair offset note ("Input offset of
the interdigitated nmos pair", section "Mismatch in the kit"). M1 and M2 are in
parallel with equal gate voltages, so each half acts as one device of
16 um x 1 um. Its area terms are those of a 16 um2 device, and its absolute W
and L terms are those of one 8 um device divided by sqrt(2), because two
devices draw them independently. The offset between the halves is sqrt(2)
times the term of one half. The threshold term is already a gate voltage, and
the current-factor terms are referred to the gate by dividing by gm/ID::

    threshold   sqrt(2) * 3.9 mV / sqrt(16)          = 1.379 mV
    mobility    sqrt(2) * 0.5 % / sqrt(16) = 0.177 %  / 16.7 = 0.106 mV
    width       4 nm / 8 um                = 0.050 %  / 16.7 = 0.030 mV
    length      2 nm / 1 um                = 0.200 %  / 16.7 = 0.120 mV

    sigma(vos) = sqrt(1.379^2 + 0.106^2 + 0.030^2 + 0.120^2) = 1.39 mV

The extracted netlist holds one device per finger (2 um x 1 um, eight to a
half), so each half draws eight W and L terms. The width and length terms
become 0.060 mV each and the total 1.39 mV again. The result is the same as
for the common-centroid pair, whose devices have the same area per side (see
the pair offset note, section "Common-centroid pair").


Monte Carlo result
------------------

Each sample is one ngspice run with ``.option seed=N`` and the ``_mismatch``
sections of the corner libraries, as described in the pair offset note. The
runs were:

* extracted, seeds 1 to 40 (sign-off): ``signoff run signoff/primitives.toml``
* extracted, seeds 1 to 300: ``signoff sim signoff/primitives.toml quad_offset
  --samples 300 --corner tt_27c_1v20``
* schematic: ``signoff sim signoff/primitives.toml quad_offset --schematic
  --samples 40`` (and ``--samples 300``)

Means and ranges were read from the run logs of every sample.

.. list-table:: Input offset voltage at tt, 27 C, 1.2 V
   :header-rows: 1

   * - Source
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Range (mV)
   * - hand calculation
     -
     -
     - 1.39
     -
   * - extracted netlist, seeds 1 to 40 (sign-off)
     - 40
     - -0.01
     - 1.65
     - -3.30 to 4.05
   * - extracted netlist, seeds 1 to 300
     - 300
     - -0.07
     - 1.39
     - -3.92 to 4.05
   * - schematic, seeds 1 to 40
     - 40
     - 0.19
     - 1.49
     - -3.11 to 2.79
   * - schematic, seeds 1 to 300
     - 300
     - 0.01
     - 1.48
     - -4.45 to 4.17

Over 300 samples the extracted netlist gives 1.39 mV, the hand value, and the
schematic gives 1.48 mV, 6 % above it. The 40-sample figures are 19 % (extracted)
and 7 % (schematic) high. A 40-sample sigma has a spread of its own of about
11 %, so both are ordinary draws, and the hand model holds well within the
factor of two that it has to catch.

Without mismatch the schematic gives an offset below 3e-9 mV at all three
corners (``signoff sim signoff/primitives.toml quad_offset --schematic
--samples 0``). The sign-off extraction carries the wiring resistance
(``parasitics = "rc"``), and the sign-off run reads -0.0172 mV at ss,
-0.0173 mV at tt and -0.0174 mV at ff, a twelfth of the row's limit.


Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Kind
   * - ``quad_systematic_offset``
     - ``quad_offset.vos_abs_mv`` at every corner, no mismatch
     - at most 0.2 mV
     - binding
   * - ``quad_offset_sigma``
     - sigma of ``quad_offset.vos_mv`` over seeds 1 to 40 at tt
     - at most 2.8 mV
     - stretch

The systematic limit follows the rule of ``pair_id_systematic_offset``, a tenth
of the hand-calculated sigma of the interdigitated pair. The sigma row allows
twice the hand value, so only a fault in the bench or the layout that doubles
the spread will show.
