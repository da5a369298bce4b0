Simulation time of the squarer's sign-off
=========================================

CI must finish within 60 minutes on a 2-core machine, so everything that
``.ci/run`` does shares 120 core-minutes. On the schematic the squarer's
testbenches cost well under a millisecond per transient step. Both extractors
write one MOS card per finger. With the earlier 2 um fingers that netlist cost
26 to 33 times as much per step, and with the present 10 um fingers it costs
about six times as much (Squarer on per-finger device cards). The extracted
squarer, not the schematic, therefore sets the budget, and the finger width is
the largest lever on it. The cost figures below were measured while the sizes
still held 2 um fingers, with the quad redrawn for the 10 um row.


Steps per testbench
-------------------

Every transient of the testbenches runs at a fixed largest step, 20 points per
carrier period during a tone and 0.1 ns at zero input, so the step count
depends on the stimulus alone. We counted the steps with ngspice's ``rusage
tranpoints`` in copies of each run of ``signoff run signoff/squarer.toml --only
spec -j 2`` on the schematic, made by ``python3 -m cupel.variants BENCH RUN OUT
--variants steps``, for all three testbenches at all six ci corners. The
counts at the 85 C corners are 1 to 3 steps lower, and the per-finger netlist
took 26,295 steps in ``cw`` at tt_27c_1v20.

.. list-table:: Steps at every ci corner, testbenches as built
   :header-rows: 1

   * - Testbench
     - Runs
     - Steps
   * - ``cw``
     - zero input, 3.1, 4.2 and 5.3 GHz, 100 ns each
     - 1,027 + 6,222 + 8,421 + 10,620 = 26,290
   * - ``law``
     - zero input, 15 mV and 30 mV at 4.2 GHz
     - 1,027 + 8,421 + 8,421 = 17,869
   * - ``supply``
     - zero input, 30 mV at 4.2 GHz
     - 1,027 + 8,421 = 9,448
   * - all three
     -
     - 53,607

The planned testbenches are not written yet. The estimates below follow the
stimulus of cupel-blocks architecture (Testbenches) with the same step rules,
and the duration of each is our assumption where that section gives none.

.. list-table:: Estimated steps of the planned testbenches
   :header-rows: 1

   * - Testbench
     - Assumed form
     - Steps
     - Corners
   * - ``burst``
     - one run of 115 ns at 4.2 GHz (burst from 5 to 60 ns), as built
     - 9.7 k
     - all six
   * - ``compression``
     - ten power levels at 4.2 GHz, 100 ns each
     - 84 k
     - all six
   * - ``ook``
     - two bits at 1 Mbps on a 4 GHz carrier, 2 us at 20 points per period
     - 160 k
     - all six
   * - ``noise``
     - ``.noise``, then a trnoise transient of 16 us at 0.1 ns
     - 160 k
     - all six
   * - ``offset``
     - 40 samples of the 100 ns zero-input run
     - 41 k
     - tt only

The load fault reruns ``cw`` at the six corners (``fails = "spec:shift_4g2"``),
which adds another 158 k steps to the run.


Cost per step
-------------

The cost is the CPU time of each transient from ngspice's ``rusage trantime``,
summed over the four runs of ``cw`` at tt_27c_1v20 and divided by their steps.
Each row comes from ``python3 -m cupel.variants cw RUN OUT --variants
sparse,klu -j 2``, where RUN is the tt run folder of ``signoff sim
signoff/squarer.toml cw --corner tt_27c_1v20`` on that netlist (``-D
cards=_fingers`` for the per-finger ones, with the 10 um netlist written by
``python3 -m cupel.fingers --finger-um 10`` from the 2 um schematic netlist). The
machine was shared with other jobs at a load average of 2 to 4 on 8 cores, and
at most two ngspice runs of ours ran at once. CPU time moves less with load
than wall time does, but the figures can still be 10 to 20 % off a quiet
machine.

.. list-table:: Cost of a transient step, ``cw`` at tt_27c_1v20
   :header-rows: 1

   * - Netlist
     - MOS cards (RF)
     - Sparse (ms)
     - KLU (ms)
   * - schematic
     - 12 (8)
     - 0.436
     - 0.356
   * - per finger, 10 um fingers
     - 78 (56)
     - 3.09
     - 2.09
   * - per finger, 2 um fingers
     - 270 (248)
     - 14.4
     - 9.30

The six-corner ``make fingers`` runs agree. On the earlier 2 um sizes, 50.0 min
of CPU time for 321,642 steps is 9.33 ms per step with KLU, start-up and
operating points included. On the present 10 um sizes, ``make fingers
FINGERS_JOBS=4`` took 13.1 min of CPU time with KLU for about the same steps,
2.4 ms per step, on a quiet machine, and 17.2 min with the sparse solver,
3.2 ms per step, with the figures equal to five digits.


The solver
----------

Sign-off runs the squarer with ngspice's sparse solver. The kit's .spiceinit
leaves KLU off because it does not yet work for every simulation, so we
checked it against the sparse solver before using it. KLU gave the sparse
solver's figures on every clean run below, and for a while sign-off ran the
squarer with it (``[spice] options = "klu"``). It failed one run, so it is off
again:

