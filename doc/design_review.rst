Design review
=============

Each row below is a finding against the plan (cupel-blocks architecture). Rows 1 to 10 come from the Design review of the plan, which was held before any design work by reviewers who had only the Statement of work and the plan, and who reported a fault only where they could show a failing case. The plan was fixed after that review, and no limit was eased. Rows 11 and 12 are cases from a second reading of the plan, which nothing had simulated, and they are handled in the project as described. Rows 21 to 24 come from the second round of the Design review of the plan, on the squarer as built, its layout and its extraction.

Where a covering test or run is not written yet, the row says so.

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
     - ``tests/test_sizing.py`` works out the faulted RL fraction with the heads counted, by hand (0.257 at 1 x 28.6 um) and from the sizes file. The Squarer sizing report prints the faulted shift at every ci corner and says where it falls under 1.0 mV. The ``load_quarter_length`` fault entry runs in every squarer sign-off (row 18).
   * - 2
     - At the probe's gain, the Vt term (0.87 mV), a 2 nm sigma on each device's L that does not fall with area (0.4 % at L = 0.5 um, 1.2 mV at the output) and the rppd mismatch (1.4 mV) give a sigma of at least 3.7 mV. That puts \|mean\| + 3 sigma at 11 mV or more against the 6 mV limit.
     - Medium
     - The offset model carries the L and rppd terms, with rppd mismatch scaled by area (0.57 % at 10 um2 and 0.12 % at 160 um2, measured). The quad uses L of at least 1 um, each RL has at least 40 um2, and the weakest-corner shift sits near 2 mV. A Pareto study records the point chosen.
     - The sizing code's offset model (threshold, L and rppd terms), its rules for L of at least 1 um and RL of at least 40 um2 (tested in ``tests/test_sizing.py``) and its Pareto front are in the Squarer sizing report. The ``offset`` bench runs 40 samples in every sign-off, and ``make mc`` runs 500 and compares the sigma with the model term by term (Offset Monte Carlo).
   * - 3
     - ngspice reports i(VDD) near -100 uA, so taking the larger of the two runs picks the lighter draw, and sign-off fails a figure that meets its 500 uA max only through its sign. An IBIAS source tied to VDD is already inside I(VDD), so adding it again counts 10 uA twice.
     - Medium
     - IBIAS is fed from a bench rail of its own (VREF). ``idd_ua`` is -(mean I(VDD) + mean I(VREF)) in uA, a positive number, and the larger of the zero-input and 30 mV runs is reported.
     - The supply bench feeds IBIAS from its own rail and prints the larger of the two runs as a positive figure. ``tests/test_post.py`` covers the larger current in either run, a case just above 500 uA, a sign-flipped input and a missing or garbled log. The figures per corner are in Testbenches of the squarer.
   * - 4
     - RLP against RLN and CCP against CCN are matched pairs, yet the rppd and cap_cmim arrays had no ring and a dummy was defined only as a gate. Declared as matched, the clean squarer fails its own rule check and the ring-deleted fault has no clean baseline. Left undeclared, a resistor pair with no ring passes.
     - Medium
     - The rppd and cap_cmim arrays take a ring parameter. The rule check reads the dummy by the group's kind: a gate for MOS, a strip for rppd and a unit for MIM.
     - ``make rulecheck`` (also run by ``make test``) reads the groups declared in the schematics and checks the ring and the row-end dummies of each in the GDS. ``tests/test_rulecheck.py`` plants, for each kind, a removed ring, a ring with a gap and one dummy removed at each end, all of which fail, and the clean ``pair_id_test``, ``pair_cc_test``, ``quad_test``, ``mirror_test``, ``resarray_test`` and ``caparray_test`` pass. The ``ring_deleted`` and ``ring_spacing_cut`` faults run in every sign-off of the primitives, and on the squarer's quad ring in every sign-off of the squarer. The squarer's schematic declares its four groups, which the check judges in the squarer's layout.
   * - 5
     - At ss, -40 C, 1.08 V with res and cap wcs and RB CC = 100 ns, the step at OUTN returns to GP and GN through Cgd (0.013 to 0.018 of it), a loop gain of 0.08 to 0.14. The fast part settles at 0.88 to 0.93 of the final value and the rest follows RB CC, which gives a 10-90 % rise of 32 to 44 ns against 30 ns.
     - High
     - RB (CC + Cgate) is 2 to 3 ns, with RB near 2.5 kohm at a cost of about 4 % of the shift. The gm/ID tables carry Cgd/W, and the sizing code computes the two-pole burst response.
     - The sizing code's two-pole rise with Cgd feedback, with RB (CC + Cgate) held at 2 to 3 ns by a rule tested in ``tests/test_sizing.py``, compared once with a transient of the schematic (Squarer circuit and sizing). The burst bench runs in every squarer sign-off, and its rise is 9.7 to 11.7 ns on the schematic at the six ci corners (Testbenches of the squarer, Burst).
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
     - Simulation time of the squarer's sign-off records the steps and time of every testbench per corner on the extracted netlist. ``compression`` has 11 levels (3 for the tangent, 8 near the deviation) and 23.9 k steps a corner, and its short form lies within 0.07 dB of the 1 dB-step long form (Compression testbench).
   * - 9
     - With 2 pi f (50 ohm) C = 1 at 3.1 GHz the hf ratio is 0.51, and 0.497 once the NQS loss is added, against a minimum of 0.5. RL = 7.5 kohm gives a 22.9 ns rise at 85 C with res wcs (rppd tc1 is positive), and that corner was not in the ci set.
     - Medium
     - The input capacitance per side stays under about 0.45 pF with NQS included, and RL is near 6.5 kohm for a 20 ns rise. The ci set holds ff 85 C 1.08 V with res and cap wcs.
     - The sizing rules hold the hf ratio and the 20 ns rise at every ci corner, including ff 85 C 1.08 V with res and cap wcs, where cw runs in every sign-off run. The quasi-static model against the RF card at tt is in Second simulations of the squarer's shift. The burst bench runs at every ci corner, ff 85 C 1.08 V with res and cap wcs included (11.65 ns on the schematic).
   * - 10
     - When the transient PSD comes out below .noise, a signed ``psd_error_db`` is negative and meets the 1 dB max only through its sign, and sign-off fails such a figure.
     - Medium
     - ``psd_error_db`` is printed as a magnitude.
     - ``tests/test_noise.py`` (``test_error_is_a_magnitude``) sets the .noise band power 0.5 dB under and 0.5 dB over the transient one, and the post prints ``psd_error_db`` 0.5 for both, with the signed figure kept apart.
   * - 11
     - No bench sets the kit's NQS switch (rfmode=1), and an extracted netlist holds only geometry, so sign-off simulates quasi-statically. At L = 0.5 um the NQS model already takes 2.2 % of the shift at 3.1 GHz and 4.7 % at 5.3 GHz, and channel delay grows with the square of L. A quad at L of 1 um or more can therefore pass ``shift_4g2`` and ``hf_ratio`` quasi-statically and miss them in silicon.
     - Medium
     - Every RF bench and every sizing run sets rfmode=1 on M1 to M4, and so do the extracted netlists through the kpex adapter. A run fails if any of these devices is missing it.
     - The klayout-pex netlist that sign-off simulates carries rfmode=1 on the 56 fingers inside the ``rfnmos`` ring (48 of them on GP, GN and GR, 8 dummies) and on no other device, and ``make pex`` runs ``cupel.rfcheck`` on it before sign-off reads it (Second extraction of the squarer). The kit's KLayout LVS deck compares rfmode and extracts it as 1 only for a gate inside a tap ring that carries the text ``rfnmos`` (layer 63/0), so the squarer's layout row also carries that rule. The cw, law and supply testbenches enforce the rule through ``cupel.rfcheck`` in their post script, by device name where the netlist keeps the names and by gate net and gate width on every netlist (``tests/test_rfcheck.py``), and the sizing code refuses a table without rfmode=1 sweeps of the quad device. A single-device study (Channel delay and the square-law shift) found that rfmode=1 lowers the shift by 12 % at 40 x 1 um from a 50 ohm source, nearly flat from 3.1 to 5.3 GHz. The loss comes through the gate input impedance and does not grow as L squared, but it is large enough that the rule stands.
   * - 12
     - The Statement of work (requirements) calls for DRC and LVS on the kit's KLayout decks, but in cupel-blocks architecture (Extraction) the sign-off LVS gate is Magic and netgen. The KLayout LVS deck ran only inside kpex on the squarer, and no step read its match result, so the primitives were never judged by it.
     - Medium
     - The kit's KLayout LVS deck (``run_lvs.py``) runs in CI on every primitive test cell and on the squarer, separately from kpex, and fails on a mismatch or a missing verdict.
     - ``make klvs`` (part of ``make``) runs the deck on every primitive test cell and fails unless both the deck's database and its log say that the netlists match. ``tests/test_klvs.py`` holds planted netlists (a changed width, a missing device, swapped nets, the simulation netlist) and damaged verdict files, all of which must fail. The deck exits 0 on a mismatch, so its exit code is not used. The run on the squarer is not written yet, because the squarer is not drawn.


