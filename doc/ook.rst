OOK testbench of the squarer
============================

The ``ook`` testbench drives the squarer with the stimulus that the thesis on
a non-coherent low-power UWB receiver front-end uses for its squarer
(chapter 3, section 3.4.1 Conversion gain), and prints the peak of the
differential output for one bit. The thesis gives 29.6 mV as the typical peak
output (table 3.2). Its squarer is another circuit on another process, so we
show our figure beside it as context only, and the specification has no row
for it.

The bench (``benches/ook.sch``) has the loads, supply and bias rail of the
other testbenches (Testbenches of the squarer). Its RF source is the
subcircuit ``xstim`` (``benches/ook/ook_source.sch``), which holds the whole
stimulus, parameters included, and the band-pass filter as a subcircuit of
its own (``benches/ook/ook_filter.sch``). xschem writes both subcircuits into
the bench's deck, and the tests in ``tests/test_ook.py`` cut them out of the
built deck ``build/benches/ook.spice`` and run them alone, so the tests check
the stimulus that the bench runs.


Stimulus
--------

A pulse source gives 1 ns rectangular pulses (1 ps edges, 1 ns at half height)
once per microsecond, for 1 Mbps. A behavioural source (``BMUL``) multiplies
them by a 4 GHz sine, as the thesis's ideal multiplier does. The product goes
through the band-pass filter below, and an ideal voltage source (``EV``)
scales the filter's output so that its peak is 33.78 mV. That scaled waveform
is V(VOC), the differential open-circuit voltage of the 100 ohm source. Two
more ideal voltage sources give +V(VOC)/2 and -V(VOC)/2, and each feeds its
input through 50 ohm.

.. list-table:: Parameters of ``ook_source``
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``fc``
     - 4 GHz
     - carrier
   * - ``ton``
     - 20 ns
     - start of the first pulse
   * - ``tw``
     - 1 ns
     - pulse width at half height
   * - ``tbit``
     - 1 us
     - bit period
   * - ``vpk``
     - 33.78 mV
     - peak of V(VOC)
   * - ``unit_peak``
     - 0.5226419 V
     - peak of the filter's output for a 1 V pulse and a 1 V sine

The sine starts at its rising zero crossing where each pulse starts
(``sin(0 1 fc ton)``). The pulse holds four whole carrier periods, and the
bit period 4,000, so every pulse starts and ends at a zero crossing, the
product has no step and no DC content, and all pulses are the same. With this
phase the largest lobe of the filtered pulse is negative (-33.78 mV) and the
largest positive one is 1 % smaller. The squarer's response does not depend on
the sign of the differential input, so the peak is taken as the largest
magnitude.

We set ``unit_peak`` from a run of the stimulus alone at a 0.1 ps step, which
is not kept as a script. The test runs the bench's stimulus at the bench's own step (20 points per carrier
period) and at 100 points per period, and checks the largest magnitude of
V(INP) - V(INN), open circuit, within 1 % of 33.78 mV. It also checks that
V(INP) = -V(INN), that the source is 0 V before ``ton``, and that the
pulse has died to 1 % of its peak 2.5 ns after ``ton``. The hand calculation
below reads 33.779 mV at 100 points per period.


Filter
------

The filter is a fourth-order Butterworth band-pass with its -3 dB points at
3.1 and 5.3 GHz, that is the second-order Butterworth low-pass prototype
(g1 = g2 = sqrt 2) transformed to a band-pass centred at f0 = sqrt(3.1 x 5.3)
GHz = 4.053 GHz. We built it as a doubly terminated L-C ladder in 50 ohm, with
the prototype's series arm turned into a series L-C and its shunt arm into a
parallel L-C. A ladder of ideal L, C and R gives the exact Butterworth
response in both ``.ac`` and ``.tran`` with ngspice's own elements, so the
transient needs no Laplace or XSPICE model, and its element values follow from
the band edges by the usual formulas, which the subcircuit evaluates from
``flo``, ``fhi`` and ``r0``. The two terminations halve the source, so the
gain in the passband is 1/2, which ``unit_peak`` takes up.

.. list-table:: Elements of ``ook_filter``
   :header-rows: 1

   * - Element
     - Position
     - Value
   * - RS
     - source termination
     - 50 ohm
   * - L1, C1
     - series arm
     - 5.115 nH, 0.3014 pF
   * - L2, C2
     - shunt arm, to ground
     - 0.7535 nH, 2.046 pF
   * - RL
     - load termination
     - 50 ohm

The test runs an ``.ac`` sweep of the filter alone from 1 to 10 GHz in 1 MHz
steps. The -3 dB points, taken against the largest gain of the sweep, must lie
within 0.01 % of 3.1 and 5.3 GHz, and the check used on altered filters allows
0.1 %. That check also holds the largest gain to 1/2 within 0.1 % and the
whole response to the Butterworth magnitude within 0.05 dB. It fails on each
of nine altered filters (L1 or L2 given the other's value, likewise C1 or C2,
each L and C 1 % high, and RL 5 % high).


