Design review
=============

This table tracks every fault found in the plan of Ketiq and in its designs, with the case
that shows it, what was done about it, and the test or run that covers it. Findings R1 to R10
come from the first review of the plan; findings S1 and S2 from a second reading of the plan
and the specification; findings W1 to W5 from the review of the work plan for the sizer, the
bank schematic and the studies; findings K1 onwards were found while building the first cells;
findings A1 to A4 by a fresh review of the row frame, the two netlist forms and the slice, which
changed the plan's architecture; findings V1 to V5 by a fresh review of the sizer's finger rule;
findings X1 onwards by a fresh review of the range study's amended rule; findings B1 to B5 by
a fresh review of the bank schematic, the decoder, the bank's benches and their sign-off; and
findings Y1 to Y5 while the step and wake benches and the booster, mismatch and speed studies
were built (no fresh review was held for these); findings Z1 to Z5 by the fresh review of the
bench and layout plan, and P1 to P4, the repairs that the same review named in the generator and
the studies; findings T1 to T3 while the benches were cut for the extracted bank, and C1 to C6
while the mirror, the guard ring, the column and the guard-ring check were built (no fresh review
was held for these two pieces of work); findings L1 to L7 while the bank was laid out; F1 to
F5 by a fresh review of the bank's layout, its sign-off and the changes they made to the plan; and
D1 and E1 from reports on the datasheet and on the bank's DRC (no fresh review was held for these). A row
whose part is not built yet names the part that will cover it, and that part stands on
``signoff/pending``.

Runs named below:

* ``prim-rc``: ``signoff run signoff/primitives.toml`` with wire resistance extracted
  (``parasitics = "rc"``), which ended ``SIGNOFF PASS``.
* ``hv-fit``: ``python3 bench/fit/fit_hv.py``, which wrote ``data/hv_fit.toml`` (10 um and
  2 um devices at tt).
* ``chain-2f``: an ngspice DC sweep of the whole chain with the comparator's nmos in two
  2.25 um fingers and its pmos at 8.16 um, at tt (scratch deck ``build/fit/chain/refine.sp``,
  not kept in the repository).
* ``size``: ``ketiq size`` of the committed design point, which wrote ``data/tiq_sizing.csv``
  (63 slices, worst residual -0.380 mV at k = 38 against its half step of 0.405 mV).
* ``size-time``: three runs of ``ketiq size`` for 63 slices on two cores (``taskset -c 6,7``,
  ``--jobs 2``) at the committed design point, 23.6 s to 25.2 s each and 47 to 50 CPU-s, each
  table equal to the committed one.
* ``range``: ``bench/study/range/range_study.py`` (run folder ``build/range``) and its crossings
  (``build/range/crossings``), reported in *Range and comparator length*.
* ``review-sizing``: the fresh review's decks in ``build/review_sizing`` (scratch, not kept).
* ``review-range``: the second fresh review's scripts in ``build/review_range``, among them a
  stand-in step bench on the study's slices (scratch, not kept).
* ``bank-signoff``: ``signoff run signoff/tiq_bank.toml -j 2`` on the bank's schematic (18.1 min
  of wall time, 958 s of it in the rows with the 40 mismatch samples and 125 s in the fault), in
  which every DC row was met on the schematic at the five corners, the mismatch row found 40 of 40
  samples free of missing codes, and the pmos_widened fault failed ``dnl6_max/schematic`` at all
  five corners (1.34 to 1.43 LSB).
* ``presim``: ``make presim`` (folder ``build/presim``), the datasheet's table before extraction.
* ``crossings``: ``make crossings`` (folder ``build/crossings_bank``), the bank's transfer at 28
  conditions of process, temperature and supply.
* ``patched-bank``: ``signoff run signoff/tiq_bank.toml --only spec`` in a scratch copy of the
  project with ``faults/pmos_widened.patch`` applied to the tree and the views rebuilt, which
  failed ``dnl6_max/schematic``, ``dnl6_min/schematic`` and ``inl6_max/schematic`` outside the
  pending list and ended ``SIGNOFF FAIL``; ``make presim`` in the same copy missed the same three
  rows and exited non-zero.
* ``bench-time``: one run of each bench at tt on one core, ``signoff sim ... --corner tt -j 1``
  on an idle machine: transfer 34.5 s, supply 21.0 s, parked 3.1 s, modes 26.4 s and the
  decoder's edges 27.1 s (extracted).
* ``review-bank``: the third fresh review's decks in ``build/review_bank`` (scratch, not kept).
* ``speed``: ``bench/study/speed/speed_study.py`` and ``summary.py`` (run folder ``build/speed``),
  reported in *Speed of the bank*.
* ``booster``: ``bench/study/booster/booster_study.py`` (run folder ``build/booster``), reported in
  *Booster study*.
* ``mismatch``: ``bench/study/mismatch/mismatch_study.py`` (run folder ``build/mismatch``),
  reported in *Mismatch study*.
* ``bench-time-2``: one ngspice run of each of the six benches at tt on one core, from the decks
  of run ``presim`` (``build/bench_time2``), with other runs on the machine.
* ``bank-signoff-2``: ``make signoff-bank JOBS=3`` on the committed point, which ended ``SIGNOFF
  OPEN`` after 16.7 min with the mismatch row at 0.975 (39 of 40 samples) and the pmos_widened
  fault caught.

* ``xslices``: ``make xslices``, the extracted-slice bank (every slice and the decoder extracted
  alone with ``signoff extract bench/xslices/extract.toml``, parasitics rc, joined by the
  schematic's top cell): 64 cells, 1254 devices, 15 172 resistors and capacitors, no wiring
  between the slices.
* ``budget-old``: one ``signoff sim signoff/tiq_bank.toml BENCH --schematic --samples 0 --corner
  tt -j 1`` of each bench of commit ea8ecb9 with KLU, on the schematic and on the extracted-slice
  bank, and of transfer and step with the default solver on the extracted-slice bank (a scratch
  copy of that commit, user CPU seconds from ``/usr/bin/time``).
* ``budget``: the same for the benches of this tree, folder ``build/budget`` (step and wake on the
  extracted-slice bank twice).
* ``short-long``: the old deck, the short form and the long form of the transfer at tt on the
  schematic with KLU, one core (``build/h_transfer/timing``).
* ``transfer-long``: ``make transfer-long`` at the five corners on the schematic
  (``build/transfer_long``).
* ``step-20ps``: the step and wake benches with a 20 ps maximum time step against 100 ps at tt and
  ss 85 C on the schematic (``build/h_stepwake/runs/p20_*``).
* ``dc-compare``: the supply and modes benches of commit ea8ecb9 against this tree's at tt, ss 85 C
  and ff -40 C, and a 0.25 mV supply sweep as reference (``build/h_dc``).
* ``ci-bench``: ``.ci/run`` on a clean clone of commit 2ec78ec with an empty HOME, pinned to two
  cores: 21.3 min in all, 13.5 min of it in the bank's sign-off (SIGNOFF OPEN, mismatch row 0.975,
  pmos_widened caught), against 29.4 min of 38.3 for commit ea8ecb9.
* ``presim-2``: ``make presim`` of this tree with the long-form transfer on the schematic
  (``build/presim``) and on the extracted-slice bank (``build/presim_xslices``).

* ``prim-14``: ``make signoff`` (two cores, ``taskset -c 0,1``) with the mirrors, ``ring_p_demo``,
  ``tiq_column`` and ``tiq_column_ring``: ``SIGNOFF PASS`` in 269 s of wall time, sizing included
  (drc 34 s, lvs 18 s, pex 33 s, spec 224 s, faults 24 s), against drc 14 s, lvs 6 s, pex 6 s and
  spec 187 s in the clean-clone CI of commit 72e6bcc; ``ring_removed`` and ``ring_spacing_cut``
  both caught.