* With the present 10 um sizes, the load fault's ``cw`` run at ff_m40c_1v32
  stops its 5.3 GHz tone at the last time point under KLU ("Timestep too
  small; time = 1e-07, timestep = 1.4881e-23: trouble with node outn"), and
  sign-off then fails the fault as a run that gave no value. The same deck
  with ``.option klu`` removed runs through with the sparse solver. We have not
  found the cause. The failing deck is the fault's run folder
  ``build/signoff/squarer-ci/faults/load_quarter_length/run/spec/cw/ff_m40c_1v32``
  of a sign-off run with KLU.

The clean runs that agreed:

* ``cw`` at tt_27c_1v20 gave the same four figures to six digits with both
  solvers, on the schematic, on the 10 um and on the 2 um per-finger netlist
  (the ``cupel.variants`` runs above).
* ``law`` and ``supply`` at tt_27c_1v20 on the 2 um per-finger netlist, rerun
  with the sparse solver by ``python3 -m cupel.variants BENCH RUN OUT
  --variants sparse`` from the KLU runs of ``make fingers``, gave the same
  figures to six digits (shift_15 0.645249 mV, shift_30 2.56959 mV, ratio
  3.98233, 87.2499 uA). These two sparse runs cost 16.1 and 16.3 ms per step,
  a little more than the ``cw`` run above, at a similar machine load.
* ``signoff run signoff/squarer.toml --only spec -j 2`` on the schematic with
  each solver gave the same 24 figures to six digits at five corners. At
  ss_m40c_1v08_rcwcs the 4.2 GHz shift differed in the sixth digit (5.16263 mV
  sparse, 5.16285 mV KLU, +0.004 %), and with it the law ratio (+0.006 %) and
  the current (83.3095 and 83.3097 uA). Both runs pass through gmin stepping at
  that corner's operating point, and we take the difference to come from
  there.

KLU saves a fifth to a third of the time per step, so it is worth another
look once the extracted netlist sets the budget. It must then pass every run
of the configuration, faults included.


Budget
------

The figures below multiply the steps by the KLU cost per step, the lower of the two, to show the least that each netlist needs. They leave out
everything else in ``.ci/run`` (tests, layouts, DRC, LVS, extraction and the
primitives' sign-off), which was not timed for this note, and the wiring that
the extracted netlist adds, which will raise the cost per step by a factor we
cannot measure before the layout exists.

.. list-table:: Core-minutes of the squarer's simulations, KLU
   :header-rows: 1

   * - Testbenches
     - Steps
     - Schematic
     - 10 um fingers
     - 2 um fingers
   * - ``cw``, ``law``, ``supply``, per ci corner
     - 53.6 k
     - 0.32
     - 1.9
     - 8.3
   * - the same at six corners, and the load fault
     - 479 k
     - 2.8
     - 16.7
     - 74
   * - with the planned testbenches as assumed above
     - 3.0 M
     - 18
     - 105
     - 465

The schematic column agrees with the whole ``signoff run signoff/squarer.toml
-j 2`` with KLU, which took 1 min 45 s of wall time and 3.3 CPU minutes for
its six corners and the load fault on the earlier 2 um sizes, and ended ``SIGNOFF OPEN`` with the fault
caught.

At 2 um fingers the present three testbenches and the load fault already take
74 of the 120 core-minutes, and with the planned testbenches the run would take
four times the budget. At 10 um fingers the present set fits with room to
spare, but the planned set as assumed would still use almost all of it before
wiring and the rest of CI.


What must shrink
----------------

Before the extracted squarer enters CI, these forms must shrink, in this
order of gain:

* ``ook`` and ``noise`` dominate the estimate. ``ook`` needs one pulse and its
  settling (about 100 ns, 8 k steps), not a second bit a microsecond later.
  The ``noise`` transient needs a record only as long as the PSD's resolution
  over the output band asks for, taken here as 4 us (40 k steps), and its step
  count must be fixed when the bench is written.
* Tones of settling plus the window. The window now opens at 80 ns, but seven
  output time constants take only 39 ns at the slowest corner (Testbenches of
  the squarer, Time step and window). A tone whose 20 ns window opens at 40 ns
  is 60 ns long, which takes ``cw``, ``law``, ``supply``, the load fault and
  ``compression`` to 0.6 of their steps, provided the bias node's bound still
  holds at the earlier window. A 35 ns tone read over its last 10 ns
  (within 0.22 % of a 100 ns one, cupel-blocks architecture, Verification and
  CI) would save more, but its window opens before seven time constants and
  its halves hold no whole number of periods at 3.1 GHz, so the window rule
  would have to change first.
* ``compression`` with its levels near the deviation only, once the tones are
  short.
* Fewer RF cards. The finger width is the sizing code's choice, and the cost
  per step falls somewhat faster than the card count (4.5 times for 3.5 times
  fewer cards from 2 um to 10 um).

With all of these (60 ns tones, one ``ook`` pulse and a 4 us ``noise``
record, about 140 k steps a corner and 0.98 M in all), the 2 um netlist would
still need about 151 core-minutes with KLU and does not fit. 10 um fingers
would need about 34, which leaves room for the wiring and the rest of CI.


Not run
-------

``.ci/run`` was not timed. No extracted netlist exists yet, so the cost of its
wiring is not in these figures. The planned testbenches are estimates, not
runs. The KLU check covers the three testbenches as built and no other.
