Compression testbench
=====================

The squarer's DC shift grows with the square of the input amplitude, so on a
dB scale it rises by 2 dB for every dB of input power. At large inputs the
quad runs out of tail current and the shift falls below that line. The
``compression`` testbench measures where, in the way of the thesis on a
non-coherent low-power UWB receiver front-end (section 3.4.3, Gain
compression, and appendix A.2). The input power is stepped in separate
transients, a tangent of slope 2 is drawn through the small-signal levels,
and ``p1db_dbm`` is the available input power at which 20 log10(shift)
leaves the tangent by 1 dB. The stretch row ``deviation_1db`` asks for
-25 dBm or more.

The thesis takes the slope from its two lowest points and reports the first
sweep point past 1 dB. We fix the slope at 2, which is what a square-law
detector must give, fit only the offset, interpolate between levels, and take
a departure of 1 dB either way, so an expanding detector is reported too.


Stimulus and levels
-------------------

The bench ``benches/compression.sch`` has the source, loads and IBIAS rail of
the other squarer testbenches (Testbenches of the squarer). The 4.2 GHz tone
has the available power P = vp^2 / (8 x 100 ohm), where vp is the peak
differential open-circuit voltage. Each level is a run of its own from a fresh
operating point (``alterparam vp=...`` and ``reset``), and a zero-input run
gives the value that every shift subtracts. The deck gives vp in volts with
the level in dBm as a comment, and the post-processing takes every level
from the ``alterparam vp`` in force at each ``wrdata``, so the levels exist
only in the deck. A run with vp = 0 is the zero-input run, and there must be
exactly one.

.. list-table:: Levels of the two forms
   :header-rows: 1

   * - Form
     - Deck
     - Levels (dBm)
     - Points per carrier period
   * - short (sign-off)
     - ``benches/compression.sch``
     - -45, -42, -39 for the tangent, then -20 to -13 in 1 dB steps
     - 10
   * - long (``make compression``)
     - ``benches/compression_long.sch``
     - -45 to -5 in 1 dB steps
     - 20

The short form's dense levels bracket the deviation at all six ci corners,
which lies between -18.7 and -14.8 dBm on the schematic, with at least 1.3 dB
to spare at either end. At -20 dBm vp is 89 mV, and at -13 dBm 200 mV.

Sign-off picks the deck through the variable ``sweep`` of
``signoff/squarer.toml`` (``deck = "build/benches/compression$sweep.spice"``).
It is empty for sign-off, and ``make compression`` sets ``-D sweep=_long``.


Window and step
---------------

