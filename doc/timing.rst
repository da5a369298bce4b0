Simulation time of the squarer's sign-off
=========================================

CI must finish within 60 minutes on a 2-core machine, so everything that
``.ci/run`` does shares 120 core-minutes. The squarer's testbenches run on the
klayout-pex extraction of the layout (``make pex``, with R and C), which
costs 10 to 20 times as much per transient step as the schematic. That
netlist, not the schematic, sets the budget.


On the extracted netlist
------------------------

The kpex column gives the wall time of each run in the squarer's sign-off of
``.ci/run`` on a clean clone of commit e4fd67c, pinned to two cores of an
8-core machine (``taskset -c 2,3``), from the time its deck was written to the
time its last waveform was. Sign-off ran two runs at a time there, one a
core, so the times are close to CPU time. The Magic column is the earlier
``signoff run signoff/squarer.toml -j 6`` on sign-off's own extraction, on a
machine that ran nothing else of ours.

.. list-table:: Time of each testbench per ci corner, extracted squarer
   :header-rows: 1

   * - Testbench
     - Steps per corner
     - kpex netlist
     - Magic netlist
     - Solver
   * - ``cw``
     - 15,811
     - 55 to 71 s
     - 50 to 76 s
     - KLU
   * - ``law``
     - 10,749
     - 37 to 44 s
     - 35 to 41 s
     - KLU
   * - ``supply``
     - 5,688
     - 19 to 26 s
     - 19 to 28 s
     - KLU
   * - ``burst``
     - 9,681
     - 55 to 117 s
     - 88 to 91 s
     - sparse
   * - ``compression``
     - 23,888
     - 80 to 84 s
     - 88 to 109 s
     - KLU
   * - ``noise``
     - about 10,140
     - 58 to 93 s
     - 68 to 73 s
     - sparse
   * - ``offset``
     - operating points only
     - about 1 s a sample, 40 samples at tt
     - 0.4 to 1.2 s a sample
     - sparse

The longest ``burst`` and ``noise`` runs were at ff_m40c_1v32 (117 and 93 s).
The six corners took about 37 core-minutes, as on Magic's netlist.

The kpex netlist got there in two steps. kpex couples every pair of shapes
within its 8 um halo, and the netlist that TICER left still had 6,995
capacitors on about 400 nodes, 4,552 of them under 0.01 fF. On that netlist
the same six corners took about 67 core-minutes (``signoff run
signoff/squarer.toml -j 6``, with ``burst`` 157 to 332 s and ``noise`` 126 to
240 s a corner), and ``.ci/run`` on a clean clone of commit 49994fb, pinned to
two cores the same way, took 61.1 minutes, over the limit. The adapter of
``make pex`` now moves every capacitor under 0.01 fF to ground at both ends,
which keeps the capacitance of every node. It moved ``cw`` at tt_27c_1v20 by
at most 0.07 % and the ``burst`` rise by 0.01 % (Second extraction of the
squarer, Shift on the three netlists).

On Magic's netlist, before sign-off took the kpex one, the sparse solver
took 9.6 ms a step (``cw`` at tt_27c_1v20, ``python3 -m cupel.variants cw RUN
OUT --variants steps``) and KLU 3.1 ms. KLU cannot be used for the whole
configuration. It stops the extracted
``burst`` run at 9 ns with "Timestep too small" at OUTP, where the sparse
solver runs through, and ngspice runs no ``.noise`` under it. The decks of
``cw``, ``law``, ``supply`` and ``compression`` set it themselves, because
there it gave the sparse solver's figures: ``cw``, ``law`` and ``supply`` at
all six ci corners to four or five digits (``signoff sim signoff/squarer.toml
BENCH -j 3`` against the sparse sign-off run above), the load fault's ``cw``
at all six corners, and ``compression`` at tt_27c_1v20 (-15.2001 dBm with
both). With KLU in those four decks the six corners took about 6.3
core-minutes each on Magic's netlist, 38 in all.

On the kpex netlist with every capacitor, KLU was tried once more on
``burst``. A copy of the tt_27c_1v20 ``burst`` deck of a sign-off run, run by
hand with ``.option klu``, had not finished after 7 minutes, where the sparse
solver took 150 s, so ``burst`` and ``noise`` stay on the sparse solver. An
``option klu`` in the ``noise`` control block before its transient did not
change the solver (ngspice still reported Sparse 1.3).


Steps per testbench
-------------------

Every transient of the testbenches runs at a fixed largest step, so the step
count depends on the stimulus alone. The tone runs of ``cw``, ``law``,
``supply`` and ``burst`` take 20 points per carrier period and their
zero-input runs 0.1 ns. We counted the steps with ngspice's ``rusage
tranpoints`` in copies of the runs of ``signoff run signoff/squarer.toml
--only spec -j 2`` on the schematic, made by ``python3 -m cupel.variants
BENCH RUN OUT --variants steps``, at all six ci corners. The counts at the 85 C
corners are 1 to 3 steps lower, and the per-finger netlist took 26,295 steps
in ``cw`` at tt_27c_1v20. The ``ook``, ``compression`` and ``noise`` counts
and times come from the same command, as given in OOK testbench of the
squarer, Compression testbench and Transient-noise testbench.