Lead-in and baseline
--------------------

The kit's RF card (``rfmode=1``) does not start the transient at the
operating point. In the first picoseconds the output jumps by some hundred
microvolts and then relaxes with the output pole, so it is still some
microvolts off after a few nanoseconds. The quasi-static card shows no such
start. The pulse therefore starts at 20 ns, and the baseline of each pulse is
the mean of the output over the 5 ns before it.

.. list-table:: V(OUTP) - V(OUTN) after the start of the run, against its value at 0 s (uV)
   :header-rows: 1

   * - Run
     - 4 ps
     - 1 ns
     - 5 ns
     - 10 ns
     - 15 ns
     - 20 ns
   * - tt_27c_1v20
     - -402.3
     - 13.81
     - 6.48
     - 2.55
     - 0.96
     - 0.36
   * - ff_85c_1v08_rcwcs (largest at 20 ns)
     - -558.0
     - 20.65
     - 9.29
     - 3.90
     - 1.58
     - 0.64
   * - tt_27c_1v20, quad on rfmode=0
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000

These come from ``python3 benches/study/ook_start.py
build/signoff/ook-corners/spec/ook/* build/scratch/ook/variants_tt_27c_1v20/qs``,
on the corner runs below and on a quasi-static copy of the tt run made by
``python3 -m cupel.variants ook build/signoff/ook-corners/spec/ook/tt_27c_1v20
build/scratch/ook/variants_tt_27c_1v20 --variants qs``. The same start shows in
the ``burst`` testbench's lead-in at tt, 13.8 uV at 1 ns and 6.6 uV at 4.9 ns
in the ``burst.txt`` of ``signoff sim signoff/squarer.toml burst --corner
tt_27c_1v20 --out build/scratch/burst_tt``, which the burst's value before the
switch averages. It is probably the untraced difference between the values
before and after the burst (Testbenches of the squarer, Burst).

What is left at 20 ns is below 0.7 uV at every corner and still falling. If
it decays on as before, the baseline's mean lies about 0.3 uV above what the
lead-in would reach by the time of the peak, so peak_mv reads about 0.05 %
low. The long form below agrees, because its second bit, a microsecond later,
peaks 0.054 % higher than its first. We did not use a zero-input run, which
would double the cost for a correction of that size.


Figure
------

``ook.peak_mv`` is the largest value of V(OUTP) - V(OUTN) after the first
pulse starts, minus the baseline, in mV. The post-processing (``python3 -m
cupel.ook``) first checks the rfmode rule on the run's ``cells.spice`` as the
other posts do, then reads ``ook.txt`` with its window from the run's deck and
the timing from the stimulus's ``.param`` line. It prints no figure and fails
in each case of the table.

.. list-table:: Checks of the post-processing
   :header-rows: 1

   * - Check
     - Fails when
   * - rfmode rule
     - M1 to M4 are not all on the RF card
   * - waveform
     - ``ook.txt`` is missing, garbled or cut, or has a gap longer than the
       largest step (as in the other benches)
   * - timing
     - the deck sets no numeric ``fc``, ``ton`` or ``tbit``, the largest step
       is longer than 1/20 of the carrier period, or the record holds less than
       5 ns before the first pulse
   * - sense
     - the output goes further below the baseline than above it after the
       pulse starts
   * - size
     - the peak is less than 0.01 mV above the baseline
   * - peak reached
     - the peak lies within one carrier period (250 ps) of the end of the
       record. A rising output with ripple at twice the carrier has its largest
       sample within the last ripple period
   * - baseline
     - the two halves of the 5 ns baseline differ by more than 0.5 % of the
       peak (at least 1 uV). A drift of that size carried on to the peak would
       move peak_mv by about as much

The tests (``tests/test_ook.py``) run the post on planted waveforms in
``tests/cases/ook/``, written by ``python3 tests/cases/ook/planted.py``: a
peak 1.05 and 0.95 carrier periods before the end and one still rising at the
end, baselines drifting by 0.49 % and 0.51 % of the peak, a negative-going
pulse and dips of 0.99 and 1.01 times the peak, and peaks of 0.0099 and 0.0101
mV. Others are made from the clean case: a missing or garbled file, a garbled
deck, two bumps and two dips of unequal size in both orders, and the clean
netlist with ``rfmode=1`` taken off each of M1 to M4.


Forms and cost
--------------

The short form, which ``signoff/squarer.toml`` runs, records one pulse. It
runs from 0 to 25 ns at a largest step of one twentieth of the carrier period
(12.5 ps), so the lead-in takes 20 ns, the pulse starts at 20 ns and the output
peaks 1.35 to 1.42 ns later. The remaining 3.6 ns or so show the fall after the
peak (to 48 % of the peak at tt). It takes 2,044 time points at four corners
and 2,045 at the two -40 C corners, and 0.69 to 1.23 s of transient time on the
schematic (``python3 -m cupel.variants ook
build/signoff/ook-corners/spec/ook/CORNER build/scratch/ook/variants_CORNER
--variants steps,fine`` at each corner). At the 40 times the schematic's cost
per step that the extracted squarer is expected to take, that is about 36 s a
corner.

The long form runs two bits, 1 us apart, at 100 points per carrier period
(2.5 ps). The Makefile writes its deck ``build/benches/ook_long.spice`` from
the short one by setting ``bits = 2`` and the finer step, and sign-off takes it
with ``-D form=_long``. ``make ook`` runs both forms at tt_27c_1v20 and
compares them, and fails unless the long form's peak_mv lies within 0.5 % of
the short form's and the second bit's peak within 0.1 % of the first's.

.. list-table:: Short and long form at tt_27c_1v20 (``make ook``)
   :header-rows: 1

   * - Form
     - Time points
     - peak_mv
     - Change
   * - short, one bit, 20 points per period
     - 2,044
     - 0.605924
     -
   * - long, first bit, 100 points per period
     - 410,044 for both bits
     - 0.607339
     - +0.234 %
   * - long, second bit
     -
     - 0.607665
     - +0.054 % against the first bit

``make ook`` took 2 min 27 s, nearly all of it in the long form. The
``fine`` variants above (the short form at 100 points per period) move
peak_mv by +0.218 to +0.247 % at the six corners, so the step accounts for the
difference between the forms. The peak includes the ripple at 8 GHz, which
averaging over one carrier period would lower by 0.47 % at tt.


Results on the schematic
------------------------

.. list-table:: peak_mv at the ci corners, beside the thesis's typical 29.6 mV
   :header-rows: 1

   * - Corner
     - peak_mv (mV)
   * - tt_27c_1v20
     - 0.6059
   * - ss_m40c_1v08_rcwcs
     - 0.8946
   * - ss_85c_1v08_rcbcs
     - 0.4105
   * - ff_85c_1v08_rcbcs
     - 0.4184
   * - ff_85c_1v08_rcwcs
     - 0.4393
   * - ff_m40c_1v32
     - 0.9624

These come from ``make netlists benches && signoff sim signoff/squarer.toml
ook -j 2 --out build/signoff/ook-corners``, on the schematic netlist of the
present sizes. Every post log shows ``rfmode=1 on XM1 XM2 XM3 XM4``. Our peak
is about 50 times below the thesis's. The thesis's squarer has a much larger
conversion gain, and its table gives 8.7 to 53.86 mV over its own corners. The
thesis also gives 0.508 mV as the RMS of its input, where our stimulus has
0.684 mV RMS over one bit period. We have not found where that difference
comes from.

``signoff run`` runs only the benches that a row uses, so ``signoff run
signoff/squarer.toml --only spec -j 2`` reports the bench as not run. A
``[[goal]]`` with only ``figure = "ook.peak_mv"`` passes ``signoff validate``
but fails the run with "this run measured no figure ook.peak_mv", so the
configuration has none, and the figure is printed by ``signoff sim`` only.


Hand calculation
----------------

For a tone of peak differential amplitude vp the squarer's output moves by
k vp^2. For a pulse whose envelope e(t) changes slowly against the carrier,
the output should follow k e(t)^2 through the output pole, tau = R C of each
output node. ``python3 benches/study/ook_hand.py
build/signoff/squarer-ci/spec/cw/tt_27c_1v20
build/signoff/ook-corners/spec/ook/tt_27c_1v20`` takes k from the ``cw``
bench's 4.2 GHz shift at tt, R and C from an AC run of the ook run's netlist
with a differential current into the outputs, and e(t) from the stimulus run
alone, as the magnitude of its analytic signal. It fails when the bench lies
more than 20 % off the hand figure.

.. list-table:: Hand calculation at tt_27c_1v20
   :header-rows: 1

   * - Quantity
     - Value
   * - shift_4g2 at 30 mV (``cw``)
     - 3.1977 mV, so k = 3.553 /V
   * - R, C and tau of an output
     - 3.996 kohm, 1.191 pF, 4.760 ns
   * - k vp^2 at 33.78 mV
     - 4.054 mV
   * - peak of k e(t)^2 through tau
     - 0.6166 mV
   * - peak_mv of the bench
     - 0.6059 mV, 0.983 times the hand figure

The pulse is short against tau, so the output reaches only 0.15 of k vp^2.
The bench lies 1.7 % below the hand figure. The cw run was made by ``signoff
run signoff/squarer.toml --only spec -j 2``.


Not run
-------

The bench was run on the schematic only, not on the per-finger netlist, not
with the load fault and not in ``signoff run``, which skips it. The long form
was run at tt only.
