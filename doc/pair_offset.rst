Input offset of the interdigitated nmos pair
============================================

The test cell ``pair_id_test`` contains the interdigitated pair M1 and M2
(``sg13_lv_nmos``, W = 8 um in four fingers, L = 1 um) and two dummies whose
gates are tied to VSS and whose drains and sources are on S, so they carry no current.
The testbench ``pair_offset`` measures the input offset voltage of the pair under
the kit's mismatch models, and we check its Monte Carlo sigma against a hand
estimate from the kit's mismatch parameters.

.. list-table:: Ports of pair_id_test
   :header-rows: 1

   * - Port
     - Connection
   * - D1, D2
     - drains of M1 and M2
   * - G1, G2
     - gates of M1 and M2
   * - S
     - common source (tail)
   * - VSS
     - bulk of every device, gates of the dummies


Testbench
---------

Both drains are held at VDD/2 by voltage sources, so the output conductance
plays no part, and an ideal 20 uA source pulls the tail current out of S. The
gates sit at a common mode of VDD/2, and a DC sweep moves the differential input
from -30 mV to +30 mV in 50 uV steps. The offset is the differential input at
which the two drain currents are equal, found with ``meas dc ... when``. The
sweep spans about 15 sigma, so every sample crosses inside it.

The sign convention is ``vos_mv = v(G1) - v(G2)`` at balance, in mV. A positive
value means M1 needs the higher gate voltage, for example because its threshold
was drawn higher. The swept source is in millivolts and is scaled down by the
two E sources, so the measure prints directly as ``vos_mv``. The deck also
prints its magnitude, ``vos_abs_mv``, for the systematic offset row.

The operating point below comes from one ``.op`` run of the same bias at tt,
27 C and 1.2 V, with the plain ``mos_tt`` models (no mismatch). With
gm/ID = 16.7 /V and VGS - Vth = 66 mV, the pair runs in moderate inversion.

.. list-table:: Operating point of M1 (M2 is identical)
   :header-rows: 1

   * - Quantity
     - Value
   * - ID
     - 10.0 uA
   * - VS
     - 0.253 V
   * - VGS, VDS
     - 0.347 V
   * - Vth (at VSB = 0.253 V)
     - 0.281 V
   * - VDSsat
     - 0.134 V
   * - gm
     - 167.2 uS
   * - gm/ID
     - 16.7 /V


Mismatch in the kit
-------------------

In the mismatch sections of the kit's LV MOS corner library (``mos_tt_mismatch``
and the other ``_mismatch`` sections), each ``sg13_lv_nmos`` instance draws four
Gaussian terms of its own. The area terms use the total width W over all fingers,
so ng does not change them, and m divides the area. The W and L terms are
absolute and do not scale with size. Setting the instance parameter
``mm_ok = 0`` turns every term off for that device.

.. list-table:: nmos mismatch terms, one device
   :header-rows: 1

   * - Term
     - Kit parameter
     - Sigma
     - For M1 (W = 8 um, L = 1 um)
   * - threshold shift ``delvto``
     - 3.9 mV um
     - 3.9 mV / sqrt(m W L)
     - 1.379 mV
   * - mobility factor ``factuo``
     - 0.5 % um
     - 0.5 % / sqrt(m W L)
     - 0.177 %
   * - width
     - 4 nm
     - 4 nm
     - 0.050 % of W
   * - length
     - 2 nm
     - 2 nm
     - 0.200 % of L

For a row with ``samples = N``, signoff loads the ``_mismatch`` section of every
corner library in place of the plain one, and runs one ngspice process per
sample with ``.option seed=1`` to ``seed=N``. With ``--samples 0`` the plain
sections are loaded and no mismatch is drawn.


Hand calculation
----------------

Each term of the pair is sqrt(2) times that of one device. The threshold term
is already an input voltage. The other three change the current factor
(mobility times W/L), and are referred to the input by dividing by gm/ID::

    threshold   sqrt(2) * 3.9 mV / sqrt(8)              = 1.950 mV
    mobility    sqrt(2) * 0.5 % / sqrt(8) = 0.250 %  / 16.7 = 0.150 mV
    width       sqrt(2) * 4 nm / 8 um     = 0.071 %  / 16.7 = 0.042 mV
    length      sqrt(2) * 2 nm / 1 um     = 0.283 %  / 16.7 = 0.169 mV

    sigma(vos) = sqrt(1.950^2 + 0.150^2 + 0.042^2 + 0.169^2) = 1.96 mV

The threshold term dominates, and the three current-factor terms add less
than 1 % to it.


Monte Carlo result
------------------

