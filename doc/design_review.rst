Design review
=============

Each row below is a finding against the plan (cupel-blocks architecture). Rows 1 to 10 come from the Design review of the plan, which was held before any design work by reviewers who had only the Statement of work and the plan, and who reported a fault only where they could show a failing case. The plan was fixed after that review, and no limit was eased. Rows 11 and 12 are cases from a second reading of the plan, which nothing had simulated, and they are handled in the project as described.

Most of the covering tests belong to the squarer and are not written yet. Each row says which.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - A load cut to a quarter of its length keeps its rppd contact heads, so RL drops to 0.257 of its value and not to 0.25 (ngspice, 1 x 28.6 um). At the probe's sizes the weakest ci corner (85 C, res bcs) has a clean shift of 3.9 to 4.1 mV, so the faulted copy reads 1.00 to 1.06 mV and still passes ``shift_4g2``.
     - High
     - The offset row caps the gain in any case, and the shift at the weakest ci corner is held near 2 mV (window 1.5 to 3 mV). The sizing code prints the faulted shift at every ci corner. The design is not moved to catch this fault. If it escapes at the chosen point, it is kept as a listed miss.
     - ``tests/test_sizing.py`` works out the faulted RL fraction with the heads counted, by hand (0.257 at 1 x 28.6 um) and from the sizes file. The Squarer sizing report prints the faulted shift at every ci corner and says where it falls under 1.0 mV. The ``load_quarter_length`` fault entry is not written yet, because the fault is planted in the layout's sizes and the squarer has no layout.
   * - 2
     - At the probe's gain, the Vt term (0.87 mV), a 2 nm sigma on each device's L that does not fall with area (0.4 % at L = 0.5 um, 1.2 mV at the output) and the rppd mismatch (1.4 mV) give a sigma of at least 3.7 mV. That puts \|mean\| + 3 sigma at 11 mV or more against the 6 mV limit.
     - Medium
     - The offset model carries the L and rppd terms, with rppd mismatch scaled by area (0.57 % at 10 um2 and 0.12 % at 160 um2, measured). The quad uses L of at least 1 um, each RL has at least 40 um2, and the weakest-corner shift sits near 2 mV. A Pareto study records the point chosen.
     - The sizing code's offset model (threshold, L and rppd terms), its rules for L of at least 1 um and RL of at least 40 um2 (tested in ``tests/test_sizing.py``) and its Pareto front are in the Squarer sizing report. The offset bench, ``make mc`` and the Monte Carlo check of the estimate are not written yet.
   * - 3
     - ngspice reports i(VDD) near -100 uA, so taking the larger of the two runs picks the lighter draw, and sign-off fails a figure that meets its 500 uA max only through its sign. An IBIAS source tied to VDD is already inside I(VDD), so adding it again counts 10 uA twice.
     - Medium
     - IBIAS is fed from a bench rail of its own (VREF). ``idd_ua`` is -(mean I(VDD) + mean I(VREF)) in uA, a positive number, and the larger of the zero-input and 30 mV runs is reported.
     - The supply bench feeds IBIAS from its own rail and prints the larger of the two runs as a positive figure. ``tests/test_post.py`` covers the larger current in either run, a case just above 500 uA, a sign-flipped input and a missing or garbled log. The figures per corner are in Testbenches of the squarer.
   * - 4
     - RLP against RLN and CCP against CCN are matched pairs, yet the rppd and cap_cmim arrays had no ring and a dummy was defined only as a gate. Declared as matched, the clean squarer fails its own rule check and the ring-deleted fault has no clean baseline. Left undeclared, a resistor pair with no ring passes.
     - Medium
     - The rppd and cap_cmim arrays take a ring parameter. The rule check reads the dummy by the group's kind: a gate for MOS, a strip for rppd and a unit for MIM.
     - ``make rulecheck`` (also run by ``make test``) reads the groups declared in the schematics and checks the ring and the row-end dummies of each in the GDS. ``tests/test_rulecheck.py`` plants, for each kind, a removed ring, a ring with a gap and one dummy removed at each end, all of which fail, and the clean ``pair_id_test``, ``pair_cc_test``, ``quad_test``, ``mirror_test``, ``resarray_test`` and ``caparray_test`` pass. The ``ring_deleted`` and ``ring_spacing_cut`` faults run in every sign-off. The squarer's own groups are not declared yet, because the squarer is not drawn.
   * - 5
     - At ss, -40 C, 1.08 V with res and cap wcs and RB CC = 100 ns, the step at OUTN returns to GP and GN through Cgd (0.013 to 0.018 of it), a loop gain of 0.08 to 0.14. The fast part settles at 0.88 to 0.93 of the final value and the rest follows RB CC, which gives a 10-90 % rise of 32 to 44 ns against 30 ns.
     - High
     - RB (CC + Cgate) is 2 to 3 ns, with RB near 2.5 kohm at a cost of about 4 % of the shift. The gm/ID tables carry Cgd/W, and the sizing code computes the two-pole burst response.
     - The sizing code's two-pole rise with Cgd feedback, with RB (CC + Cgate) held at 2 to 3 ns by a rule tested in ``tests/test_sizing.py``, compared once with a transient of the schematic (Squarer circuit and sizing). The burst bench is not written yet.
   * - 6
     - With RB CC = 1 us, stepping the law bench from 15 to 30 mV at a carrier peak leaves 13.6 mV on the gates when the window opens. ``shift_30`` then reads 41 % high and the ratio comes out at 5.6 against the 3.3 to 4.7 range.
     - Medium
     - Every tone and amplitude is simulated in a run of its own from a fresh operating point. A window opens seven slowest time constants after the stimulus, and post-processing fails a window whose two halves differ by more than 2 % of the shift.
     - Every tone and amplitude of cw and law runs from a fresh operating point (Testbenches of the squarer). ``tests/test_post.py`` plants a waveform that is still charging and a drift of 2.1 % of the shift, both of which must fail, and a drift of 1.9 %, which passes.
   * - 7
     - A squarer configuration that includes ``squarer.limits.toml`` reads a file that is not locked, and two configurations named after the variants fall outside the pending rows keyed ``squarer``. SIGNOFF ERROR exits with code 2, which a CI check that looks only for FAIL lets through.
     - Medium
     - The squarer has one configuration with ``name = "squarer-$variant"`` that includes ``squarer-$variant.limits.toml``, with ``variant = "ci"`` by default and ``-D variant=full`` for ``make corners``. ``.ci/run`` fails on any non-zero exit and on any last line other than SIGNOFF PASS or SIGNOFF OPEN.
     - The primitives configuration includes its locked limits, and ``signoff/squarer.toml`` is written as planned, with ``variant = "ci"``. ``.ci/run`` checks the last line of every sign-off run. ``signoff run signoff/squarer.toml`` ends SIGNOFF OPEN, with the squarer's rows held on the schematic until the layout exists.
   * - 8
     - Thirty compression levels at ten time constants each cost 626 k steps per corner, 71 % of 4.4 M steps for five corners. That is 37 to 73 CPU-minutes of ngspice before DRC, LVS, extraction, Monte Carlo and the faults have run, in a 60-minute CI.
     - Medium
     - The short form uses about ten levels, placed densely only near the deviation, and each ci corner has a budget of about 300 k steps. The first extracted run records its real time per bench.
     - Planned: a short timing report from the first extracted run, kept in ``doc/``. Not written yet.
   * - 9
     - With 2 pi f (50 ohm) C = 1 at 3.1 GHz the hf ratio is 0.51, and 0.497 once the NQS loss is added, against a minimum of 0.5. RL = 7.5 kohm gives a 22.9 ns rise at 85 C with res wcs (rppd tc1 is positive), and that corner was not in the ci set.
     - Medium
     - The input capacitance per side stays under about 0.45 pF with NQS included, and RL is near 6.5 kohm for a 20 ns rise. The ci set holds ff 85 C 1.08 V with res and cap wcs.
     - The sizing rules hold the hf ratio and the 20 ns rise at every ci corner, including ff 85 C 1.08 V with res and cap wcs, where cw runs in every sign-off run. The quasi-static model against the RF card at tt is in Second simulations of the squarer's shift. The burst bench is not written yet.
   * - 10
     - When the transient PSD comes out below .noise, a signed ``psd_error_db`` is negative and meets the 1 dB max only through its sign, and sign-off fails such a figure.
     - Medium
     - ``psd_error_db`` is printed as a magnitude.
     - Planned: a post-processing test with the transient PSD above and below .noise. Not written yet.
   * - 11
     - No bench sets the kit's NQS switch (rfmode=1), and an extracted netlist holds only geometry, so sign-off simulates quasi-statically. At L = 0.5 um the NQS model already takes 2.2 % of the shift at 3.1 GHz and 4.7 % at 5.3 GHz, and channel delay grows with the square of L. A quad at L of 1 um or more can therefore pass ``shift_4g2`` and ``hf_ratio`` quasi-statically and miss them in silicon.
     - Medium
     - Every RF bench and every sizing run sets rfmode=1 on M1 to M4, and so do the extracted netlists through the kpex adapter. A run fails if any of these devices is missing it.
     - Not written yet, because those benches, the sizing runs and the extraction step do not exist. The rule is written on each of their pending rows. The kit's KLayout LVS deck compares rfmode and extracts it as 1 only for a gate inside a tap ring that carries the text ``rfnmos`` (layer 63/0), so the squarer's layout row also carries that rule. The cw, law and supply testbenches enforce the rule through ``cupel.rfcheck`` in their post script (``tests/test_rfcheck.py``), and the sizing code refuses a table without rfmode=1 sweeps of the quad device. A single-device study (Channel delay and the square-law shift) found that rfmode=1 lowers the shift by 12 % at 40 x 1 um from a 50 ohm source, nearly flat from 3.1 to 5.3 GHz. The loss comes through the gate input impedance and does not grow as L squared, but it is large enough that the rule stands.
   * - 12
     - The Statement of work (requirements) calls for DRC and LVS on the kit's KLayout decks, but in cupel-blocks architecture (Extraction) the sign-off LVS gate is Magic and netgen. The KLayout LVS deck ran only inside kpex on the squarer, and no step read its match result, so the primitives were never judged by it.
     - Medium
     - The kit's KLayout LVS deck (``run_lvs.py``) runs in CI on every primitive test cell and on the squarer, separately from kpex, and fails on a mismatch or a missing verdict.
     - ``make klvs`` (part of ``make``) runs the deck on every primitive test cell and fails unless both the deck's database and its log say that the netlists match. ``tests/test_klvs.py`` holds planted netlists (a changed width, a missing device, swapped nets, the simulation netlist) and damaged verdict files, all of which must fail. The deck exits 0 on a mismatch, so its exit code is not used. The run on the squarer is not written yet, because the squarer is not drawn.