Review of the primitives and the squarer schematic
--------------------------------------------------

A second review ran every check of ours against planted inputs, repeated the squarer's figures with independent testbenches (within 0.2 %), and read the benches, configuration and documents against the specification. Each row below is a case that the project accepted and should have refused, or a statement that a run contradicted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 13
     - An n-well ring drawn around the nmos groups of ``quad_test`` and ``pair_id_test``, and around the rppd and cap_cmim groups, passed the rule check as an "n-well ring".
     - Medium
     - R1 takes the ring's kind from the group's device models. A pmos group needs an n-well ring, and nmos, rppd and cap_cmim groups need a substrate ring. The innermost closed ring around the group must be of that kind, and a group that mixes nmos and pmos is an error.
     - ``tests/test_rulecheck.py``: the planted cases ``mos_ring_nwell``, ``quad_ring_nwell``, ``rppd_ring_nwell`` and ``cmim_ring_nwell`` fail, a pmos pair drawn by the tests passes with its n-well ring, and ``pmos_ring_substrate`` fails.
   * - 14
     - With the inner left dummy gate of ``pair_id_test`` removed (2.76 um to the next gate against a 1.38 um pitch), or drawn at L = 0.13 um against 1 um gates, the rule check passed.
     - Medium
     - R3 asks that the next gate beyond each end of the group in every row is free, sits at the row's pitch, and has the group's L and finger width, each within 5 nm. Removing the outer one of two dummy gates still passes, because the rule asks for one dummy gate, and Rule check of the matched groups says so.
     - ``tests/test_rulecheck.py``: ``mos_dummy_inner_left``, ``mos_dummy_short``, ``quad_dummy_lower_left`` and ``quad_dummy_lower_inner_right`` fail, and ``mos_dummy_outer_left`` passes by the rule.
   * - 15
     - ``make rulecheck`` named its six cells in the Makefile, so the four groups that the squarer's schematic declares were never judged, and a new cell would have been left out without a word.
     - Medium
     - ``make rulecheck`` runs ``python3 -m cupel.rulecheck --all``, which takes every cell whose schematic declares a group. A declared cell without a layout fails, unless ``signoff/pending`` holds its ``unbuilt:cell:CELL_layout`` row, and then the check prints that the cell was not judged and why.
     - ``tests/test_rulecheck.py``: the squarer with and without its pending row, with a missing, garbled or doubled pending list, and ``--all`` over the project's schematics.
   * - 16
     - ``cw_5g3.txt`` cut to its first 30 % (80 to 86 ns of an 80 to 100 ns window) gave a shift and a ratio with exit code 0, and so did a zero-input run cut to 55 %.
     - High
     - The post reads each waveform's window from the run's own deck (the ``tran`` line before each ``wrdata``) and fails a waveform whose first or last sample lies more than one time step from the window's ends, a waveform with an interval between samples longer than the deck's largest step (lines missing inside the window), and a deck that it cannot read.
     - ``tests/test_post.py``: both cuts, ends 0.99 and 1.01 steps off at each side, lines deleted inside a tone and a zero-input window, intervals of 1.0008 and 1.0012 steps, a window moved to 200 to 220 ns, and damaged decks. ``signoff run signoff/squarer.toml`` prints the same figures as before at the six ci corners.
   * - 17
     - With GR renamed and rfmode dropped from XM3 and XM4, ``cupel.rfcheck`` passed on XM1 and XM2 alone. On an extracted netlist it would have judged only the gates whose net was named exactly GP, GN or GR.
     - High
     - Where the netlist keeps the device names, M1 to M4 must all be there, once each, with rfmode=1. On every netlist the gate net is matched by its name before the extractor's suffix (``GP__...`` from sign-off's extraction with rc, ``GP.P0.GatPoly`` from klayout-pex), every ``sg13_lv_nmos`` on GP, GN and GR needs rfmode=1, and the gate widths on them must add up to one, one and two quad devices from the sizes file.
     - ``tests/test_rfcheck.py``: the renamed GR case, both suffixed forms with one finger lacking rfmode, half of GR missing, an extra finger on GP, and the schematic netlist against the sizes file. The extracted forms are synthetic cases until the squarer is drawn.
   * - 18
     - With every load strip cut to a quarter of its length (heads kept), the schematic reads 1.030 mV at tt_27c_1v20 against the 0.947 mV predicted, so ``shift_4g2`` passes there, while the documents said that the fault was caught at tt. The prediction held the quad at the table's VDS of 0.6 V, but the cut load lifts the drains by 0.10 to 0.13 V, which raises ID'' and the gate amplitude and lowers gds/ID. The faulted shift was predicted 7.0 to 8.1 % low at five of the six ci corners.
     - Medium
     - The fault prediction moves ID'', gds/ID and the input capacitance at 4.2 GHz by their slopes in VDS, from ``benches/study/drain_voltage.py``, and now lands within -5.8 to +2.1 % of the testbench. The report calls a corner caught only with 8 % to spare. The design was not changed for the fault. The later resizing for per-finger cards (10 um fingers, 4.5 kohm loads) was made for the extracted netlist, and with it the fault reads 0.984 mV at tt.
     - The ``load_quarter_length`` fault in ``signoff run signoff/squarer.toml`` fails ``shift_4g2`` at tt_27c_1v20 and at the three 85 C corners (0.984, 0.620, 0.632 and 0.776 mV) and meets it at ss_m40c_1v08_rcwcs and ff_m40c_1v32 (1.583 and 1.560 mV), as Squarer circuit and sizing (Quarter-length load fault) records. On the earlier 2 um sizes it met the row at tt (1.030 mV). ``tests/test_sizing.py`` holds a hand case of the faulted shift and the cases on each side of the 8 % margin.
   * - 19
     - ``pair_id_systematic_offset``, ``pair_cc_systematic_offset`` and ``quad_systematic_offset`` read 1e-9 to 2e-9 mV, because their cells were extracted with capacitance only and the benches are DC, so no wiring resistance reached them and the rows could not fail. The comment above the stretch rows said that every bound was twice its hand value, which does not hold for ``pair_id_offset_sigma`` (3.0 against 1.96 mV) or ``caparray_ratio_sigma`` (0.2 against 0.139 %).
     - Medium
     - ``pair_id_test``, ``pair_cc_test``, ``quad_test`` and ``mirror_test`` are extracted with rc. The rows now read 0.0014, 0.0095 to 0.0098 and 0.0172 to 0.0174 mV. The comment gives each factor, and no bound moved. In the ABAB pair only the end fingers' sources are unshared, so half of the source bus must sit behind about 92 ohm before the row fails, and a strap thinned to minimum width (about 1 ohm) cannot fail it.
     - The ``thin_source_strap`` fault in every ``signoff run signoff/primitives.toml`` feeds half of ``pair_id_test``'s source bus through a 152 ohm Metal3 strap, and the row fails at 0.327 to 0.333 mV at the three corners (0.33 mV by hand, Offset of the interdigitated pair, Source wiring). ``pair_cc_systematic_offset`` and ``quad_systematic_offset`` have no fault of their own.
   * - 20
     - The bias node VG settles through RV and the diode MR against CCP, CCN, CR and the gates, with a time constant of 251.3 ns at ss_m40c_1v08_rcwcs (25.66 kohm and 9.80 pF with the present coupling units), while the cw, law and supply windows open 40 ns after each tone starts (80 ns before the tones were shortened).
     - Low
     - None needed. VG moves GP, GN and GR together, so the differential output hardly sees it, and the windows stay at 40 to 60 ns.
     - ``python3 benches/study/bias_window.py`` reruns every bench at that corner with its window at 1760 to 1780 ns. No figure moves by more than 0.028 %, against the 0.5 % allowed. With the earlier 80 ns window a trace at 40 points a period put VG's own share at 0.0012 % (Second simulations of the squarer's shift, Settling of the bias node).
   * - 21
     - The extracted squarer costs far more per transient step than the schematic, so the benches at the six ci corners, the load fault and the rest of CI may not fit in 60 minutes on 2 cores.
     - High
     - 10 um fingers (56 RF cards), tones of 60 ns read from 40 to 60 ns in ``cw``, ``law`` and ``supply``, 50 ns tones at 10 points a period in ``compression``, one ``ook`` pulse and a 4.58 us ``noise`` record. KLU in the ``cw``, ``law``, ``supply`` and ``compression`` decks, where it gave the sparse solver's figures, and not in ``burst`` and ``noise``, because it stops the extracted ``burst`` run and runs no ``.noise``.
     - Simulation time of the squarer's sign-off gives the steps and the time of every testbench per corner on the extracted netlist, and the 2-core time of ``.ci/run``. On the klayout-pex netlist, with its capacitors under 0.01 fF moved to ground, ``.ci/run`` on a clean clone took 31.8 minutes on two cores (61.1 minutes before that threshold).
   * - 22
     - klayout-pex gives an unlabelled net a generated name (``$7``), so the rfmode check and the capacitance report would find no GP, GN or GR.
     - High
     - GP, GN, GR, TAIL and REF are labelled on metal in the squarer's top cell. The kit deck makes each label a pin, and ``cupel.klvs`` passes such a pin only where its net is matched to the schematic net of the same name.
     - ``make klvs`` and sign-off's LVS are clean on the labelled squarer (Squarer layout). ``tests/test_klvs.py`` fails a schematic with GP renamed. ``tests/test_kpexnet.py`` gives the adapter of ``make pex`` a netlist whose gate net kpex named ``$7``, and it fails with the net GP not found.
   * - 23
     - A common-centroid quad spreads every device over every row, so its gate buses are long, and a 30 fF limit on gate wiring cannot be met.
     - Medium
     - GP and GN at most 150 fF of wiring each and within 2 % of each other, each output at most 100 fF over its 1 pF load, and no separate limit on GR.
     - ``make wiring`` on sign-off's extracted netlist reads 112.2 and 111.9 fF on GP and GN (0.26 % apart), 141.6 fF on GR and 32.2 fF on each output (Squarer layout), and one output net was worked by hand from its drawn area and perimeter. The shift lost to the wiring is larger than the divider formula says, about 30 % at tt against the per-finger netlist, and the binding rows still hold after extraction (row 24).
   * - 24
     - Both extractors write one RF card per finger, and the kit's RF card changes with the finger count, so the extracted quad loses shift against the schematic.
     - High
     - The sizing code predicts the shift on per-finger RF cards with the finger width as a variable, and chose 10 um fingers. The rows are held on the extracted netlist.
     - ``signoff run signoff/squarer.toml`` on sign-off's extracted netlist (Magic, with R and C) at the six ci corners: shift_4g2 1.449 to 3.787 mV, hf_ratio 0.710 to 0.725, law ratio 3.977 to 3.991, 84.7 to 92.4 uA and a rise of 9.90 to 11.82 ns, so every binding row holds. The weakest shift is 28 % under the sizing code's per-finger prediction (2.012 mV at ss_85c_1v08_rcbcs), because that prediction has no wiring. Sign-off now simulates the klayout-pex netlist, and there the same rows read shift_4g2 1.580 to 4.119 mV, hf_ratio 0.744 to 0.760, law ratio 3.975 to 3.990, 84.6 to 92.4 uA and a rise of 9.82 to 11.73 ns in the sign-off of ``.ci/run`` (Second extraction of the squarer).
   * - 25
     - The offset documents called the stretch row met, from tt_27c_1v20 runs only. It fails at -40 C.
     - Low
     - The documents say where the row holds. The circuit is unchanged.
     - Not covered. Sign-off and ``make mc`` sample tt_27c_1v20 only.
