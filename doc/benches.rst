Testbenches of the squarer
==========================

The squarer turns the power of an RF tone into a DC shift of V(OUTP) -
V(OUTN). Three testbenches measure that shift and the current the cell draws:
``cw`` over the band, ``law`` at two amplitudes, and ``supply`` with and
without a tone. ``burst`` measures how fast the shift follows the input,
``offset`` the output at zero input with mismatch, and ``ook``,
``compression`` and ``noise`` repeat the thesis's pulse, compression and
noise studies. Each is an xschem schematic in ``benches/`` that instantiates
the cell through its symbol ``cells/squarer/squarer.sym`` (instance ``xdut``)
and is netlisted to a plain ngspice deck in ``build/benches/``. Sign-off runs
the decks from ``signoff/squarer.toml`` at every corner, and a Python script
computes the figures from the waveforms each run writes.

.. list-table:: Pins of the squarer symbol, in netlist order
   :header-rows: 1

   * - Pin
     - Bench connection
   * - INP, INN
     - the two source halves, each through 50 ohm
   * - OUTP, OUTN
     - 1 pF to ground each
   * - IBIAS
     - ideal 10 uA source from the bench rail VREF
   * - VDD
     - source ``VDD`` at {vdd}
   * - VSS
     - ground


Stimulus
--------

The RF source is two halves driven in antiphase. Each half is a sine source in
series with 50 ohm, so the pair looks like a 100 ohm differential source. The
amplitude vp is the peak differential open-circuit voltage, so each half
carries vp/2 (``VINP`` is sin(0 vp/2 freq) and ``VINN`` is sin(0 -vp/2 freq)).
The available power is vp^2 / (8 x 100 ohm), which puts 30 mV at -29.5 dBm.
The source has no DC level, because the cell couples its inputs through CCP
and CCN.

The reference current comes from an ideal 10 uA source fed from ``VREF``, a
rail of its own at {vdd}. Its current therefore does not appear in I(VDD), and
the supply figure adds the two rails.

Every tone and amplitude runs from its own operating point. The ``.control``
block of each deck sets the parameters ``vp`` and ``freq`` with
``alterparam``, calls ``reset`` and starts a new transient, so no run inherits
charge on the coupling capacitors from the one before. Each run saves only its
window, which the start and stop times of its ``tran`` line set, and writes it
with ``wrdata`` into the folder ngspice runs in. Sign-off makes that folder
the run folder. The columns are ``time``, ``vout`` (V(OUTP) - V(OUTN)),
``i(vdd)`` and ``i(vref)``.

.. list-table:: Runs of each testbench
   :header-rows: 1

   * - Testbench
     - Runs (file written)
   * - ``cw``
     - zero input (``cw_zero.txt``), 30 mV at 3.1 GHz (``cw_3g1.txt``),
       4.2 GHz (``cw_4g2.txt``) and 5.3 GHz (``cw_5g3.txt``)
   * - ``law``
     - zero input (``law_zero.txt``), 15 mV (``law_15.txt``) and 30 mV
       (``law_30.txt``) at 4.2 GHz
   * - ``supply``
     - zero input (``supply_zero.txt``), 30 mV at 4.2 GHz (``supply_4g2.txt``)


Time step and window
--------------------

The tone runs use a fixed step of one twentieth of the carrier period (16.1 ps
at 3.1 GHz, 11.9 ps at 4.2 GHz, 9.4 ps at 5.3 GHz), given as both the print
step and the largest step. The zero-input runs use 0.1 ns, because nothing
moves in them.