.. list-table:: Steps at every ci corner, testbenches as built
   :header-rows: 1

   * - Testbench
     - Runs
     - Steps
     - Transient CPU time per corner, schematic
   * - ``cw``
     - zero input, 3.1, 4.2 and 5.3 GHz, 60 ns each
     - 627 + 3,742 + 5,061 + 6,381 = 15,811
     - 7.1 s (tt_27c_1v20)
   * - ``law``
     - zero input, 15 mV and 30 mV at 4.2 GHz, 60 ns each
     - 627 + 5,061 + 5,061 = 10,749
     - 4.7 s (tt_27c_1v20)
   * - ``supply``
     - zero input, 30 mV at 4.2 GHz, 60 ns each
     - 627 + 5,061 = 5,688
     - 2.9 s (tt_27c_1v20)
   * - ``burst``
     - one run of 115 ns at 4.2 GHz, burst from 5 to 60 ns
     - 9,681 (tt_27c_1v20)
     - 3.8 s (tt_27c_1v20)
   * - ``ook``
     - one 1 ns pulse, 25 ns at 20 points per 4 GHz period
     - 2,044 to 2,045
     - 0.7 to 1.2 s
   * - ``compression``
     - zero input, then 11 levels of 50 ns at 4.2 GHz and 10 points per
       period
     - 527 + 11 x about 2,124 = 23,888
     - 11.7 to 12.7 s
   * - ``noise``
     - ``.noise`` and ``.ac``, then a trnoise transient of 4.58 us with a
       sample every 2 ns
     - 10,133 to 10,144
     - 3.7 to 6.5 s, with ``.noise`` and ``.ac``
   * - all seven
     -
     - about 78.0 k
     -

``offset`` is an operating point per sample and takes no transient step. The
load fault reruns ``cw`` at the six corners (``fails = "spec:shift_4g2"``),
which adds another 95 k steps to the run. ``ook`` is not run by ``signoff
run`` at all, because no row uses it, and ``make signoff`` runs it with
``signoff sim`` (12.3 k steps for the six corners).

The tones of ``cw``, ``law`` and ``supply`` were 100 ns long with their window
from 80 to 100 ns (26,290, 17,869 and 9,448 steps). They are now 60 ns with
the window from 40 to 60 ns, which moved no figure by more than 0.04 % at any
ci corner (Testbenches of the squarer, Time step and window). The short forms
of the last three were sized by steps, not by their first estimates. One ``ook`` pulse replaced two bits a microsecond apart (160 k
steps), the ``compression`` tones became 50 ns at 10 points per period in place
of 100 ns at 20 (84 k), and the ``noise`` record is 4.58 us at one trnoise
sample every 2 ns (160 k estimated at 0.1 ns). Each testbench's note shows
that its figure moves by under the allowed amount against its long form.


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

On the extracted squarer KLU takes a third of the sparse solver's time per
step and gave the same ``cw`` figures to six digits at tt_27c_1v20, but it
stops the ``burst`` run at ss_85c_1v08_rcbcs at 9 ns ("Timestep too small",
trouble with OUTP), which the sparse solver runs through in 76 s, and
ngspice refuses ``.noise`` under it. It is therefore set only in the decks
of ``cw``, ``law``, ``supply`` and ``compression``, where it agreed.


Budget
------

Before the layout existed, the cupel-blocks architecture (Verification and CI)
budgeted an extracted step at about 40 times a schematic step, 20 ms, and the
step counts above would then have needed 188 core-minutes. The extracted
squarer came in at 10 to 20 times, so the squarer's simulations take about
47 core-minutes on the kpex netlist: 37 for the seven testbenches at six
corners, about 6 for the load fault's ``cw``, about 2 for ``ook`` and about
1.1 for each of the two kpex extractions (one in the main run, one in the
load fault).

``.ci/run`` on a clean clone of commit e4fd67c, with an empty HOME and pinned
to two cores of an 8-core machine (``taskset -c 2,3``), passed in 31.8
minutes. The tests with their builds and the primitives' sign-off took about
6 minutes, the squarer's testbenches 18.4, its faults 6.5 and ``ook`` under
1. Another
``.ci/run`` and other runs of ours used the other cores at the same time.


What must shrink
----------------

If the budget is exceeded later, these levers remain, in the order of the
architecture:

* Fewer RF cards. 10 um is already the widest finger of the sizing code's
  grid.
* KLU in ``burst`` and ``noise`` too, once it passes their runs (see The
  solver).
* Tones of settling plus a short window. ``cw``, ``law`` and ``supply`` run
  60 ns tones with the window from 40 to 60 ns, and ``compression`` 50 ns
  tones with the window from 40 to 50 ns. The window cannot open much earlier,
  because seven output time constants take 36 ns at the slowest corner on the
  schematic and up to 39 ns with the wiring allowed on the outputs.
* No run made twice. ``law`` and ``supply`` each repeat the 30 mV, 4.2 GHz
  tone of ``cw``, and all three repeat its zero-input run.
* Fewer ``compression`` levels near the deviation (2 dB in place of 1 dB
  apart), once it is shown that the figure moves by under 0.1 dB.
* Parallel runs, which save wall time but no core-minutes.


Not run
-------

The times on the extracted netlist come from file times of single sign-off
runs, not from CPU counters, except for ``cw`` at tt_27c_1v20. ``.ci/run`` was
timed on two cores of a shared 8-core machine, not on a 2-core machine. KLU
was checked against the sparse solver on the extracted netlist for
``compression`` at tt_27c_1v20 only. No testbench but ``cw`` was timed on the
per-finger netlist.