Every tone is 50 ns long and its window runs from 40 to 50 ns. The window
must open at least seven times the slowest time constant of the output or the
gate network after the tone starts, which Simulation time of the squarer's
sign-off (What must shrink) puts at 39 ns at the slowest corner. An AC run
into the outputs of the schematic (``python3 benches/study/output_node.py
build/signoff/squarer-ci/spec/compression/*/``) gives 4.214 kohm and
1.214 pF at ss_m40c_1v08_rcwcs, the slowest corner, which is 5.11 ns, or
36 ns for seven of them. With the full 0.25 pF allowance of wiring in place of
the netlist's 0.19 pF it would be 38 ns. Each half of the 10 ns window holds
21 carrier periods. The zero-input run takes 0.1 ns steps over the same
50 ns.

The window rules are those of the other benches. A waveform must span its
``tran`` window within one largest step and have no gap longer than that
step, and the two halves of a level's window must agree within 2 % of its
shift. The zero-input window is held to 2 % of the smallest shift.

A copy of each run with every window 120 ns later (``python3 -m
cupel.variants compression RUN OUT --variants late``, where RUN is the
corner's folder of ``signoff sim signoff/squarer.toml compression``, window
from 160 to 170 ns) moved p1db_dbm by +0.017 dB at tt_27c_1v20, +0.007 dB at
ss_m40c_1v08_rcwcs and +0.006 dB at ff_85c_1v08_rcwcs, so the short tone has
settled.


Figure
------

For every level the shift is converted to 20 log10(shift / 1 V). The tangent
is 2 P + b, and its offset b is the mean of 20 log10(shift) - 2 P over the
three lowest levels, which must all lie at or below -35 dBm. Each of the three
must then lie within 0.05 dB of the tangent. On the schematic they lie within
0.015 dB of it at every ci corner.

``p1db_dbm`` is found at the first level whose deviation from the tangent is
1 dB or more in either direction. Between that level and the one before it,
the deviation is interpolated linearly in P to +1 dB or -1 dB, whichever it
has reached.

.. list-table:: Runs that give no figure
   :header-rows: 1

   * - Condition
     - Message names
   * - a level file is missing, garbled, off its window or not settled
     - the file, as in the other benches
   * - the deck sets no numeric vp for a run, a negative vp, or not exactly
       one zero-input run
     - the deck and the run
   * - the levels do not rise strictly in the deck's order
     - the two levels
   * - a shift is zero or negative
     - the level and its shift
   * - fewer than three levels at or below -35 dBm
     - the count
   * - a fit level more than 0.05 dB off the tangent
     - the level and its deviation
   * - no level departs by 1 dB
     - the last level and its deviation
   * - the two levels either side of the departure more than 2 dB apart
     - the two levels

The last rule keeps a departure that falls between the tangent levels and the
dense levels from being read off a 19 dB gap. The post-processing,
``python3 -m cupel.compression``, checks the rfmode rule on the run's netlist
first (as ``python3 -m cupel.post`` does), prints the level table to its log
and then ``p1db_dbm``. ``tests/test_compression.py`` plants shift tables and
waveforms (``tests/cases/compression/``) for each of these rules, a curve
crossing -1 dB at -24.9 and at -25.1 dBm, an expanding curve, departures of
both signs in both orders, and cases just inside and just past the fit
tolerance, the fit ceiling, the 1 dB threshold and the 2 dB bracket.


Cost
----

Counted with ``rusage tranpoints`` in copies of the sign-off runs (``python3
-m cupel.variants compression build/signoff/squarer-ci/spec/compression/CORNER
OUT --variants steps``), the short form takes 527 steps at zero input and
2,123 to 2,125 for each of its 11 levels, 23,888 at tt_27c_1v20 and 23,887 at
ff_85c_1v08_rcwcs. That is 11.7 to 12.7 s of transient time per corner on the
schematic, 0.49 to 0.53 ms a step. At about 40 times the schematic's cost per
step after layout, it comes to about 8 minutes a corner. The long form takes
173,612 steps at tt_27c_1v20 (527 and 41 levels of 4,221 to 4,223), which is
why it stays outside CI.

Two choices keep the short form small. The 50 ns tone takes half the steps of
the 100 ns tones of ``cw``, and 10 points per carrier period take half those of
20. Fewer levels would save little more, because the dense levels must cover
the spread of the corners.


Results on the schematic
------------------------

``signoff run signoff/squarer.toml --only spec -j 2`` on the schematic netlist
ended ``SIGNOFF PARTIAL`` with the row ``deviation_1db`` met on the schematic
at every corner, and every compression post log shows ``rfmode=1 on XM1 XM2
XM3 XM4``.

.. list-table:: p1db_dbm of the short form, sign-off run
   :header-rows: 1

   * - Corner
     - p1db_dbm (dBm)
     - Shift at -45 dBm (mV)
   * - tt_27c_1v20
     - -16.554
     - 0.0898
   * - ss_m40c_1v08_rcwcs
     - -18.361
     - 0.1405
   * - ss_85c_1v08_rcbcs
     - -14.899
     - 0.0565
   * - ff_85c_1v08_rcbcs
     - -14.816
     - 0.0578
   * - ff_85c_1v08_rcwcs
     - -14.800
     - 0.0693
   * - ff_m40c_1v32
     - -18.683
     - 0.1443

The shift at -45 dBm is the one each post log prints in its level table. The
weakest corner is ff_m40c_1v32 at -18.68 dBm, 6.3 dB above the row's
-25 dBm. The cold corners, which have the largest small-signal shift, compress
first. Every curve compresses, and none expands before it.


Short form against the long form
--------------------------------

``make compression`` runs both forms at the six ci corners with ``signoff
sim`` and writes Compression sweep, the committed page with the plot of every
corner's curve and tangent and the two forms' figures side by side. Its
``COMPRESSION_JOBS`` (default 2) sets the cores.

.. list-table:: p1db_dbm of the two forms (``make compression``)
   :header-rows: 1

   * - Corner
     - Long (dBm)
     - Short (dBm)
     - Short - long (dB)
   * - tt_27c_1v20
     - -16.623
     - -16.554
     - +0.069
   * - ss_m40c_1v08_rcwcs
     - -18.429
     - -18.361
     - +0.068
   * - ss_85c_1v08_rcbcs
     - -14.932
     - -14.899
     - +0.033
   * - ff_85c_1v08_rcbcs
     - -14.843
     - -14.816
     - +0.027
   * - ff_85c_1v08_rcwcs
     - -14.804
     - -14.800
     - +0.004
   * - ff_m40c_1v32
     - -18.748
     - -18.683
     - +0.065

The short form is within 0.07 dB of the long one at every corner, against the
0.1 dB allowed, and it always reads a little higher.

The step itself costs more than the difference between the forms. A copy of
each short-form run at 100 points per period (``python3 -m cupel.variants
compression RUN OUT --variants fine``, on the run folders of ``signoff sim
signoff/squarer.toml compression``, which gave the sign-off figures to six
digits) moved p1db_dbm by -0.113 to -0.155 dB, the most at tt_27c_1v20
(-0.154 dB) and ff_85c_1v08_rcwcs (-0.155 dB). At tt_27c_1v20,
ff_m40c_1v32 and ff_85c_1v08_rcwcs the coarse step reads the shift 0.4 to
0.6 % low near the deviation but 0.7 to 1.2 % low at the tangent's levels, so
the tangent sits low and the figure comes out high. The long form's 20 points
per period leave half of that error. At 0.16 dB it is far inside the 6.3 dB
margin, but it is the largest error of the bench that we know of.


Hand calculation
----------------

The quad M1, M2 (gates GP and GN) against M3, M4 (gate GR) shares the tail
current I_T. With a differential gate voltage v, the output difference current
is I_T tanh^2(v / (4 n UT)) in weak inversion. For square-law devices it is
K v^2 / 2 until M1 or M2 cuts off at v^2 = (2/3) I_T / K. It then follows the
square law of the three devices still on, and the whole tail flows in one
device from v^2 = 4 I_T / K on. The shift is RL times the difference current
averaged over a sine.

In both models the small-signal shift is RL I_T x^2 / 2, where x is the peak
of the normalised gate voltage (v / (4 n UT), or v (K / (2 I_T))^0.5). The
one free parameter, the ratio of x to vp, is fixed from the tangent at -45 dBm
with RL = 4.5 kohm from the sizes file and I_T from the mean current of VDD in
the zero-input run. Averaged over a sine, the weak-inversion shift falls 1 dB
under its small-signal value at x^2 = 0.2425, and the square-law shift at
x^2 = 0.8831, 5.6 dB later. The predicted 1 dB point is then the level at
which x^2 reaches that value.

.. list-table:: Hand calculation against the sign-off run
   :header-rows: 1

   * - Corner
     - I_T (uA)
     - x^2 at -45 dBm
     - Simulated (dBm)
     - Weak inversion (dBm)
     - Square law (dBm)
   * - tt_27c_1v20
     - 78.39
     - 5.10e-4
     - -16.55
     - -18.23 (-1.67 dB)
     - -12.61 (+3.94 dB)
   * - ss_m40c_1v08_rcwcs
     - 74.69
     - 8.36e-4
     - -18.36
     - -20.37 (-2.01 dB)
     - -14.76 (+3.60 dB)
   * - ss_85c_1v08_rcbcs
     - 78.00
     - 3.22e-4
     - -14.90
     - -16.23 (-1.33 dB)
     - -10.62 (+4.28 dB)
   * - ff_85c_1v08_rcbcs
     - 81.29
     - 3.16e-4
     - -14.82
     - -16.15 (-1.33 dB)
     - -10.54 (+4.28 dB)
   * - ff_85c_1v08_rcwcs
     - 82.45
     - 3.74e-4
     - -14.80
     - -16.88 (-2.08 dB)
     - -11.27 (+3.54 dB)
   * - ff_m40c_1v32
     - 77.82
     - 8.24e-4
     - -18.68
     - -20.31 (-1.63 dB)
     - -14.70 (+3.98 dB)

The figures come from ``python3 benches/study/compression_hand.py
build/signoff/squarer-ci/spec/compression/*/``. The weak-inversion model fits.
At tt it predicts 1.67 dB below the simulation, a factor of 1.47 in power,
while the square law is 3.94 dB (2.5 times) above it. The simulation lies
between the two limits at every corner, nearer the weak-inversion one, as it
should for a quad at gm/ID = 27.0 /V (Squarer sizing). A bench that read a
factor of 2 in power too high would sit 4.7 dB above the weak-inversion
figure at tt, and one that read it a factor of 2 too low would fall 1.3 dB
below it, outside the two limits. Either would stand out.

Moderate inversion explains only a small part of the 1.67 dB. The same script
repeats the average for a quad of EKV devices, and at inversion coefficients
of 0.11 and 0.23 (what gm/ID = 27.0 /V gives for a slope factor of 1.3 and
1.2) it compresses at x^2 = 0.2576 and 0.2660, 0.26 and 0.40 dB after the
weak-inversion limit. The tail current rises by only 0.4 % from zero input to
-16 dBm (mean I(VDD) in the windows of the long form at tt, from ``make
compression``), so it adds about 0.04 dB. We
have not traced the remaining 1.3 dB. The gate network is the first place to
look, because the models take the gate amplitude as a fixed share of vp, and
the gate capacitance of a device that turns off falls. RL is taken alone. With
the quad's output resistance in parallel (3.996 kohm at tt from the AC run
above), the prediction falls another 0.5 dB lower. The wcs corners fall
0.7 dB further off than the bcs corners, about what their output resistance in
the AC run gives (4.21 to 4.26 kohm against 3.63 to 3.65 kohm), because one RL
of 4.5 kohm stands for all corners.


Not run
-------

The bench ran on the schematic netlist only, not on the per-finger netlist or
an extracted one, and not at the full corner set. The load fault does not run
it. The hand calculation covers the tail-current limit alone, and the 1.3 dB
it leaves between the EKV quad and the simulation at tt has not been traced.
