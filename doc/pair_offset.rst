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
     - -0.34
     - 1.81
     - -3.64 to 3.55
   * - schematic, seeds 1 to 40
     - 40
     - -0.38
     - 1.48
     - -2.93 to 2.65
   * - schematic, seeds 1 to 300
     - 300
     - -0.03
     - 2.00
     - -5.62 to 5.41

The same seeds give different draws on the two netlists, because the extracted
netlist holds one device for every finger (W = 2 um each, twelve in all) and
each device draws its own mismatch terms. The area terms come out the same,
since four fingers of 2 um2 average to the sigma of one 8 um2 device. The
absolute W and L terms do not. Each finger draws 4 nm and 2 nm of its own, so
four fingers give half the L term of one device and twice the W term, which
changes the total by less than 1 %. The row ``pair_id_offset_sigma`` (stretch, at most
3.0 mV) reads 1.81 mV in sign-off.

Without mismatch the offset is below 3e-9 mV at all three corners, on both
netlists. The binding row ``pair_id_systematic_offset`` holds it below
0.2 mV, a tenth of the hand-calculated sigma, so that a layout whose two halves
differ in size or wiring fails even when its sigma still looks normal.


Comparison
----------

Over 300 samples the Monte Carlo sigma is 2.00 mV, within 2 % of the hand value.
The 40 schematic samples read 1.48 mV, which is 24 % low, and the 40 extracted
samples read 1.81 mV, 8 % low. This is the spread of a 40-sample estimate,
whose own sigma is about 11 %, not a fault in the bench. The seven blocks of
40 seeds from 1 to 280 on the schematic give sigmas from 1.48 mV to 2.32 mV,
and seeds 1 to 40 are the lowest block.

As a check of the hand model, we read the drawn ``delvto``, ``factuo``, W and L
of both devices back from standalone ngspice runs of the same deck for seeds 1
to 300, which give the same offsets as signoff. Each term spreads as the kit's
formula says, within the scatter of 300 draws. A linear fit of the offsets to
the drawn terms matches every sample within 0.3 uV. It gives a weight of 1.00
on the threshold difference and 0.060 V on the mobility term, which is
1/(gm/ID) as assumed. The width term weighs 0.071 V, and the length term only
0.021 V, a third of 1/(gm/ID). The hand value for the length term is therefore
pessimistic, but both terms are too small to change the result.
