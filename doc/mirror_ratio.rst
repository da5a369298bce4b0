Current ratio of the 1 to 4 mirror
==================================

The test cell ``mirror_test`` is an nmos current mirror with a ratio of four.
The reference M1 (``sg13_lv_nmos``, W = 4 um in two fingers, L = 1 um) is
diode connected on IN, and the output M2 (W = 16 um in eight fingers, L = 1 um)
drives OUT. Both sources are on VSS. The layout places them in one row of five
units of two fingers, with two dummy gates at each end. In the schematic these
are the dummies MD1 and MD2 (W = 4 um in two fingers each), with every terminal
on VSS.

.. list-table:: Ports of mirror_test
   :header-rows: 1

   * - Port
     - Connection
   * - IN
     - drain and gate of M1, gate of M2
   * - OUT
     - drain of M2
   * - VSS
     - sources and bulk of M1 and M2, every terminal of the dummies

The ratio error is ``100 * (I(OUT) / (4 * I(IN)) - 1)`` in percent, so a
positive value means that OUT carries more than four times the reference. Two
things make it non-zero: mismatch between M1 and M2, and a drain voltage at OUT
that differs from the one at IN, which the output conductance turns into
current.


Testbench
---------

The testbench ``mirror_ratio`` feeds IN with an ideal 10 uA source. OUT is held
by a voltage source whose value a DC sweep switches between two settings, so
that both figures of one sample come from the same mismatch draw:

.. list-table:: Figures of mirror_ratio
   :header-rows: 1

   * - Figure
     - OUT held at
     - Meaning
   * - ``ratio_err_pct``
     - v(IN)
     - ratio error with equal VDS, mismatch alone
   * - ``ratio_err_abs_pct``
     - v(IN)
     - its magnitude
   * - ``ratio_err_mid_pct``
     - VDD/2
     - ratio error with the output conductance
   * - ``ratio_err_mid_abs_pct``
     - VDD/2
     - its magnitude
   * - ``iout_ua``, ``iout_mid_ua``
     - v(IN), VDD/2
     - I(OUT) in uA, for reading only

Both devices run at 2.5 uA per um of width. The values below come from one
``.op`` at each corner with the plain corner models (no mismatch).

.. list-table:: Operating point of the mirror
   :header-rows: 1

   * - Corner
     - v(IN) (V)
     - Vth (V)
     - gm/ID (1/V)
     - gds/ID at VDS = v(IN) (1/V)
     - gds/ID of M2 at VDS = VDD/2 (1/V)
   * - tt, 27 C, 1.2 V
     - 0.361
     - 0.252
     - 13.2
     - 0.520
     - 0.390
   * - ss, -40 C, 1.08 V
     - 0.433
     - 0.338
     - 15.9
     - 0.534
     - 0.469
   * - ff, 85 C, 1.32 V
     - 0.293
     - 0.166
     - 11.3
     - 0.518
     - 0.328

Note that gds/ID is about 0.5 /V even at L = 1 um, so a few hundred mV of
VDS difference moves the ratio by several percent.


Systematic error at VDD/2
-------------------------

With OUT at VDD/2, M2 sees a VDS higher than M1 by VDD/2 - v(IN), and its
current rises by about that step times gds/ID. Because gds/ID falls as VDS
grows, we take the mean of its values at the two ends of the step::

    tt   (0.600 - 0.361) V * (0.520 + 0.390)/2 /V = 10.9 %
    ss   (0.540 - 0.433) V * (0.534 + 0.469)/2 /V =  5.4 %
    ff   (0.660 - 0.293) V * (0.518 + 0.328)/2 /V = 15.5 %

The simulated values below come from ``signoff sim signoff/primitives.toml
mirror_ratio --schematic --samples 0`` and from ``signoff run
signoff/primitives.toml`` on the extracted netlist.