The sign-off figure comes from ``signoff run signoff/primitives.toml``, which
simulates the extracted netlist of ``pair_id_test`` with seeds 1 to 40. The
schematic figures come from
``signoff sim signoff/primitives.toml pair_offset --schematic --samples 40``
(and ``--samples 300``) on the same bench. One sample takes about 0.2 s.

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
     - 1.96
     -
   * - extracted netlist, seeds 1 to 40 (sign-off)
     - 40
     - 0.09
     - 1.99
     - -5.35 to 3.93
   * - schematic, seeds 1 to 40
     - 40
     - 0.26
     - 2.02
     - -4.12 to 4.02
   * - schematic, seeds 1 to 300
     - 300
     - 0.03
     - 1.95
     - -4.80 to 4.82

The same seeds give different draws on the two netlists, because the extracted
netlist holds one device for every finger (W = 2 um each, twelve in all) and
each device draws its own mismatch terms. The area terms come out the same,
since four fingers of 2 um2 average to the sigma of one 8 um2 device. The
absolute W and L terms do not. Each finger draws 4 nm and 2 nm of its own, so
four fingers give half the L term of one device and twice the W term, which
changes the total by less than 1 %. The row ``pair_id_offset_sigma`` (stretch,
at most 3.0 mV) reads 1.99 mV in sign-off. Its bound is 1.5 times the hand
value, tighter than the factor of two of the other sigma rows, and still more
than four times the spread of a 40-sample sigma (about 11 %) above it.

Without mismatch the schematic gives an offset below 3e-9 mV at all three
corners. The sign-off extraction of ``pair_id_test`` carries the wiring
resistance as well as the capacitance (``parasitics = "rc"``), and there the
offset is 1.35 uV at tt and ss and 1.36 uV at ff. The binding row
``pair_id_systematic_offset`` holds it below 0.2 mV, a tenth of the
hand-calculated sigma, so that a layout whose two halves differ in size or
wiring fails even when its sigma still looks normal. A figure of about 1 uV
looks to signoff's unit check like a value that lost its prefix, so the bench
entry lists ``vos_abs_mv`` under ``as_printed``. The deck prints it in mV by
construction.


Comparison
----------

Over 300 samples the Monte Carlo sigma on the schematic is 1.95 mV, within 1 %
of the hand value. The 40 schematic samples read 2.02 mV and the 40 extracted
samples 1.99 mV. Both are within the spread of a 40-sample estimate, whose own
sigma is about 11 %. The seven blocks of 40 seeds from 1 to 280 on the
schematic give sigmas from 1.62 mV to 2.23 mV.

As a check of the hand model, we read the drawn ``delvto``, ``factuo``, W and L
of both devices back from standalone ngspice runs of the same deck on the
schematic for seeds 1 to 300. Those runs were made on an earlier version of the
schematic netlist, whose seeds drew other values than the table above, and
their driver is not kept in the project. Each term spreads as the kit's
formula says, within the scatter of 300 draws. A linear fit of the offsets to
the drawn terms matches every sample within 0.3 uV. It gives a weight of 1.00
on the threshold difference and 0.060 V on the mobility term, which is
1/(gm/ID) as assumed. The width term weighs 0.071 V, and the length term only
0.021 V, a third of 1/(gm/ID). The hand value for the length term is therefore
pessimistic, but both terms are too small to change the result.


Source wiring
-------------

The source bus is the middle Metal2 track over the row, and the tail current
enters at its centre, where the S label sits. Each source strip is shared by
a finger of M1 and a finger of M2, except the two end strips, which serve the
outer finger of M1 on the left and of M2 on the right. A resistance in the
source wiring therefore reaches both devices nearly alike, and only the share
that one device has more turns into offset.

When the source of one finger rises by V, the finger needs V (1 + (gmb + gds)/gm)
more on its gate to keep its current. A one-off ``.op`` in ngspice on the deck
that sign-off wrote for tt (not kept in the project) gives gm = 41.8 uS,
gmb = 4.9 uS and gds = 1.8 uS for one finger at 2.5 uA, so the factor is 1.16.
Each device has four fingers, so the shift of one finger reaches the input as a
quarter. If the right half of the bus sits behind a resistance R, it carries the
sources of three fingers (one of M1 and two of M2, 7.5 uA), which rise by
7.5 uA R, and M2 has one finger more than M1 there::

    vos = -1.16 * 7.5 uA * R / 4 = -2.2 uV per Ohm

The row then fails from R = 92 Ohm. The sheet and cut resistances below are
those of the typical variant in the extract section of the kit's Magic
technology file, and the extracted strap further down agrees with them.

.. list-table:: Wiring resistance in the extraction
   :header-rows: 1

   * - Layer
     - Resistance
   * - Metal1
     - 0.110 Ohm per square
   * - Metal2, Metal3
     - 0.088 Ohm per square
   * - Via1, Via2
     - 9 Ohm per cut
   * - diffusion contact
     - 17 Ohm per cut

Thinning the right half of the bus from 0.29 um to Metal2's minimum width of
0.2 um adds 0.137 Ohm per um. Over 2.76 um from the centre to the next source
strip (7.5 uA), and 2.76 um more to the end strip of M2 (2.5 uA), that is
3.8 uV at the end strip, or about 1 uV of offset by hand, a two-hundredth of
the row's limit. This thinning was not simulated. A strap that the row can see must therefore be long as well
as thin.

