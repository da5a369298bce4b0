Channel delay and the square-law shift
======================================

The detector's input quad (M1 to M4, ``sg13_lv_nmos``, L of at least 1 um)
turns the RF input into a DC shift of the drain current, and the shift goes as
the square of the gate amplitude. The kit's default MOS model is quasi-static,
so it has no channel delay. We checked on a single device whether the kit's
non-quasi-static model takes a share of the shift at 3.1 to 5.3 GHz that grows
with L squared, and whether the quad's RF benches must therefore set
``rfmode=1``.

In short, the channel delay does grow about as L squared, but it does not
reduce the shift for a given gate voltage. What ``rfmode=1`` changes is the
gate input impedance, and through the 50 ohm source that lowers the shift by
12 % at 40 x 1 um, nearly flat from 3.1 to 5.3 GHz.


What rfmode does in the kit
---------------------------

``rfmode`` is an instance parameter of the ``sg13_lv_nmos`` subcircuit in the
kit's LV MOS model library, with a default of 0. The corner library does not
touch it. With ``rfmode=1`` the subcircuit places the card
``sg13g2_lv_nmos_psp_rf`` (the NQS build of PSP 103.6, loaded from
``psp103_nqs.osdi`` by the kit's ``.spiceinit``) in place of
``sg13g2_lv_nmos_psp``. The DC parameters are the same, so VGS, ID and gm/ID do
not move. The switch is not an NQS switch alone, because the RF card also adds
parasitics:

.. list-table:: Parameters of the nmos card that depend on rfmode
   :header-rows: 1

   * - Parameter
     - rfmode=0
     - rfmode=1
   * - ``swnqs`` (channel charge solution points)
     - none (quasi-static build)
     - 5
   * - ``rshg``, ``rgo`` (gate resistance)
     - not in the card
     - 3 ohm/sq, 40 ohm
   * - ``rbulko``, ``rwello`` (substrate network)
     - not in the card
     - 0.002 ng/W each (W in m)
   * - ``rjunso``, ``rjundo`` (junction series resistance)
     - not in the card
     - 5000 L/W each
   * - ``dlq``, ``dwq`` (length and width offsets of the charge model)
     - -13.7 nm, -10 nm
     - -29.1 nm (10.9 nm for ng below 3), 470.6 nm
   * - ``cfrw`` (fringe capacitance)
     - 2e-16 / ng
     - (1e-18 + 3.85e-17) / ng

To tell the channel delay from the parasitics, the driver also runs two
patched copies of the kit's model cards, placed in the run folder beside the
deck (the kit itself is not changed):

.. list-table:: Model variants
   :header-rows: 1

   * - Name
     - Model
   * - ``qs``
     - kit, ``rfmode=0``
   * - ``rf``
     - kit, ``rfmode=1``
   * - ``nqs_only``
     - RF card with every rfmode term at 0 except ``swnqs = 5``, which is the
       quasi-static card plus the channel delay
   * - ``rf_nodelay``
     - ``rfmode=1`` with ``swnqs = 0``, which is the parasitics without the
       channel delay

As a check of the patching, the RF card with every rfmode term at 0 and
``swnqs = 0`` (``rf_card_static``) reproduces ``qs`` in every printed digit.


Testbench
---------

The deck ``benches/study/nqs_shift.sp`` holds one ``sg13_lv_nmos`` with source
and bulk at ground and the drain held at 0.6 V (half of the 1.2 V supply) by
``Vd``, whose current is the output. The gate is driven from a 50 ohm source,
``Vbias`` in series with ``Vrf``, a sine of 15 mV peak (one side of the 30 mV
peak differential input). A DC sweep of ``Vbias`` sets VGS per size so that
every device carries 20 uA, and the no-RF current is taken from an ``.op`` at
that bias. AC runs give the gate capacitance at 10 MHz and the gate input
impedance at the carrier (as a series R and C). All runs are at tt and 27 C.

The transient uses a fixed step of one hundredth of a carrier period (3.23 ps
at 3.1 GHz, 2.38 ps at 4.2 GHz, 1.89 ps at 5.3 GHz) with trapezoidal
integration and ``reltol=1e-6``. At the carriers, 20 ns is left to settle and
the next 10 ns (31, 42 and 53 whole periods) are averaged. The reference is
10 MHz with four periods to settle and two averaged. The shift is the mean of
the drain current over the window minus the no-RF current, and the gate
amplitude is the fundamental of ``v(g)`` over the same window. The means of
the last two windows differ by less than 1e-6 of the shift, and a step of one
two-hundredth of a period moves no ratio by more than 0.001. The 100 MHz runs
agree with 10 MHz within 0.2 %.

.. list-table:: Sizes and bias (20 uA each)
   :header-rows: 1

   * - W x L (um)
     - ng
     - VGS (V)
     - gm/ID (/V)
     - Cgg at 10 MHz, qs / rf (fF)
     - Shift at 10 MHz (nA)
     - Channel time constant (ps)
   * - 20 x 0.5
     - 4
     - 0.2764
     - 21.4
     - 49.4 / 51.3
     - 382.2
     - 5.3
   * - 40 x 1
     - 8
     - 0.2449
     - 21.9
     - 173.7 / 186.3
     - 407.0
     - 27.1
   * - 20 x 2
     - 4
     - 0.3020
     - 14.6
     - 246.8 / 265.1
     - 157.8
     - 95.0

The channel time constant is the series input resistance of ``nqs_only`` at
10 MHz times its gate capacitance. The first two sizes have the same W/L and
current, so they sit at the same inversion level, and the 20 x 2 um device
runs in stronger inversion at the same current.


Running it
----------

The driver ``benches/study/run_study.py`` writes one run folder per ngspice run
under ``build/study/`` (for example ``build/study/40x1_rf_5.3G``), each holding
the deck with its parameters set, a copy of the kit's ``.spiceinit``, the log
and the waveform. It sets ``PDK=ihp-sg13g2``, takes ``PDK_ROOT`` from the
environment (``/opt/pdk`` by default), runs at most four ngspice processes with
one thread each, and writes ``results.csv`` beside the run folders.

.. list-table:: Runs behind the figures
   :header-rows: 1

   * - Set
     - Command
     - ngspice runs
   * - A
     - ``python3 benches/study/run_study.py``
     - 75
   * - B
     - ``python3 benches/study/run_study.py --points 200 --modes qs,rf,nqs_only --build build/study/points200``
     - 45
   * - C
     - ``python3 benches/study/run_study.py --id 40u --modes qs,rf,nqs_only --build build/study/id40u``
     - 45

The three sets take about 75 s of CPU time in all. Every figure in this note
comes from set A unless it says otherwise. Set B is the step check, and set C
repeats the study at 40 uA.


Results
-------

The first table is the shift with ``rfmode=1`` over the shift with
``rfmode=0`` at the same carrier, both driven from the same 50 ohm source.
It also gives the channel delay alone (``nqs_only`` over ``qs``).

.. list-table:: Shift ratio over rfmode=0, 50 ohm source
   :header-rows: 1

   * - W x L (um)
     - Model
     - 3.1 GHz
     - 4.2 GHz
     - 5.3 GHz
   * - 20 x 0.5
     - ``rf``
     - 0.979
     - 0.965
     - 0.950
   * - 40 x 1
     - ``rf``
     - 0.885
     - 0.877
     - 0.882
   * - 20 x 2
     - ``rf``
     - 0.896
     - 0.920
     - 0.954
   * - 20 x 0.5
     - ``nqs_only``
     - 0.991
     - 0.985
     - 0.979
   * - 40 x 1
     - ``nqs_only``
     - 0.947
     - 0.948
     - 0.957
   * - 20 x 2
     - ``nqs_only``
     - 0.962
     - 0.991
     - 1.030
   * - 20 x 0.5, 40 uA (set C)
     - ``rf``
     - 0.972
     - 0.953
     - 0.932
   * - 40 x 1, 40 uA (set C)
     - ``rf``
     - 0.826
     - 0.806
     - 0.807
   * - 20 x 2, 40 uA (set C)
     - ``rf``
     - 0.839
     - 0.864
     - 0.904

The second table divides each shift by its own 10 MHz value. The source-side
ratio keeps the RC loss of the 50 ohm source, and the gate-referred ratio
removes it by scaling with the square of the gate amplitude measured at the
device's gate terminal. For ``rf`` that terminal is outside the card's gate
resistance, so its gate-referred ratio still holds the loss in that resistance.

.. list-table:: Shift over its 10 MHz value, source side / gate referred
   :header-rows: 1

   * - W x L (um)
     - Model
     - 3.1 GHz
     - 4.2 GHz
     - 5.3 GHz
   * - 20 x 0.5
     - ``qs``
     - 0.998 / 1.000
     - 0.996 / 0.999
     - 0.993 / 1.000
   * - 40 x 1
     - ``qs``
     - 0.972 / 1.000
     - 0.949 / 1.000
     - 0.922 / 1.000
   * - 20 x 2
     - ``qs``
     - 0.945 / 1.000
     - 0.903 / 1.000
     - 0.854 / 1.000
   * - 20 x 0.5
     - ``nqs_only``
     - 0.989 / 1.001
     - 0.981 / 1.000
     - 0.972 / 1.000
   * - 40 x 1
     - ``nqs_only``
     - 0.920 / 1.000
     - 0.899 / 1.000
     - 0.882 / 0.999
   * - 20 x 2
     - ``nqs_only``
     - 0.909 / 0.999
     - 0.895 / 0.999
     - 0.880 / 0.999
   * - 20 x 0.5
     - ``rf``
     - 0.977 / 0.995
     - 0.961 / 0.992
     - 0.944 / 0.989
   * - 40 x 1
     - ``rf``
     - 0.860 / 0.989
     - 0.833 / 0.993
     - 0.812 / 0.995
   * - 20 x 2
     - ``rf``
     - 0.846 / 0.981
     - 0.831 / 0.994
     - 0.815 / 0.999

.. list-table:: Gate input at 5.3 GHz, series R (ohm) / C (fF)
   :header-rows: 1

   * - W x L (um)
     - ``qs``
     - ``nqs_only``
     - ``rf``
   * - 20 x 0.5
     - 1 / 49
     - 93 / 47
     - 172 / 49
   * - 40 x 1
     - 0 / 174
     - 60 / 122
     - 180 / 124
   * - 20 x 2
     - 0 / 247
     - 73 / 116
     - 207 / 122


Discussion
----------

At 20 x 0.5 um the figures of the Design review (row 11) come back closely.
``rfmode=1`` takes 2.1 % of the shift at 3.1 GHz and 5.0 % at 5.3 GHz, against
the 2.2 % and 4.7 % quoted there. The channel delay also grows about as L
squared. Its time constant goes from 5.3 ps to 27.1 ps (5.1 times) from 0.5 um
to 1 um at the same W/L and inversion level, and reaches 95 ps at 20 x 2 um.

The delay does not reach the shift, though. With the channel delay alone
(``nqs_only``), the shift over the square of the gate amplitude is the same at
every carrier as at 10 MHz within 0.1 %, for all three sizes and at both
currents. We read this as the source end of the channel following the gate at
once, while the channel carries the DC part of what is injected there whatever
its delay. The delay filters the drain current at the carrier and leaves the
rectified part alone.

What the delay does change is the gate input impedance. It adds a series
resistance (60 to 93 ohm at 5.3 GHz) and lowers the effective capacitance at
the carrier, so a different share of the 50 ohm source reaches the gate. That
is the whole of the ``nqs_only`` loss in the first table, up to 5 %. At
20 x 2 um the lower capacitance outweighs the resistance at 5.3 GHz, and the
shift comes out 3 % higher than quasi-static. The rest of the ``rfmode=1``
loss comes from the RF card's gate and substrate resistances and its 4 to 7 %
larger gate capacitance, which raise the series resistance to 170 to 210 ohm.
These parasitics belong to the kit's model card and are not derived from our
layout.

The L squared scaling of the loss fails beyond 1 um. At 40 x 1 um
``rfmode=1`` costs 11.5 to 12.3 % at 20 uA (17 to 19 % at 40 uA). That is 5.5
times the 0.5 um loss at 3.1 GHz but only 2.4 times at 5.3 GHz, because at
1 um the loss hardly changes with frequency. At 20 x 2 um it costs less than
at 40 x 1 um, 10 % at 3.1 GHz and 5 % at 5.3 GHz, where the claim expects 16
times the 0.5 um loss. The equal-area comparison also comes out the other way
round. The quasi-static source-side ratio at 5.3 GHz falls from 0.922 at
40 x 1 um to 0.854 at 20 x 2 um, because at equal current the longer device
runs in stronger inversion with 42 % more gate capacitance. With ``rfmode=1``
both read 0.81.

For the detector, ``rfmode=1`` on M1 to M4 is still needed in every RF bench
that reports a shift driven from the 50 ohm input, because at L = 1 um the
shift with ``rfmode=1`` is 11 to 19 % below the quasi-static one at every
carrier. The reason is the gate input impedance and not channel delay of the
square law. The error is therefore nearly a constant factor, and figures that
compare two carriers move much less (at 40 x 1 um the 5.3 GHz over 3.1 GHz
ratio goes from 0.949 to 0.944). Note that the RF card carries a gate
resistance of its own. If the extracted netlist also holds gate resistance,
the two add, and this was not checked.


Not simulated
-------------

The full detector was not simulated. This means no differential quad, no
common-source node, no load resistors, no input network and no pmos. Only tt
at 27 C was run, with no other corners, temperatures or mismatch, and the
supply appears only as the fixed 0.6 V drain. There is no layout extraction,
so the gate and substrate resistances are only those of the RF card. Drive
levels other than 15 mV peak per side were not run, and the PSP NQS model was
taken as it is, with no comparison against measurement.