.. list-table:: Ratio error without mismatch (%)
   :header-rows: 1

   * - Corner
     - Hand, OUT at VDD/2
     - Schematic, OUT at VDD/2
     - Extracted, OUT at VDD/2
     - Extracted, OUT at v(IN)
   * - tt, 27 C, 1.2 V
     - 10.9
     - 11.32
     - 11.35
     - 0.054
   * - ss, -40 C, 1.08 V
     - 5.4
     - 5.50
     - 5.54
     - 0.065
   * - ff, 85 C, 1.32 V
     - 15.5
     - 16.17
     - 16.19
     - 0.047

The hand values are within 5 % of the simulated ones. The large spread over
corners comes from the step VDD/2 - v(IN), which is 0.107 V at ss and 0.367 V
at ff, a factor of 3.4 apart. The extraction carries the wiring resistance
(``parasitics = "rc"``). With equal VDS the error is 0.05 to 0.07 %, which the
wiring alone accounts for, because the schematic gives below 0.001 %.
A block that needs the ratio within a few percent must therefore hold OUT near
v(IN), for example with a cascode.


Mismatch
--------

The kit's mismatch terms are listed in the pair offset note ("Input offset of
the interdigitated nmos pair", section "Mismatch in the kit"). The relative
error of I(OUT) is the current-factor difference between M2 and M1 minus
gm/ID times their threshold difference, because the diode sets one VGS for
both. With gm/ID = 13.2 /V at tt::

    threshold   sqrt(3.9^2/4 + 3.9^2/16) mV   = 2.180 mV * 13.2 /V = 2.880 %
    mobility    sqrt(0.5^2/4 + 0.5^2/16) %                         = 0.280 %
    width       sqrt((4 nm/4 um)^2 + (4 nm/16 um)^2)               = 0.103 %
    length      sqrt(2) * 2 nm / 1 um                              = 0.283 %

    sigma(ratio error) = sqrt(2.880^2 + 0.280^2 + 0.103^2 + 0.283^2) = 2.91 %

M1, with a quarter of the area, brings 80 % of the threshold variance. In the
extracted netlist, where each 2 um finger is its own device, the width and
length terms become 0.158 % each, and the total stays at 2.90 %.

The Monte Carlo figures come from these runs:

* extracted, seeds 1 to 40 (sign-off): ``signoff run signoff/primitives.toml``
* extracted, seeds 1 to 300: ``signoff sim signoff/primitives.toml mirror_ratio
  --samples 300 --corner tt_27c_1v20``
* schematic: ``signoff sim signoff/primitives.toml mirror_ratio --schematic
  --samples 40`` (and ``--samples 300``)

Means and ranges were read from the run logs of every sample.

.. list-table:: Ratio error with OUT at v(IN), tt, 27 C, 1.2 V
   :header-rows: 1

   * - Source
     - Samples
     - Mean (%)
     - Sigma (%)
     - Range (%)
   * - hand calculation
     -
     -
     - 2.91
     -
   * - extracted netlist, seeds 1 to 40 (sign-off)
     - 40
     - 0.16
     - 3.15
     - -6.20 to 8.38
   * - extracted netlist, seeds 1 to 300
     - 300
     - 0.46
     - 2.84
     - -7.33 to 8.63
   * - schematic, seeds 1 to 40
     - 40
     - 0.50
     - 3.05
     - -4.63 to 6.92
   * - schematic, seeds 1 to 300
     - 300
     - 0.07
     - 2.86
     - -6.93 to 7.82

The 300-sample sigmas are within 2.5 % of the hand value, and the 40-sample
ones are 5 to 8 % above it, well inside their own spread of about 11 %. With OUT
at VDD/2 the sigma is about 4 % larger (2.96 % extracted and 2.97 %
schematic over 300 samples).


Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Kind
   * - ``mirror_ratio_error_mid``
     - ``mirror_ratio.ratio_err_mid_abs_pct`` at every corner, no mismatch
     - at most 22 %
     - stretch
   * - ``mirror_ratio_error_sigma``
     - sigma of ``mirror_ratio.ratio_err_pct`` over seeds 1 to 40 at tt
     - at most 5.8 %
     - stretch

Both limits are twice the hand value at tt (10.9 % and 2.91 %). The corner row
reads the error at VDD/2 because with equal VDS the systematic error has no
hand value to scale. Its worst corner is ff at 16.2 %.