The planted fault ``thin_source_strap`` (a patch that the fault run of
``signoff run signoff/primitives.toml`` applies to a copy) cuts the bus between
the middle strip and the next one to the right. The right half is fed through
a Metal3 strap of the minimum width of 0.2 um that meanders above the cell for
about 309 um. By hand that is 1545 squares, or 136 Ohm, plus two Via2 cuts of
9 Ohm, so 154 Ohm and an offset of -0.33 mV. Magic extracts the strap as
152 Ohm. The fault run reads 0.327 mV at ss, 0.330 mV at tt and 0.333 mV at ff,
so the row fails at every corner. On a patched copy of the project,
``signoff sim signoff/primitives.toml pair_offset --samples 0`` gives the same
values with a negative sign, and ``signoff run signoff/primitives.toml --only
drc,lvs,pex`` passed DRC, LVS and extraction.


Common-centroid pair
--------------------

The test cell ``pair_cc_test`` holds a larger pair drawn in common centroid.
M1 and M2 (``sg13_lv_nmos``, W = 16 um in eight fingers, L = 1 um) are placed
in two rows, ABBA over BAAB, where A and B stand for units of two fingers of M1
and M2. Each row has two dummy gates at each end, which are the dummies MD1 to
MD4 of the schematic (W = 4 um in two fingers each, gate on VSS, drain and
source on S). The ports are those of ``pair_id_test``.

The testbench ``pair_cc_offset`` is ``pair_offset`` with a 40 uA tail, so each
device carries 20 uA at balance and runs at the current density of
``pair_id_test``. An ``.op`` of that bias at tt gives gm/ID = 16.7 /V, VGS =
VDS = 0.347 V and VDSsat = 0.134 V, the same as for the interdigitated pair.
The sign convention and the figures (``vos_mv``, ``vos_abs_mv``) are also the
same.

With twice the area per device, the area terms fall by sqrt(2), while the
absolute L term stays as it is::

    threshold   sqrt(2) * 3.9 mV / sqrt(16)               = 1.379 mV
    mobility    sqrt(2) * 0.5 % / sqrt(16) = 0.177 %  / 16.7 = 0.106 mV
    width       sqrt(2) * 4 nm / 16 um     = 0.035 %  / 16.7 = 0.021 mV
    length      sqrt(2) * 2 nm / 1 um      = 0.283 %  / 16.7 = 0.169 mV

    sigma(vos) = sqrt(1.379^2 + 0.106^2 + 0.021^2 + 0.169^2) = 1.39 mV

In the extracted netlist each device is eight fingers of 2 um, so the width
and length terms become 0.060 mV each, and the total is 1.39 mV again.

The sign-off figure comes from ``signoff run signoff/primitives.toml``, which
simulates the extracted netlist with seeds 1 to 40. The other extracted figure
comes from ``signoff sim signoff/primitives.toml pair_cc_offset --samples 300
--corner tt_27c_1v20``, and the schematic ones from ``signoff sim
signoff/primitives.toml pair_cc_offset --schematic --samples 40`` (and
``--samples 300``). Means and ranges were read from the run logs of every
sample.

.. list-table:: Input offset voltage of pair_cc_test at tt, 27 C, 1.2 V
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
     - -0.20
     - 1.51
     - -3.14 to 2.59
   * - extracted netlist, seeds 1 to 300
     - 300
     - 0.01
     - 1.36
     - -4.25 to 3.51
   * - schematic, seeds 1 to 40
     - 40
     - -0.08
     - 1.35
     - -2.82 to 2.85
   * - schematic, seeds 1 to 300
     - 300
     - -0.02
     - 1.41
     - -3.76 to 3.70

Over 300 samples both netlists agree with the hand value within 2 %. The
40-sample sign-off figure is 9 % high, inside the spread of a 40-sample sigma.
Doubling the area brought the sigma down by the expected sqrt(2), from 1.96 mV
to 1.39 mV by hand.

Without mismatch the schematic gives an offset below 3e-9 mV at all three
corners (``signoff sim signoff/primitives.toml pair_cc_offset --schematic
--samples 0``). The sign-off extraction carries the wiring resistance
(``parasitics = "rc"``), and the sign-off run reads 0.0095 mV at ss, 0.0096 mV
at tt and 0.0098 mV at ff, a twentieth of the systematic row's limit.

.. list-table:: Specification rows of pair_cc_test
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Kind
   * - ``pair_cc_systematic_offset``
     - ``pair_cc_offset.vos_abs_mv`` at every corner, no mismatch
     - at most 0.2 mV
     - binding
   * - ``pair_cc_offset_sigma``
     - sigma of ``pair_cc_offset.vos_mv`` over seeds 1 to 40 at tt
     - at most 2.8 mV
     - stretch

The systematic row uses the same 0.2 mV as ``pair_id_systematic_offset``. The
sigma row allows twice the hand value.