The window opens 40 ns after the tone starts. The slowest time constants are
the output, RL in parallel with the quad's drains against 1 pF and the drain
and wiring capacitance, and the gate network, RB (CC + Cgate) = 2.5 ns (see
Squarer sizing). An AC run into the outputs of the schematic (``python3
benches/study/output_node.py build/signoff/squarer-ci/spec/compression/*/``)
gives 5.11 ns at ss_m40c_1v08_rcwcs, the slowest ci corner (4.214 kohm and
1.214 pF), so seven time constants take 36 ns. The 100 fF that the layout may
add to each output would take them to 39 ns.

The window opened at 80 ns until the timing of the extracted squarer asked for
shorter tones. Moving it to 40 ns (tones of 60 ns in place of 100 ns) moved no
figure of ``cw``, ``law`` or ``supply`` by more than 0.04 % at any ci corner,
in copies of the sign-off runs with the windows rewritten and rerun with
ngspice. The bias node's bound at the earlier window is in Second simulations
of the squarer's shift.

The window is 20 ns long. Each half of it (10 ns) holds a whole number of
carrier periods at all three carriers (31, 42 and 53), so the ripple at twice
the carrier averages out of both halves.


Figures
-------

A DC shift is the mean of V(OUTP) - V(OUTN) over the window of a tone run,
minus the same mean over the window of the zero-input run. The shift is
positive when the cell works, because OUTP rises and OUTN falls with input
power.

.. list-table:: Figures printed by the post-processing
   :header-rows: 1

   * - Figure
     - Definition
     - Unit
   * - ``cw.shift_3g1_mv``, ``cw.shift_4g2_mv``, ``cw.shift_5g3_mv``
     - shift at 30 mV and 3.1, 4.2 and 5.3 GHz
     - mV
   * - ``cw.ratio_5g3_3g1``
     - shift at 5.3 GHz over the shift at 3.1 GHz
     -
   * - ``law.shift_15_mv``, ``law.shift_30_mv``
     - shift at 15 mV and 30 mV, 4.2 GHz
     - mV
   * - ``law.ratio``
     - shift at 30 mV over the shift at 15 mV
     -
   * - ``supply.idd_ua``
     - -(mean I(VDD) + mean I(VREF)) over the window, the larger of the
       zero-input and the 30 mV run
     - uA

ngspice gives the current of a source that delivers power as negative, so the
sum is negated and a working cell prints a positive current. The 10 uA of
IBIAS is counted once, through VREF.


Post-processing
---------------

Each bench entry in ``signoff/squarer.toml`` has a post script, for example
``python3 -m cupel.post cw``. Sign-off starts it in the project root after
each run, with ``SIGNOFF_DIR`` pointing at the run folder. The script prints
the figures as ``name = value`` on its standard output. A run that fails any
of its checks prints a message on standard error and no figure, and sign-off
then reports the rows of that bench as not measured at that corner.

Before it reads a waveform, the script checks that the quad runs on the kit's
RF card (``rfmode=1`` on M1 to M4) in ``cells.spice``, the cell netlist that
sign-off writes into the run folder. The quasi-static card misses the gate
input impedance, which moves the shift by 10 % or more at L = 1 um (see
Channel delay and the square-law shift), and in the squarer at tt it reads
14 to 16 % low (Second simulations of the squarer's shift). The window of
each waveform is taken from the run's own deck, so the benches can move their
window without a change to the script. A waveform fails when its first or last
sample lies more than one largest step of its ``tran`` from the window's ends,
or when two neighbouring samples lie more than that step apart (0.1 % is
allowed for print rounding), because the mean would bridge lost lines with a
straight line. The limits are judged by sign-off against the specification's
rows, and the script does not round or clip a figure.


Netlisting
----------

Each bench is netlisted with xschem as a top level (``set top_is_subckt 0``)
into ``build/benches/NAME.spice`` by ``make benches``. The squarer's symbol is
found through ``XSCHEM_USER_LIBRARY_PATH``, which points at ``cells/``. xschem
also writes the squarer's subcircuit from its schematic into the deck, and
sign-off drops that copy and supplies the cell from the configuration.


Cost
----

The step counts below come from ngspice's ``rusage tranpoints`` after each
transient, in copies of the sign-off runs made by ``python3 -m cupel.variants
BENCH RUN_FOLDER build/scratch/benches/variants/NAME --variants steps``. They
are the same within a few points at tt_27c_1v20 and ff_85c_1v08_rcwcs, because
the step is fixed.

.. list-table:: Transient time points per corner
   :header-rows: 1

   * - Testbench
     - Zero input
     - Tone runs
     - Total
   * - ``cw``
     - 1,027
     - 6,222 + 8,421 + 10,620
     - 26,290
   * - ``law``
     - 1,027
     - 8,421 + 8,421
     - 17,869
   * - ``supply``
     - 1,027
     - 8,421
     - 9,448
   * - all three
     -
     -
     - 53,607

The three testbenches take about 54 k steps at each ci corner. What that costs
on the per-finger netlist, and the steps of the other testbenches, are in
Simulation time of the squarer's sign-off. The ``cw`` run at
ff_85c_1v08_rcwcs takes 26,287. The whole ``signoff run signoff/squarer.toml
-v -j 3`` on the schematic spent 62 s of wall time on its six corners.


Results on the schematic
------------------------

These figures come from ``signoff run signoff/squarer.toml -v -j 3`` on the
schematic netlist ``build/netlist/squarer.spice`` of the earlier sizes
(quad W = 120 um in 60 fingers, L = 1 um, RL = 4.0 kohm, CC = 1.5 pF,
tail 1:8, RV = 18 kohm). The figures of the present sizes are in Squarer
circuit and sizing (Check against the schematic). At the time the squarer had
no layout, so sign-off held every row on the schematic (items
``ROW/schematic``) and reported the rows themselves as open. The figures on
the extracted netlist are in Design review (row 24) and Simulation time of
the squarer's sign-off. Every run's post log shows ``rfmode=1 on XM1 XM2 XM3 XM4``. A later
``signoff run signoff/squarer.toml -v -j 2``, made after the post began to
read each window from the run's deck and to check the quad by name and by gate
width, printed the same figures at all six corners and ended with
``SIGNOFF OPEN``, with only the pending rows open.

.. list-table:: Figures on the schematic, 30 mV unless stated
   :header-rows: 1

   * - Corner
     - 3.1 GHz (mV)
     - 4.2 GHz (mV)
     - 5.3 GHz (mV)
     - ratio_5g3_3g1
     - 15 mV (mV)
     - law ratio
     - idd_ua
   * - tt_27c_1v20
     - 3.505
     - 3.353
     - 3.186
     - 0.909
     - 0.843
     - 3.977
     - 87.3
   * - ss_m40c_1v08_rcwcs
     - 5.420
     - 5.163
     - 4.886
     - 0.902
     - 1.302
     - 3.967
     - 83.3
   * - ss_85c_1v08_rcbcs
     - 2.204
     - 2.119
     - 2.021
     - 0.917
     - 0.532
     - 3.985
     - 86.8
   * - ff_85c_1v08_rcbcs
     - 2.259
     - 2.164
     - 2.055
     - 0.910
     - 0.543
     - 3.985
     - 90.4
   * - ff_85c_1v08_rcwcs
     - 2.750
     - 2.622
     - 2.478
     - 0.901
     - 0.658
     - 3.986
     - 91.5
   * - ff_m40c_1v32
     - 5.529
     - 5.279
     - 5.000
     - 0.904
     - 1.332
     - 3.964
     - 86.7

The weakest shift_4g2 is 2.119 mV at ss_85c_1v08_rcbcs, against the
specification's 1.0 mV. The supply figure splits into the tail through VDD
(73.3 to 81.5 uA) and the 10.00 uA of VREF, and the run with the tone draws
0.01 to 0.03 uA more than the zero-input run at every corner. With the 1:8
mirror the tail would be 80 uA, and the mirror gives 3.5 % less at tt because
MT sits at a lower VDS (TAIL, 0.30 V) than the diode MR (0.36 V). The hand
sum of 80 + 10 = 90 uA is therefore within 3.1 % of the 87.3 uA printed at tt.


Step and window checks
----------------------

Two variants of the sign-off runs check the time step and the window. Both
were made with ``python3 -m cupel.variants``, which copies a sign-off run
folder, rewrites the deck and reruns ngspice with the same models and netlist.

.. list-table:: cw variants against the sign-off run
   :header-rows: 1

   * - Variant
     - Corner
     - Largest change of a shift
     - Change of ratio_5g3_3g1
   * - 100 points per period (``fine``)
     - tt_27c_1v20
     - +0.31 % (5.3 GHz)
     - +0.15 %
   * - window from 200 to 220 ns (``late``)
     - tt_27c_1v20
     - +0.002 % (3.1 GHz)
     - -0.003 %
   * - window from 200 to 220 ns (``late``)
     - ff_85c_1v08_rcwcs
     - -0.013 % (4.2 GHz)
     - below 0.001 %

The runs were made with ``python3 -m cupel.variants cw
build/scratch/benches/signoff_real_run/spec/cw/tt_27c_1v20
build/scratch/benches/variants/cw_tt`` and ``python3 -m cupel.variants cw
build/scratch/benches/signoff_real_run/spec/cw/ff_85c_1v08_rcwcs
build/scratch/benches/variants/cw_ff85wcs --variants late,steps``, where
``build/scratch/benches/signoff_real_run`` is a copy of the sign-off run
folder. The fine step moves the figures by about 0.3 % at most, and the later
window shows that the response had settled at 80 ns, the window of that time,
even at the corner with the slowest output.


Burst
-----

The ``burst`` testbench measures how fast the output follows the input power.
It has the source, loads and IBIAS rail of the other benches, but a single
run. The run starts from the operating point with no input, a 30 mV burst at
4.2 GHz is switched on at ``ton`` and off again at ``toff``, and the whole
waveform is written to ``burst.txt``. Each half of the source is two sine
sources in series. The first starts at ``ton`` (``sin(0 vp/2 freq ton)``) and
the second, of opposite sign, starts at ``toff`` and cancels it from then on.
A sine source with a delay starts at a zero crossing, and ``toff - ton`` is
231 carrier periods, so the burst starts and ends at a zero crossing. The
parameters ``freq``, ``ton`` and ``toff`` are set with ``.param`` in the deck,
and the post-processing reads them from the run's ``run.sp``.

.. list-table:: Timing of the burst run
   :header-rows: 1

   * - Part
     - Time (ns)
     - Averaged for
   * - lead-in
     - 0 to 5
     - the value before the burst
   * - burst on
     - 5 to 60
     - the settled value, from 50 to 60
   * - burst off
     - 60 to 115
     - the value after the burst, from 105 to 115

The run starts from the operating point, so nothing moves before the burst and
the lead-in only has to hold a few carrier periods. The slowest time constant
after each switch is the output node. An AC run on the schematic netlist
(below) gives 4.26 kohm and 1.19 pF at ff_85c_1v08_rcwcs, which is 5.1 ns,
and 6 ns with the full 0.25 pF allowance of cupel-blocks architecture
(Budgets). Seven times 6.3 ns is 44
ns, so each settled window opens 45 ns after its switch. The window is 10 ns
long, and each half holds 21 carrier periods. The step is one twentieth of the
carrier period (11.9 ps) throughout, and the run takes 9,681 time points at
every corner (``rusage tranpoints`` at tt_27c_1v20 and ff_85c_1v08_rcwcs). On
the schematic that is 3.5 s of transient time. At about 40 times the
schematic's cost per step, as the extracted squarer is expected to run, it
comes to about 140 s a corner and 14 core-minutes for the six ci corners.

.. list-table:: Figures of the burst testbench
   :header-rows: 1

   * - Figure
     - Definition
     - Unit
   * - ``burst.rise_ns``
     - 10-90 % rise of V(OUTP) - V(OUTN), averaged over one carrier period,
       from the value before the burst to the settled value
     - ns
   * - ``burst.fall_ns``
     - 90-10 % fall from the settled value to the value after the burst,
       averaged the same way (a datasheet figure with no specification row)
     - ns

The average over one carrier period is centred on each sample, and a crossing
is interpolated between neighbouring samples. A crossing is searched from the
switch up to the start of the settled window, and no averaged period reaches
into that window. The post-processing fails the run when the lead-in or
either settled window is not flat (halves more than 2 % of the step apart, as
in ``cw``), when the burst moves the output by less than 0.01 mV or the wrong
way, when the output does not reach 90 % before the settled window, when the
waveform does not span the deck's ``tran`` window or has gaps, when the deck
sets no numeric ``freq``, ``ton`` or ``toff``, and when M1 to M4 lack
``rfmode=1``.

.. list-table:: Burst figures on the schematic
   :header-rows: 1

   * - Corner
     - rise_ns
     - fall_ns
   * - tt_27c_1v20
     - 10.83
     - 10.83
   * - ss_m40c_1v08_rcwcs
     - 11.74
     - 11.74
   * - ss_85c_1v08_rcbcs
     - 9.72
     - 9.72
   * - ff_85c_1v08_rcbcs
     - 9.78
     - 9.78
   * - ff_85c_1v08_rcwcs
     - 11.65
     - 11.63
   * - ff_m40c_1v32
     - 11.06
     - 11.07

These come from ``make netlists benches && signoff run signoff/squarer.toml
-j 2`` on the schematic netlist of the present sizes (RL = 4.5 kohm nominal,
CC = 2.0 pF, RB = 1.01 kohm), which ended with ``SIGNOFF OPEN`` and every
burst post log showing ``rfmode=1 on XM1 XM2 XM3 XM4``. The slowest rise is
11.74 ns, against the 30 ns of the specification. It comes at
ss_m40c_1v08_rcwcs, 0.8 % above ff_85c_1v08_rcwcs, where cupel-blocks
architecture (Corners and mismatch) expects the slowest rise, because the cold corner has a larger output capacitance. The
burst moves the output by 3.19 mV at tt and 2.46 mV at ff_85c_1v08_rcwcs.

We compared the rise with a hand calculation and with the sizing code at the
two corners of the rise study. The hand figure is 2.2 R C, where R and C are
the output node's resistance and capacitance in the netlist, taken from an AC
run at 10 MHz with a differential current into OUTP and OUTN
(``python3 benches/study/output_node.py build/signoff/squarer-ci/spec/burst/*/``).
R is RL in parallel with the quad's output resistance, and C holds the 1 pF
load, the drains of the quad and the loads' own capacitance. The sizing
code's two-pole response is given bare and with its 0.25 pF allowance on each
output (``python3 benches/study/burst_rise.py``, which also repeats the
bench's rise in a deck of its own).

.. list-table:: Rise against the hand calculation and the sizing code
   :header-rows: 1

   * - Corner
     - Bench (ns)
     - R (kohm)
     - C (pF)
     - 2.2 R C (ns)
     - Sizing, bare / with allowance (ns)
     - Rise study (ns)
   * - tt_27c_1v20
     - 10.83
     - 4.00
     - 1.191
     - 10.47
     - 10.50 / 12.68
     - 10.83
   * - ff_85c_1v08_rcwcs
     - 11.65
     - 4.26
     - 1.193
     - 11.18
     - 11.55 / 13.96
     - 11.65

The single pole falls short of the bench by 3 to 4 %, which is about what the
gate network's second pole (RB (CC + Cgate) near 2.5 ns) adds to the rise.
The netlist carries 0.19 pF on each output beyond the 1 pF load, less than the
sizing code's 0.25 pF allowance, so the prediction with the allowance is 17 to
20 % above the bench and the bare one 1 to 3 % below it.

A copy of the sign-off run with 100 points per carrier period (``python3 -m
cupel.variants burst build/signoff/squarer-ci/spec/burst/CORNER
build/scratch/burst/variants_CORNER --variants steps,fine``) moved the rise by
-0.26 % at tt_27c_1v20 and -0.39 % at ff_85c_1v08_rcwcs, and the fall by
0.01 % at most. At tt the value after the burst sits about 4 uV (0.1 % of the
step) below the value before it, which we have not traced. The burst was run
on the schematic only, not on the per-finger netlist, and not with the load
fault.

Offset
------

The ``offset`` testbench keeps the source, loads and bias rail of the others,
with both source halves at 0 V. Its ``.control`` block takes the operating
point and prints ``offset_mv``, V(OUTP) - V(OUTN) in mV. Sign-off runs it
with the kit's mismatch sections for MOS, rppd and cap_cmim, one sample per
run with a fixed seed, and the locked ``offset`` row takes \|mean\| + 3 sigma of
40 samples at tt_27c_1v20. The row is a stretch row and gates nothing. It is
met at tt_27c_1v20. At -40 C it fails, at 1.32 V for every process corner and
at ff with 1.08 V as well, because the quad runs in weak inversion and its
gm/ID, and with it the output offset, rises in the cold.

``make mc`` runs the same deck for 500 samples and writes Offset Monte Carlo,
the committed report with the mean, sigma, \|mean\| + 3 sigma and a histogram.
It also runs 200 samples with the mismatch on the MOS devices only and 200
with it on the passives only. For those it switches the kit's mismatch off on
the other kind by appending ``mm_ok=0`` to their instance lines, in the
netlists ``build/netlist/squarer_mosmm.spice`` and
``build/netlist/squarer_passivemm.spice``, which sign-off takes through
``-D cards=_mosmm`` and ``-D cards=_passivemm``. Squarer circuit and sizing
(Offset against Monte Carlo) compares the parts with the sizing code's terms.

.. list-table:: Offset runs
   :header-rows: 1

   * - Run
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - \|mean\| + 3 sigma (mV)
   * - ``signoff run signoff/squarer.toml -j 2``
     - 40
     - -0.758
     - 1.732
     - 5.953
   * - ``make mc``
     - 500
     - +0.028
     - 1.696
     - 5.116

The run of 40 samples and the first 40 of ``make mc`` use the same seeds and
netlist, so they give the same values.


OOK
---

The ``ook`` testbench drives the squarer with the thesis's 1 ns pulse on a
4 GHz carrier, band-limited to 3.1 to 5.3 GHz by a Butterworth band-pass, at
33.78 mV peak, and ``python3 -m cupel.ook`` prints ``peak_mv``, the peak of
the output above its value before the pulse. No row uses the figure, so
``signoff run`` skips the bench and ``make signoff`` runs it with ``signoff
sim`` at the ci corners. OOK testbench of the squarer has the stimulus, its
check and the figures.


Compression
-----------

The ``compression`` testbench steps a 4.2 GHz tone in available power from
-45 dBm, one run per level, and ``python3 -m cupel.compression`` prints
``p1db_dbm``, the input power at which 20 log10(shift) leaves its tangent of
slope 2 by 1 dB. Its 50 ns tones are read from 40 to 50 ns at 10 points per
carrier period. Compression testbench has the levels, the checks against the
long form and the hand calculation. The locked ``deviation_1db`` row is a
stretch row.


Noise
-----

The ``noise`` testbench keeps the source, loads and bias rail of the others,
with both source halves at 0 V, and adds a trnoise current into each output.
Its ``.control`` block sizes the two sources from ``.noise`` and ``.ac``,
runs one transient, and ``python3 -m cupel.noise`` prints ``psd_error_db``,
the magnitude of the difference between the Welch band power of the record
and ``.noise`` over 3.125 to 100 MHz. Transient-noise testbench has the
method, the band and the figures. The locked ``noise_psd`` row is a stretch
row.


Not run
-------

Every testbench now runs on the klayout-pex netlist that sign-off is given
(Second extraction of the squarer), and the RF card rule passes there on the
48 quad fingers. The testbenches have only the short form that sign-off runs,
and no longer form for make targets, apart from ``make mc``, ``make ook``
(OOK testbench of the squarer) and ``make compression`` (Compression
testbench). The planted faults were not run through them.