* ``xcolumn``: ``make xcolumn``, the extracted-column bank (``tiq_column`` and the decoder each
  extracted alone, parasitics rc, joined by the schematic's top cell): 1254 devices, 22 839
  resistors and capacitors, the wiring between the slices included, none between the column and
  the decoder.
* ``budget-column``: one ``signoff sim`` of the transfer and of the step at tt on one core with KLU
  on the extracted-column bank (``build/budget/c_transfer``, ``build/budget/c_step``).
* ``profile-column``: the coarse 5 mV sweep of the transfer alone, with ngspice's ``rusage all``, on
  the extracted-slice bank, the extracted-column bank and the extracted-column bank without its
  coupling capacitors (``build/prof_col``, scratch).
* ``zoom-column``: a 2 mV DC sweep of vin up and down over 1.08 V to 1.17 V on the extracted-column
  bank at tt (``build/prof_col/zoom``, scratch).
* ``decoder-load``: the decoder's bench at ss 85 C and ss -40 C with 370 fF more on each group line
  (``build/dec_load``, scratch copies of the sign-off's run decks).

* ``prim-15``: ``make signoff`` (two cores) with the laid-out bank ``tiq_bank`` among the cells and
  the four layout faults planted in its GDS, on the first floorplan (commit 76b18c6): ``SIGNOFF
  PASS``, the bank clean in drc, lvs, pex and lef (drc 69 s, lvs 100 s, pex 128 s for all 19
  cells), 18 095 um2, 2837 fF of wiring; ``ring_removed`` printed ``guard ring missing``,
  ``ring_spacing_cut`` failed ``drc:tiq_bank``, ``thermo_short`` failed ``lvs:tiq_bank`` (t31 and
  t32 shorted) and ``standby_open`` failed ``lvs:tiq_bank`` (an unmatched net at S2's diffusion in
  slice 32, (4.76, 278.52) um).
* ``prim-15b``: the same on the floorplan with the rails lifted along their length (commit
  bc50436): every check passed but lef, whose obstructions left two Metal5 pieces under a
  TopMetal1 pin uncovered; after the fix ``signoff run signoff/primitives.toml --only lef``
  passed 57 of 57.
* ``klvs-bank``: ``make klvs`` on the bank, a match in 6.8 s on one core; ``klvs-15``: ``cargo test
  --release --test klvs_primitives -- --nocapture`` on commit 76b18c6, two kit runs at a time
  sharing one core, every cell a match in 7.3 s to 19.1 s.
* ``budget-bank``: one ``signoff sim signoff/tiq_bank.toml transfer --schematic --corner tt
  --samples 0 -D views=build/xbank`` on one core, where ``build/xbank/tiq_bank.spice`` is signoff's
  rc extraction of the first floorplan (16 174 resistors): 269 CPU-s, DNL +0.035 / -0.072 LSB and
  INL +0.119 / -0.005 LSB.
* ``profile-bank``: the run deck of ``budget-bank`` in ngspice directly on one core, as extracted
  (279 s), without the extraction's capacitors (161 s), without its resistors above 1 Mohm (249 s)
  and without both (159 s) (``build/prof_bank``, scratch).
* ``postsim-first``: every bank bench at the five corners on the first floorplan's extraction with
  ``signoff sim ... -D views=build/xbank`` on six cores (``build/postsim``); runs of one bench took
  180 s to 243 s (transfer), 69 s to 87 s (supply), 25 s to 43 s (parked), 62 s to 181 s (modes),
  347 s to 442 s (step) and 423 s to 535 s (wake) of wall time, one core each.
* ``rails``: ``bench/post/rails.py --without-bulk --each-slice`` on the extraction of the first
  floorplan (``build/xbank``) and of the final one (``build/xbank_final``), with the hand
  calculation of the straps, stacks and vin bus in *The comparator bank*, section Layout.
* ``postsim-steps``: the step bench at the five corners (``build/postsim2_step``) and the modes
  bench at ff -40 C with and without ``rshunt`` (``build/postsim2_modes``, ``build/modes_try``) on
  the final floorplan's extraction.
* ``postsim-15``: ``make postsim`` on commit 248e8bf (six cores): every bank bench at the five
  corners on the final floorplan's extraction (``build/postsim``) and on the schematic
  (``build/postsim_schematic``), both with the transfer's short form, written to
  ``doc/tiq_bank_postsim.rst``; every row met on the extraction.
* ``review-layout``: the fresh review's scripts and decks, in a scratch folder outside the repository (not kept).
* ``ci-15``: ``.ci/run`` on a clean clone of commit e634079 with an empty HOME, pinned to two cores,
  with other runs on the machine: 39.1 min in all (install 0.4, build 0.8, cargo test 2.1, pytest
  3.9, floating gates 0.3, guard ring 0.0, kit lvs 0.2, lef 0.0, sizing 0.4, design point 2.7,
  primitives' sign-off 6.0 with the bank's drc, lvs, pex, lef and four faults, bank's sign-off 22.1
  on the schematic with the mismatch row at 0.975 and pmos_widened caught at 1.34 to 1.39 LSB).
* ``drc-24``: on the bank of commit 09a041e, the kit's ``run_drc.py --table=metaln`` in deep and in
  flat mode gave no marker; a KLayout Python reading of Mn.e on the merged shapes of every cell
  (scratch, not kept) found 31 spaces of 0.22 um on the bank's Metal4 and none elsewhere, and the
  same reading found none on the bank after the fix. The deck's Mn.e, rebuilt in KLayout Python on
  two rectangles 0.22 um apart over 1.1 um, marks a 0.3 um line beside a 1 um one in either order
  and not two wide ones.
* ``postsim-24``: ``make postsim`` (five jobs) in a copy of the tree that became commit 02c6a61,
  whose floorplan lacked one comment line of it, with ``doc/tiq_bank_postsim.rst`` written again
  from its values on commit 02c6a61: every bank bench at the five corners on the extraction of the
  bank with its vss stacks joined to their strap (17 846 resistors, against 17 089 on the bank of
  commit 09a041e) and on the schematic, both with the transfer's short form; every row met on the
  extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - critical
     - One sign-off run of the bank simulates about 60 heavy DC sweeps plus transients. A
       0.25 mV sweep of the schematic bank took 38 to 46 s on one core, so a budget of 2 min per
       run gives more than the 60 min that CI may take on 2 cores.
     - CI time is budgeted as run count times a timed run. The transfer bench runs its short
       form (0.5 mV over its own window, 2 mV pre-passes, 100 ps transient steps), and
       ``.ci/run`` prints the minutes of each stage.
     - ``.ci/run`` prints its stage minutes today, for the primitives. The timed extracted
       transfer run of the bank is not built yet (``tiq_bank:spec:*``).
   * - R2
     - major
     - An hv nmos drawn with nSD extracts as nothing in the kit's KLayout LVS deck, which puts
       nSD in its MOS exclusion layer, and ``run_lvs.py`` exits 0 when netlists do not match.
     - No primitive draws nSD; an nmos is Activ outside pSD. The LVS runner (``src/klvs.rs``)
       reads the verdict from the log and fails on a mismatch, a crash, a missing file, a
       time-out and a log without exactly one verdict.
     - ``tests/writers.rs`` finds no shape on nSD in any cell. ``tests/klvs_runner.rs``: a
       mismatched netlist, a missing GDS, a garbled netlist and a log with no verdict each
       fail. ``tests/klvs_primitives.rs``: every cell matches in the kit's deck.
   * - R3
     - major
     - The sizing loop's 0.2 mV stop is finer than one 5 nm width step (0.4 to 1.5 mV of VT),
       so the secant lands on a width it has tried, divides by zero or runs to its cap.
     - The search runs on legal widths only, brackets the target between adjacent legal widths
       and keeps the nearer one, bisects when a step rounds to nothing, fails naming the slice
       after 8 steps, and writes the residual into the table.
     - ``tiq::sizing`` unit tests: ``converges_on_a_synthetic_slope`` (0.23 mV/nm, off-grid
       target, nearer width), ``fails_after_eight_steps_without_a_bracket``,
       ``a_secant_onto_a_bracket_end_probes_its_neighbour``, ``refuses_a_residual_past_half_a_step``.
       ``tests/sizing.rs`` sizes k = 32 with ngspice and finds the committed row again. Run
       ``size`` wrote all 63 rows, and CI rebuilds the table and signoff's ``[[rebuilt]]``
       compares it with the committed one.
   * - R4
     - major
     - A transfer window fixed at V_lo - 4 LSB to V_hi + 4 LSB cuts off real thresholds at
       ff 85 C and at sf 85 C, where they read as missing codes.
     - A coarse sweep of the same run sets the fine window from its own VT_1 and VT_63; an end
       outside the coarse sweep is a window error, never a missing code.
     - ``bench/tiq_bank/test_transfer.py`` (window errors at 0.58 V and 2.45 V, an end that never
       crosses or falls, an end below the other) and run ``crossings``: sf 85 C at 3.0 V, ff 85 C
       at 3.0 V and tt at 3.6 V each print 63 crossings.
   * - R5
     - major
     - The speed study drove the comparator gate with an ideal step; with the step bench's
       100 ohm source, 5 to 7 pF of bank input and a 2 um transmission gate a full-scale step
       took 13.7 ns at ss 85 C.
     - Study 4 uses the step bench's own input network and full-scale steps, and sets L_c, the
       gate width, the mismatch area and the current as one trade.
     - Run ``speed``: the chosen point's full-scale step up at ss 85 C on its schematic, before
       layout, takes 8.91 ns (run ``presim``); the step bench is ``bench/tiq_bank/step.sp``.
   * - R6
     - major
     - A 1 um S2 has three contacts on its g side, so removing one contact leaves the path, and
       a shared S1/S2 diffusion keeps it too, so the standby_open fault would not fail LVS.
     - S2's drain is its own diffusion, joined to g only by metal. The fault's damage script
       will remove every contact, or the Metal1, between S2's drain and g.
     - ``tests/slice_structure.rs`` checks that no two device diffusions of the selector touch.
       The ``standby_open`` entry of ``signoff/primitives.toml`` removes the three contacts on S2's
       g side of slice 32 in the built bank and failed ``lvs:tiq_bank`` in run ``prim-15``, with an
       unmatched net at S2's diffusion; ``signoff extract`` of a damaged ``tiq_slice32`` alone left
       S2's terminal on a floating net of its own (a throwaway configuration, not kept).
       ``checks/test_layout_faults.py`` checks that only slice 32 changes.
   * - R7
     - major
     - Planting ring_spacing_cut in the generator meets the generator's own rule check, so the
       build fails instead of DRC, and removing that check would weaken the design.
     - The fault is planted by a damage script in the built GDS; a cargo test shows the
       generator refusing the same gap with the rule's name.
     - ``prim::guard_ring::tests::ring_refuses_activ_gap_below_act_b`` (0.10 um refused as
       Act.b, 0.21 um drawn); the ``ring_spacing_cut`` entry of ``signoff/primitives.toml``,
       whose damage script moves the ring's bottom side of the built ``tiq_column_ring.gds`` to
       0.10 um from the column's Activ, failed drc at ``tiq_column_ring/Act.b`` in run
       ``prim-14``. It now damages the ring cell of the built bank and failed ``drc:tiq_bank`` in
       run ``prim-15``.
   * - R8
     - major
     - The plan took the exit status of ``signoff sim`` as the verdict before extraction,
       which the tool's manual does not promise.
     - Kept, because ``signoff sim --schematic`` exits 1 when a row is missed or not measured,
       and guarded by a test.
     - Run ``patched-bank``: on the patched tree ``make presim`` missed ``dnl6_max``,
       ``dnl6_min`` and ``inl6_max`` by name and exited non-zero; run ``presim`` on the clean tree
       met every DC row.
   * - R9
     - minor
     - 63 slices of 8 um by 35 um with a strip of vin and group lines beside them, the ring and
       the decoder come to about 20 500 um2, over the 20 000 um2 target.
     - vin and the group lines run over the slices on Metal3 and Metal4; the budget counts the
       ring and the decoder.
     - The first slice is 18.62 um by 8 um, 148.96 um2 (run ``prim-rc``), so 63 slices take
       about 9 400 um2. The laid-out bank is 34.19 um by 529.24 um, 18 095 um2, with the decoder
       folded into three rows under the ring (run ``prim-15``, L1). The row of
       ``signoff/tiq_bank.toml`` is judged once that configuration names the layout
       (``ketiq:stretch:area``).
   * - R10
     - minor
     - A 0/1 missing-code figure has no spread at full yield, so the mismatch row might read as
       not measured.
     - No fault: the transfer bench prints the transition voltages beside the 0/1 figure.
     - Not built yet: the mismatch row of the bank (``ketiq:stretch:mc_no_missing``).
   * - S1
     - major
     - A wrong resolution decoder meets every row: built as en.r1.r0, group C leaves half of
       the 5-bit codes out, yet transfer and step run in 6-bit mode, wake reads only the 6-bit
       code, supply reads only 6-bit and 4-bit current, and LVS compares against the same
       wrong netlist. Without group B in 4-bit mode i4_ratio falls to about 11 % and passes.
     - A gating check on the extracted bank: for each r1 r0 setting with en high, vin is swept,
       every active t_k must cross near its 6-bit VT_k and every parked output must stay low.
       The rule is written into the bank's description (``doc/tiq_bank.rst``).
     - Not built yet: the decoder and the bank (``tiq_bank:spec:modes``).
   * - S2
     - major
     - The check at the skew corners ran only the parked bench, which cannot see the bow that
       a change of bn/bp puts into the thresholds; thresholds evenly spaced at ss and ff can
       bow past 0.5 LSB of INL at sf and fs.
     - The case does not hold as stated: in a 63-chain bank sized at tt (L_c 1 um, 1.10 V to
       1.80 V), sf and fs at 27 C move bn/bp by only -5.6 % and +6.0 % and keep INL within
       0.153 LSB. Skew combined with temperature does bend the thresholds past the limit: on the
       generated slices at L_c 1 um, 1.10 V to 1.80 V, fs -40 C reaches -0.620 LSB and ff -40 C
       -0.535 LSB (*Skew corners and threshold bending*, run folder ``build/skew/corners``).
       Transfer therefore runs at every process at -40 C and 85 C with three supplies, and step
       and wake at the slow ones, against the binding limits.
     - Run ``range``, crossings: four of 26 miss at the committed point, each on
       ``signoff/pending`` (``ketiq:crossings:*``) with its figure.
   * - W1
     - critical
     - The CI budget counted only DC sweeps; benches, mismatch, the fault, a second pre-extraction
       pass and a full sizer rebuild would pass 60 min on two cores.
     - ``make presim`` stays outside CI; the sizer's table is rebuilt whole only if that costs at
       most 3 CPU-min. A full rebuild costs about 0.8 CPU-min (run ``size-time``), so CI rebuilds
       all 63 rows.
     - ``.ci/run`` prints the minutes of each stage, the bank's sign-off included (run
       ``bank-signoff``: 18.1 min on two cores; 17.8 min of a 23.7 min ``.ci/run`` on a clean
       clone of commit 06a88f2). Run ``bench-time`` gives 85 CPU-s for one corner
       of the four DC benches, so the bank's run costs about 33 CPU-min of ngspice, most of it in
       the 40 mismatch samples (see B3). The step and wake benches share one transient each
       (382 ns and 385 ns); run ``bench-time-2`` gives 214 CPU-s for one corner of all six benches
       at the committed point, and the bank's sign-off with them took 16.7 min with three jobs (run
       ``bank-signoff-2``). The projection drawn from these, about 49 min of CI once the bank is
       extracted, was too low: the clean-clone CI of commit ea8ecb9 spent 29.4 min of 38.3 in the
       bank's sign-off on the schematic, and the extracted-slice bank ran the old benches 2.2 to
       2.6 times slower than the schematic with KLU (run ``budget-old``). With the benches of run
       ``budget`` the laid-out bank's sign-off comes to at least 40 min and CI to about 54 min
       (Z1).
   * - W2
     - major
     - ``signoff sim --schematic`` exits 1 on a missed row even when it is pending, and a
       width-only pmos_widened patch crashes the build.
     - pmos_widened is a signoff ``[[fault]]`` that adds a finger where needed.
     - Run ``bank-signoff``: signoff plants the patch while the layout is missing, the build
       succeeds, and ``dnl6_max/schematic`` fails at the five corners, so no stand-in test is
       needed. ``make presim`` stays outside CI.
   * - W3
     - major
     - A rule of 0.30 LSB forced L_c above 2 um, and a speed study checking only 0.5 LSB would
       leave no room for extraction.
     - The range study writes the trade curve and a provisional point at 0.40 LSB, and the
       committed point must keep 0.40 LSB at the five corners on the schematic.
     - Run ``range`` (trade table and plot) and run ``speed``, whose committed point keeps
       -0.385 LSB of INL and -0.170 LSB of DNL at the five corners (run ``presim``); ``make
       check-point`` holds the committed point and table to the rule on every CI run.
   * - W4
     - major
     - The crossings list passed everything while lone chains already failed at 3.0 V and 3.6 V.
     - Transfer at ss, ff, sf and fs at -40 C and 85 C with 3.0 V, 3.3 V and 3.6 V, and sf and fs at
       27 C; step and wake at the slow ones at 3.0 V.
     - Run ``crossings`` on the committed point: ss 85 C 3.0 V (+0.589 LSB), sf 85 C 3.0 V
       (+0.654), ff -40 C 3.6 V (-0.723) and fs -40 C 3.6 V (-0.781) miss and stand on
       ``signoff/pending``. Step and wake meet their limits at the six slow crossings and tt with
       3.0 V (worst 9.74 ns and 10.75 ns at ss 85 C 3.0 V, ``build/crossings_slow``).
   * - W5
     - major
     - Finger counts fixed from the square-law estimate left no bracket at k = 32 (8.16 um in 4
       fingers could not reach the target).
     - Fingers of at most 1.85 um at the estimate, which one chain reading corrects first, and
       one more pmos finger where the target still lies past the widest legal width.
     - ``tiq::sizing::tests::raises_the_finger_count_once`` (raise, then converge; past the
       raised count, fail naming the slice) and ``tests/sizing.rs`` (k = 32 with ngspice).
   * - K1
     - major
     - The kit's KLayout LVS deck reads only MOS lines (``M1 d g s b sg13_hv_nmos``); a call
       of the model subcircuit (``XM1 ...``), which ngspice needs, reads as an undefined
       subcircuit and the netlists do not match.
     - The SPICE writer emits both forms from one description: ``CELL.spice`` (calls, for
       simulation and sign-off) and ``CELL.cdl`` (MOS lines, for the KLayout deck).
     - ``tests/klvs_primitives.rs`` (CDL form) and the lvs check of run ``prim-rc`` (SPICE
       form) on every cell. ``tests/klvs_runner.rs`` shows the call form failing.
   * - K2
     - minor
     - The KLayout deck compares ports strictly, so a body tie labelled with another name than
       the schematic's body port fails even when every device matches.
     - Row cells label their ties vdd and vss, the rails' own names; a lone device labels its
       tie b.
     - ``tests/klvs_runner.rs`` (a tie labelled B against a body port VSS fails) and
       ``tests/klvs_primitives.rs``.
   * - K3
     - minor
     - The square-law estimate comes from a 10 um wide fit, but narrow fingers have a lower
       nmos threshold (36 mV lower at 2 um, run ``hv-fit``). With the comparator's nmos in three 1.5 um fingers
       the slice switches 8.65 mV below its 1.4474 V estimate at tt, where two 2.25 um fingers
       gave +2.4 mV (run ``chain-2f``).
     - No fix in the estimate: it only starts the sizing loop, which refines on the whole
       chain. The library's own row holds the estimate within one LSB (11 mV) at tt.
     - Row ``slice_vt_estimate`` of ``signoff/primitives.toml`` (run ``prim-rc``).
   * - K4
     - major
     - S1 of the first slice is a 2 um transmission gate of one finger. Its on-resistance
       reaches 2.91 kohm at ss 85 C (vin 1.9 V), within 3 % of the library's own 3 kohm limit;
       the speed study may call for a wider gate, and a switch of the pair is drawn with one
       finger only.
     - ``SwitchPair`` takes a finger count per device; the speed study sets S1 at 6 um per device
       in three fingers, whose on-resistance the row ``s1_ron`` now judges.
     - Row ``s1_ron`` of ``signoff/primitives.toml`` (run ``prim-rc``); study 4
       (``tiq_bank:spec:*``).
   * - A1
     - major
     - The 2.08 um finger limit of the row forces finger-count changes along the bank, and a
       change steps the threshold by a different amount at each corner: nmos from 3 fingers
       (6.24 um) to 4 (6.26 um) moves VT by -11.3 mV at tt, and after a trim at tt the 4-finger
       slice still sits -8.6 mV off its neighbour at ss -40 C and +4.7 mV at ff 85 C, about
       0.8 LSB of DNL (review decks in ``build/review/fingers``, one ngspice thread each).
     - The sizing loop chooses each device's finger count by a rule before its search and
       holds it fixed while it searches, and neighbouring slices keep one nmos finger width;
       the rule is written into the bank's sizing section (``doc/tiq_bank.rst``).
     - Not built yet: ``ketiq size`` (``ketiq:sizing``), with a test that neighbouring rows of
       the sizing table keep their nmos finger width, and transfer runs at ss -40 C and
       ff 85 C across each finger-count change in the range study (``ketiq:study:range``).
   * - A2
     - major
     - ``Cell::check`` tested names over a list that already held each name once, so two
       different cells of one name passed: a parent of two inverters named ``inv`` (pmos 2.0 um
       and 1.6 um) wrote one of them into every view, and the kit's LVS passed.
     - Fixed: ``check`` compares every placement of a name with the first and refuses a
       different cell, so ``ketiq gen`` writes nothing.
     - ``cell::tests::two_different_cells_of_one_name_are_refused`` (both orders).
   * - A3
     - minor
     - Neither LVS tool compares the finger count: the kit's KLayout deck merges fingers and
       its netgen set-up drops ``ng``, yet the finger count moves VT (A1). A device line written
       by hand outside the generator could be a whole LSB off with LVS clean.
     - Benches instantiate cells by name and take their netlists from the generator; the
       writer's netlist is compared with the drawn gates.
     - ``tests/writers.rs`` (``netlists_hold_for_every_cell`` compares ``ng`` and ``w`` with
       the gates and the Activ drawn for each device).
   * - A4
     - minor
     - Under the finger limit the widest slice sets the column's width: at k = 63 the plan's
       study point needs a pmos near 30.8 um, 15 fingers, and a 33.8 um slice, so the column's
       bounding box comes to about 17 870 um2 before the ring and the decoder.
     - The column is budgeted by its widest slice; the ragged space beside narrower slices
       takes the decoder and the output routing, or the largest devices are folded.
     - Not built yet: the bank's area row (``ketiq:stretch:area``).
   * - V1
     - critical
     - The table of the design point of the time (L_c 1 um, 1.10 V to 1.80 V) failed INL at
       ff -40 C on the schematic (-0.512 LSB), and nothing checked a corner other than tt.
     - The range study picked a new point, and a check on every CI run holds the committed point
       and table to the rule at the five corners.
     - ``make check-point`` (``range_study.py --check``), with
       ``test_check_names_each_shortfall`` for each limit just past and a figure missing.
   * - V2
     - minor
     - A pmos finger-count change still steps the corner DNL by up to 0.127 LSB (ff -40 C, k = 29
       to 30), because the pmos transconductance per square rises 1.2 % to 1.8 % from 1.95 um
       to 1.45 um fingers (run ``review-sizing``).
     - Stated in the Sizing section of *The comparator bank*; bounded by the design point check.
       A pmos of fixed finger width with one trim device would remove it and was not built.
     - Run ``range``: worst DNL 0.137 LSB at the committed point, within the 0.40 LSB rule.
   * - V3
     - minor
     - The 10 um fit misjudged the pmos by -13 % to +3 % across the range, so finger counts and
       the area floor were set on a biased estimate, and k = 63 took 17 pmos fingers.
     - One chain reading at the estimate corrects it before the counts are fixed. The 1.85 um
       cap is kept at the corrected estimate; a larger cap would save fingers at the top of the
       range and is left to the layout's area work (``ketiq:stretch:area``).
     - Run ``size``; the floor holds in the committed table (narrowest pmos 3.05 um against
       3 um).
   * - V4
     - minor
     - Odd slices have targets on half a microvolt, so the rounded residual could exceed half the
       rounded step and a correct width was refused (0.026 % per slice); and a secant that rounded
       onto a bracket end bisected the whole bracket and could run out of steps.
     - Half a microvolt is allowed for the target's rounding, and a secant onto a bracket end
       probes that end's neighbour.
     - ``a_target_on_a_half_microvolt_keeps_the_nearer_width`` and
       ``a_secant_onto_a_bracket_end_probes_its_neighbour``, each of which fails when its fix is
       taken out again (tried once for each).
   * - V5
     - minor
     - The records did not match what was built: no row for the finger rule, A1 and ``ketiq:sizing``
       still "not built", W5 cited but not in this table.
     - This table, the Sizing section and ``signoff/pending`` brought up to date.
     - This table.
   * - X1
     - critical
     - The range study's rule judges linearity and the 6-bit current, a stretch row, but not the
       binding step row. On a stand-in step bench (run ``review-range``) the chosen point steps
       in 14.13 ns at ss 85 C before extraction, and every candidate within 12 mA misses 10 ns
       there; L_c 1 um at 1.20 V to 1.70 V meets it (9.26 ns) at 13.5 mA. A CI check that also
       held the current would stop the speed study from committing such a point.
     - The design point check gates only the 0.40 LSB of W3 and prints the current. The study's
       Speed section gives the figures, and the step row's pending reason names them. The step
       bench and the speed study that settle the trade are the next work (``tiq_bank:spec:t_step``).
     - ``test_check_of_the_committed_point_reports_the_current_without_judging_it``;
       ``tiq_bank:spec:t_step`` on ``signoff/pending``.
   * - X2
     - major
     - At 1.5 um the widest range, which the rule's tie-break takes, is the worst of the four by INL
       (-0.386 against -0.285 to -0.356 LSB), step (14.13 ns against 11.70 to 12.32 ns), crossings
       (four misses against one or two) and slice width (45.06 um against 31.9 um at 1.15 V to
       1.75 V, so the column passes 20 000 um2); it gains only the LSB.
     - No change of the rule here: the plan takes the widest range for the LSB that mismatch
       needs, and the mismatch study has not run. The costs are stated in the study, for the
       speed and mismatch studies to weigh.
     - Study *Range and comparator length*, sections Speed and Crossings;
       ``ketiq:stretch:area``.
   * - X3
     - minor
     - The chosen point keeps 0.014 LSB to the rule, less than the sizing residual's own
       -0.027 LSB at k = 36; scaling the comparators to 0.85 of their area takes ff -40 C to
       -0.443 LSB.
     - None in the rule: re-sizing that breaks 0.40 LSB is what the design point check exists to
       catch, and the studies that re-size must keep it.
     - ``make check-point``.
   * - X4
     - minor
     - The plan's offset-target variant of the range study was not run; a first-order estimate
       gives 0.337 LSB at the chosen point and 0.300 LSB at L_c 1 um, 1.20 V to 1.70 V.
     - Not run in this work; the estimate is in the study, and the variant belongs with the
       speed study's moves along the curve.
     - None yet.
   * - X5
     - minor
     - The design point check costs 188 CPU-s of ngspice in every CI run, outside the plan's
       budget table.
     - Counted: ``.ci/run`` prints it as its own stage (1.8 min on two cores in the last
       clean-clone run), against the 60 min limit.
     - ``.ci/run`` stage minutes.
   * - B1
     - major
     - The pending list kept ``tiq_bank:spec:modes`` and ``tiq_bank:faults:*`` although nothing
       failed under them once the modes rows and the caught fault existed, so the bank's sign-off
       ended FAIL instead of OPEN.
     - Both rows are removed, with ``ketiq:bank:schematic`` and ``ketiq:fault:pmos_widened``, and
       ``ketiq:bench:presim`` is narrowed to step and wake.
     - ``make signoff-bank`` in CI, which fails on FAIL and ERROR.
   * - B2
     - major
     - The locked row ``tiq_bank:spec:*`` also covered the ``ROW/schematic`` items, so a DNL, modes
       or parked-current regression of the schematic (for example an output inverted by a fourth
       booster) would have ended OPEN and passed CI.
     - The wildcard is narrowed to one row per layout item (``dnl6_max`` and the others, each
       "not built yet: the bank's layout"), plus ``t_step`` and ``t_wake``; the ``/schematic``
       items stand on no row, so they gate.
     - Run ``patched-bank`` ended ``SIGNOFF FAIL`` with the three ``/schematic`` misses outside the
       pending list.
   * - B3
     - major
     - The bank's benches cost more than the plan's timed runs: a transfer run takes 34.5 s to
       40 s on one core against 29 s, so the schematic alone costs about 33 CPU-min per CI run,
       and the extracted bank, scaled as the plan scales, about 61 CPU-min.
     - No change yet: the times are recorded (run ``bench-time``). The kit's KLU solver gave
       31.3 s against 35.2 s with equal thresholds in the review, but the kit's own start-up file
       warns that KLU does not yet work for every simulation, so it is not adopted without a
       comparison at every corner. The budget is checked again once the extracted bank exists.
     - ``.ci/run`` stage minutes; a timed extracted transfer run when the layout exists.
   * - B4
     - minor
     - The transfer bench measured with ``cross=1``, so an output of the wrong polarity read as
       a normal threshold and passed the linearity rows.
     - The bench measures only a rising crossing of an output that starts below VDD/2; a falling
       output reads as never crossing, a missing code, and a falling end as a window error.
     - ``bench/tiq_bank/test_transfer.py``: ``test_falling_output_is_a_missing_code`` and
       ``test_falling_end_is_a_window_error``.
   * - B5
     - minor
     - Each complement line is driven from its true line, so on a wake S1 of a slice closes
       0.15 ns (tt) to 0.2 ns (ss 85 C) before S2 opens, and vin sees S1 and S2 in series to vss
       for that time; with vin through 100 ohm the review saw a dip to 0.36 V and valid outputs
       9.0 ns after the edge, against 8.9 ns with the order reversed.
     - None in this work: the cost is about 0.15 ns of a 20 ns wake limit. A break-before-make
       decoder (each line gated by the other) is left to the wake study, which measures it with
       the source resistance in place. The overlap is stated in the datasheet.
     - The wake bench (``bench/tiq_bank/wake.sp``) includes the overlap, with vin through
       100 ohm: the wake takes at most 9.81 ns at ss 85 C (run ``presim``), so the
       break-before-make decoder is not built.
   * - Y1
     - major
     - Matching and speed pull the comparator area apart. At an LSB of 10.9 mV (1.10 V to 1.80 V,
       L_c 1.5 um) only 4.5 um2 keeps 36 of 40 samples free of missing codes, while the step needs
       3 um2 or less there to stay under 10 ns.
     - The point keeps the widest range (LSB 14.1 mV) and gets its speed from L_c 1.25 um, a
       smaller device of 2.5 um2 and S1 of 6 um in three fingers.
     - Runs ``speed`` and ``mismatch``; the mismatch row of every ``signoff run`` of the bank
       (run ``bank-signoff-2``: 39 of 40 samples free of missing codes at the committed point).
   * - Y2
     - major
     - The finger width of the smaller device moves the corner bows: at 1.10 V to 1.80 V, 1.5 um
       and 3 um2, two nmos fingers of 1 um give -0.552 LSB of INL at ff -40 C against -0.355 LSB
       with one finger of 2 um.
     - The committed point draws the smaller device in one finger of 2 um.
     - Run ``speed``; ``make check-point``.
   * - Y3
     - minor
     - sigma(VT_k) peaks near k = 25, where both comparator devices sit near the area floor, and
       is about half as large at the ends of the range.
     - None in this work: a floor set for each slice from its Pelgrom sum would spend area only
       there, which changes the sizer's rule and is left for a later design point.
     - Run ``mismatch`` (the plot of sigma(VT_k) against k).
   * - Y4
     - major
     - signoff runs a post script as ``python3`` from PATH, and ``settle.py`` needs spicelib, so
       a run outside the project's virtual environment leaves t_step and t_wake not measured.
     - The Makefile puts ``build/venv/bin`` first on PATH, as ``.ci/run`` does, and
       ``point.simulate`` runs the posts on its own interpreter.
     - ``make presim`` (run ``presim``); ``.ci/run``.
   * - Y5
     - minor
     - The study helper ``point.py`` reused a folder's sizing after its design point changed,
       swept every candidate's supply over the committed range, let signoff use every core, and
       skipped a missing log or a garbled figure.
     - It now sizes again when the design point differs, runs the supply deck beside the
       candidate's own range, passes ``-j 1``, and fails on a missing log or garbled figure. The
       speed study's currents were read before the range fix, so they are the mean over 1.00 V
       to 1.90 V for every candidate, as its report says.
     - ``bench/study/test_point.py``.
   * - Z1
     - serious
     - The bank's simulations alone were budgeted at 28.8 min on two cores on the extracted-slice
       bank, a lower bound, so with drc, lvs, pex and the layout faults its sign-off needed about
       39 min against 30, and CI about 47 min before the column cells and the wiring.
     - Each bench has a budget on the extracted-slice bank at tt, one core, with KLU; the bank's
       run is budgeted as simulation plus layout checks (35 min). The transfer reads only inside
       the coarse brackets, supply sweeps at 10 mV, modes only around the thresholds, and step
       and wake read nine thresholds and use windows of twice their limit.
     - Run ``budget``: transfer 49.3 s (30), supply 16.7 s (30), parked 10.04 s (10), modes
       42.9 s (50), step 95.6 s and 99.2 s (90), wake 120.3 s, 116.8 s and 116.4 s (120).
       Transfer, parked, step and wake miss and stand on ``signoff/pending``, and so does the
       projected sign-off of the laid-out bank, at least 40 min. ``.ci/run`` prints the stage
       minutes (run ``ci-bench``: the bank's sign-off on the schematic 13.5 min). The column
       cells cost 1.0 min of the primitives' sign-off (drc, lvs and pex, run ``prim-14``) and
       37 s of kit LVS in ``cargo test`` (17.7 s and 19.1 s, run ``klvs-15``), and the bank's
       ``make klvs`` 6.8 s (run ``klvs-bank``), against the 5 min they share. Their wiring moves the
       bank's factor again (C3): the laid-out bank's rows cost about 280 CPU-min for one sign-off
       run (runs ``budget-bank`` and ``postsim-first``), so ``signoff/tiq_bank.toml`` holds them to
       the schematic (F1). ``.ci/run`` prints the stage minutes of every landing (run ``ci-15``).
   * - Z2
     - serious
     - Six wake-ups in windows of 40 ns cost about 89 CPU-s on the extracted-slice bank before any
       threshold reading, so a 90 CPU-s budget could not be met.
     - The wake budget is 120 CPU-s; the parked intervals between wake-ups are 5 ns, and
       settle.py refuses a wake-up whose outputs are not settled at its edge.
     - Run ``budget``: 120.3 s, 116.8 s and 116.4 s, at the budget
       (``ketiq:bank:layout:budget_wake``).
       ``bench/post/test_settle.py`` covers the refusal of an unsettled start.
   * - Z3
     - serious
     - A threshold placed on an inner node carries the lone chain's mismatch (about 0.18 mV rms)
       and fails under a layout fault.
     - Every bench reads thresholds on t_k alone. The transfer's short form reads 0.5 mV steps
       inside the coarse brackets only and prints its bound; the datasheet takes the long form, a
       bisection on t_k to below 1 uV.
     - ``bench/tiq_bank/test_transfer.py::test_short_form_against_bisection`` in CI (k = 1, 32
       and 63 at tt on the schematic, off by -0.155, -0.078 and -0.123 mV against 0.25 mV); run
       ``short-long``; the pmos_widened fault in every bank run. On the laid-out bank the fault's
       build rebuilds the layout as well and succeeds (a patched scratch copy wrote
       ``tiq_bank.gds``), but its row is simulated on the schematic, as every row of the bank in
       CI (F1).
   * - Z4
     - serious
     - The 1.09 ns of step margin were read with levels from a 2 mV pre-pass, which moves t_valid
       by up to 0.7 ns, and each output's own wiring adds to the bench's 20 fF.
     - Step levels come from thresholds read within 25 uV; t_step is measured again on the
       schematic and the extracted-slice bank before the wiring is drawn; an output's own wiring
       is held to 5 fF.
     - Run ``presim-2``: with exact levels the step takes 6.37 ns to 8.58 ns over the five
       corners on the schematic and 6.14 ns to 8.51 ns on the extracted-slice bank, worst at
       ss 85 C in both, where the 2 mV pre-pass had read 8.91 ns; 1.42 ns remain for the wiring
       between the slices. Each output of ``tiq_column`` carries 0.71 fF to 1.74 fF of its own
       wiring in the extraction of run ``xcolumn`` (under 5 fF, 1.2 fF by hand for the longest
       Metal2 run).
       After extraction (run ``postsim-15``, ``make postsim``): the step takes 6.68 ns to 9.10 ns
       over the five corners, worst at ss 85 C against 8.58 ns on the schematic, so the wiring
       between the slices costs 0.52 ns of the 1.42 ns left; each output carries 0.82 fF to
       2.12 fF of its own wiring in the final floorplan's extraction.
   * - Z5
     - minor
     - A test that compared the inner-node reading with a bisection ran outside CI.
     - Moot: no inner node is read, and the short form is compared with the bisection in CI.
     - As Z3.
   * - P1
     - major
     - ``ketiq gen`` without ``--design`` and ``--sizing`` wrote from copies compiled into the
       binary, so a stale binary ignored an edited ``data/design_point.toml``.
     - ``ketiq gen``, ``slices`` and ``size`` read the design point, the sizing table and the fit
       from the working folder each time they run, and name a missing file with its option; the
       views are rebuilt when either data file changes.
     - ``tests/cli.rs``: ``gen_reads_the_files_of_its_folder``,
       ``missing_files_are_named_with_their_option``, ``named_files_win_over_the_defaults``
       (the first two fail on a build of commit ea8ecb9).
   * - P2
     - minor
     - The pmos_widened build line passed ``--sizing`` but not ``--design``.
     - It passes both.
     - The pmos_widened entry of every ``signoff run signoff/tiq_bank.toml``.
   * - P3
     - minor
     - A design-point parse error named the blank line above the table at fault.
     - The line count takes newlines up to the error, so it names the table's header line or the
       key.
     - ``tiq::design::tests::parse_errors_name_the_line_at_fault``.
   * - P4
     - minor
     - The booster study's ``probe_deck`` rewrote the deck header and offset sources of
       ``threshold_deck`` in ``bench/study/bank.py`` (duplicate D4).
     - Both decks are built from ``deck_header`` and ``sweep_control`` of ``bank.py``; the decks
       written for six corners are the same text as before.
     - ``bench/study/booster/test_booster_study.py`` and ``bench/study/test_bank.py``.
   * - T1
     - major
     - ngspice's ``meas ... when`` finds no crossing in the first interval of a sweep (``find``
       reports "out of interval" and ``when`` gives -inf). The transfer's list sweep began at the
       first bracket, so at ff 85 C, and in 5 of the 40 mismatch samples at tt, t1 crossed there
       and the run failed (clean-clone CI of commit e7e59f2).
     - The list opens with a lead point 0.5 mV below the first bracket.
     - ``bench/tiq_bank/test_transfer.py::test_crossing_in_the_first_interval_of_the_list_is_read``
       (fails on the deck without the lead point); the mismatch row of every bank run.
   * - T2
     - major
     - Parking groups B to D pulls vin about 90 mV down through the 100 ohm source, and on the
       extracted-slice bank at ss 85 C t32 had not recovered 5 ns later, when the wake-up by r1 r0
       began (run ``presim-2``, first attempt).
     - Each wake-up by r1 r0 follows 10 ns in 3-bit mode; settle.py refuses a case whose outputs
       are not settled before its edge, so a short interval fails rather than reads fast.
     - ``bench/post/test_settle.py::test_wake_output_not_parked_before_the_edge``; run
       ``presim-2``.
   * - T3
     - minor
     - The parked bench stepped vin, r1 and r0 from behavioural sources of one case index, and on
       one extraction of the extracted-slice bank its operating point failed to converge at
       ff -40 C (run ``presim-2``, second attempt). Magic names the extracted nets differently
       from run to run, so the failure came and went with the extraction.
     - The bench steps plain sources: r0 inside r1 in one sweep at each of the three inputs. Its
       figure is unchanged on the schematic at tt (1.8543e-4 uA).
     - ``bench/tiq_bank/test_benches.py::test_parked_worst_of_twelve``; run ``presim-2``.
   * - C1
     - major
     - On the first ``tiq_column_ring`` the ring lay under the Metal2 outputs, inside the column's
       box, and vss was labelled only on the Metal4 strap, so the guard-ring check failed the
       built cell (no contacts counted on the right side, no vss label on the ring).
     - The ring encloses the column's whole box and clears the outputs' ends, which cross it on
       Metal2, and vss has a second pin on the ring's bottom side. It cost 0.16 um of width.
     - ``checks/test_guard_ring.py::test_built_cell_passes``; ``tests/column.rs``
       ``ring_around_the_column``.
   * - C2
     - major
     - The kit's KLayout LVS deck purges a device whose four terminals share one net from the
       layout's netlist only, so a mirror with its tied-off dummies in the CDL did not match.
     - ``CELL.cdl`` leaves tied-off devices out; ``CELL.spice`` keeps them for the benches and
       for signoff's lvs, where netgen drops shorted dummies on both sides.
     - ``tests/writers.rs`` (a dummy written into the CDL fails); the kit LVS of both mirrors in
       ``cargo test``.
   * - C3
     - serious
     - The wiring between the slices, which the extracted-slice bank lacks, makes one transfer
       run cost 244.4 CPU-s and one step run 386.8 CPU-s at tt on one core with KLU, 11.5 and
       9.2 times the schematic and 5.0 and 4.0 times the extracted-slice bank. KLU's fill-in
       grows from 61 243 to 248 224 non-zeroes and its factor time on the coarse sweep from
       3.2 s to 29.1 s, because the long lines, rails and straps join every slice in one matrix;
       the coupling capacitors alone account for about half (137 573 non-zeroes and 29.2 s
       without them). At this cost the laid-out bank's sign-off would take several times its
       35 min.
     - None yet. The budget rows stay on ``signoff/pending`` with these figures; the bank's
       benches and layout must be cut to fit before its sign-off can run in CI. On the laid-out
       bank one transfer run costs 269 CPU-s, and 161 CPU-s without the extraction's capacitors.
     - Runs ``budget-column``, ``profile-column``, ``budget-bank`` and ``profile-bank``;
       ``ketiq:bank:layout:budget_*``.
   * - C4
     - serious
     - The column alone is fed at the middle of each 1 um Metal4 strap, about 22 ohm from either
       end, and the bank's own current (2.1 mA at tt with vin at 1.11 V) drops its rails: t7 and t8
       rest at 17 mV to 19 mV when low and at 3.281 V when high, and t7 switches near
       1.110 V against its 1.0984 V target. The threshold also moves with the bank's state (t7
       is mid-swing at 1.110 V sweeping up and high sweeping down), so the transfer's short form
       found t7 and t11 crossing outside their coarse brackets and failed.
     - The bank's TopMetal straps, fed from both ends with at most 0.2 ohm to the farthest
       slice, are to hold the drop near 2 mV. The short form's bracket rule must be judged again
       on the laid-out bank, because a threshold that moves with the sweep's history can still
       leave a bracket whose edge it lies near.
     - Runs ``zoom-column`` and ``budget-column``. On the laid-out bank, with the straps, the
       transfer's short form found every output inside its coarse bracket at the five corners
       (run ``postsim-15``).
   * - C5
     - major
     - Each group line of the column carries 239 fF to 367 fF of its own wiring, which the
       decoder's bench does not load. With 370 fF more on every line, the slowest edge is
       1.28 ns and the last line's delay 1.63 ns at ss 85 C, against 0.57 ns and 0.90 ns, within
       the 2 ns limits.
     - None in the library's rows yet; the bank's extraction carries the lines' own wiring into
       every bank bench.
     - Run ``decoder-load``. The bank's wake-up on its own extraction, whose lines carry 257 fF
       to 388 fF each, takes at most 10.78 ns against 20 ns (run ``postsim-15``).
   * - C6
     - minor
     - The vin bus must stay under 10 ohm from the middle of the column to its farthest slice.
     - A 4.2 um Metal4 line with two Via2 columns per stack: 6.8 ohm by hand at the kit's target
       values and 9.5 ohm at its highest. One extraction of the column alone (scratch, not
       kept) puts 5.15 ohm on the line between slice 32 and slice 1, against 5.24 ohm by hand.
     - ``tests/column.rs`` ``vin_bus_stays_under_ten_ohm``.
   * - L1
     - major
     - The decoder in one row is 74.51 um wide, more than twice the column's ring (34.19 um), so
       placed below the ring it would bring the bank to about 38 000 um2.
     - The decoder is folded into three rows, D, B, then A beside C, 33.61 um by 24 um, with its
       controls on Metal3 over all rows.
     - Run ``prim-15`` (18 095 um2); the decoder's rows on its own extraction at the five corners,
       slowest edge 0.35 ns to 0.57 ns and last-line delay 0.57 ns to 0.90 ns, as in one row
       (``signoff sim signoff/primitives.toml decoder_edges``, ``build/dec_edges``).
   * - L2
     - major
     - The folded decoder's two vdd rails lie in separate wells with no metal between them, so the
       kit's LVS deck found the middle row's well as a net of its own and the bank did not match.
     - A Metal1 strap at the decoder's right end, beside the narrower lower rows, joins the vdd
       rails; the vss rails meet through the substrate.
     - Runs ``klvs-15`` (``tiq_decoder``) and ``klvs-bank``.
   * - L3
     - major
     - On the bank the guard-ring check found the decoder's taps below the column after
       ``ring_removed`` and said the ring was open, so the fault, which must print ``guard ring
       missing``, was not caught.
     - The check calls the ring missing when p-tap lies beside one side of the column or none, and
       open when it lies beside two or more with a gap.
     - ``checks/test_ring_faults.py`` ``test_bank_ring_removed_is_missing``;
       ``checks/test_guard_ring.py`` cases ``bottom_only``, ``corners_only`` and
       ``left_top_removed`` (F5); run ``prim-15``.
   * - L4
     - minor
     - The LEF listed every metal shape of the bank as a pin or an obstruction, 382 kB.
     - Pins are the labelled shapes, and each metal has one obstruction over its extent less the
       pins (19 kB).
     - ``emit::lef::tests::cut_out_leaves_the_holes_open``; ``make check-lef``; signoff's lef.
   * - L5
     - serious
     - The step bench moved the source one code, across VT_63 by half an LSB, 5 ns ahead of
       fs_down. On the laid-out bank at ss 85 C t63 took 4.3 ns to rise, so settle.py refused the
       case as not settled and t_step was not measured (runs ``postsim-first`` and the first run
       on the final floorplan).
     - Each such move now comes 10 ns ahead of its case, which lengthens the transient from
       187 ns to 202 ns.
     - Run ``postsim-steps`` (9.10 ns at ss 85 C); ``bench/post/test_settle.py`` on the new
       schedule; run ``postsim-15``.
   * - L6
     - major
     - On the laid-out bank at ff -40 C the modes bench found no operating point at the first
       point of its 3-bit sweep (gmin and source stepping failed at slice 44), so both modes rows
       were not measured.
     - The modes deck ties every node to ground through 1 Tohm (``rshunt``), a few picoamperes per
       node; more Newton and stepping iterations did not help.
     - Runs ``postsim-steps`` and ``postsim-15``.
   * - L7
     - minor
     - signoff's extraction feeds each supply at one pin, the bottom one of each TopMetal1 strap,
       so the simulated drop toward the top slices includes up to 0.6 ohm of strap that the two
       fed ends would halve. signoff's vss network also differs from Magic's own rc netlist of the
       same run (8153 against 11 406 resistors, 3.443 against 3.879 ohm to the nearest terminal).
     - None: the drop is pessimistic, and the extraction is the tool's. Where it matters, the
       figures name the extraction they come from.
     - Run ``rails``.
   * - F1
     - critical
     - The bank's rows are held to the schematic in CI although the layout exists, so no row, the
       pmos_widened fault and the area row are held on the layout in CI; the pending reasons still
       said that the layout was not built.
     - The layout is signed off in ``signoff/primitives.toml`` (drc, lvs, pex and lef) with the four
       layout faults planted in its GDS, ``make klvs`` and ``make check-lef`` run in CI, and
       ``make postsim`` runs every bench on the layout's extraction outside CI. The pending reasons
       name the cost: one sign-off run of the rows on the extraction takes about 280 CPU-min,
       about 140 min on two cores against 35 min for the bank's sign-off and 60 min for CI. The
       specification's limits and signoff stay as they are; the rows move onto the layout when
       the budget rows are met.
     - ``ketiq:bank:layout`` and ``ketiq:bank:layout:budget_*``; runs ``budget-bank``,
       ``postsim-first`` and ``postsim-15``.
   * - F2
     - major
     - Each rail of the column reached TopMetal1 only through its 1 um Metal4 strap: 6.4 ohm by hand
       for an inner rail and 16.4 ohm for the outer half-rails, and 25.9 ohm from the vdd pin to
       slice 63's farthest terminal on the extraction; VT_63 fell 2.5 mV to 3.5 mV against the
       schematic.
     - Via stacks along each rail's free length under its own strap, joined by one Metal5 bar per
       rail with TopVia1 all along: 1.1 ohm by hand for an inner vdd rail and 2.3 ohm for the
       outer one. The TopMetal1 straps themselves give 0.151 ohm (vdd) and 0.141 ohm (vss) from
       both ends to the middle rail, and 0.176 and 0.164 ohm at the highest values.
     - Run ``rails``: 13.9 ohm (vdd) and 19.1 ohm (vss) from the bottom pin to the farthest device
       terminal on the final floorplan, most of it each device's own contacts. In run
       ``postsim-15`` no threshold moves by more than 1.0 mV against the schematic, within the
       two short-form readings. The limit read on the extraction stays open
       (``ketiq:bank:layout:resistance``).
   * - F3
     - minor
     - The decoder's bench loads each group line with its selectors only, while each line carries
       257 fF to 388 fF of its own wiring and about 150 ohm in the bank.
     - None in the decoder's bench: the bank's wake-up on its extraction carries the lines' wiring.
     - Run ``postsim-15`` (wake-up at most 10.78 ns); C5.
   * - F4
     - minor
     - Each metal's obstruction covered the pins of the metals next to it, so no via could reach
       en, r1 and r0 from Metal4, and the vss pin on the ring lay under Metal1 and Metal2
       obstructions.
     - A pin is left open on the metals next to it wherever they hold no metal over it.
     - ``emit::lef::tests::pins_stay_open_on_the_metals_next_to_them``; signoff's lef, which
       failed a first version of this fix (run ``prim-15b``).
   * - F5
     - minor
     - The guard-ring check's new rule had no case just past its limit (two sides) and none with
       no side.
     - Cases with the bottom side alone, the corners alone and two sides.
     - ``checks/test_guard_ring.py`` ``test_damaged_ring_fails`` (``bottom_only``,
       ``corners_only``, ``left_top_removed``).
   * - D1
     - minor
     - The datasheet left unnamed the vin source of the step and wake benches, the endpoint fit at
       each corner, the tables' lack of mismatch and the parked current's pin.
     - Each condition named beside its figure.
     - None: words only.
   * - E1
     - major
     - Every vss stack of the column's rails but the lowest and highest began 0.22 um from the vss
       Metal4 strap over 1.1 um: 31 spaces under Mn.e's 0.24 um beside a line wider than 0.39 um.
       The stacks kept Mn.e from other nets alone, and neither signoff's drc (clean-clone CI of
       commit 09a041e) nor the kit's deck run alone (run ``drc-24``) gave a marker.
     - A stack that would stand closer than Mn.e to its strap is drawn on to it on Metal4, and the
       generator refuses a stack that breaks Mn.e beside any shape.
     - ``tiq::floorplan::tests::a_landing_closer_than_mn_e_joins_its_strap``,
       ``prim::column::tests::mn_e_is_judged_at_its_space_width_and_run``, and
       ``no_two_metal_shapes_break_mn_e`` in ``tests/bank_layout.rs``, which found the same 31 pairs
       with the join and the refusal taken out for one run (not kept); run ``postsim-24`` on the
       bank after the fix, every row met on its extraction.
