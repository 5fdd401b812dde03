Design review
=============

The first table holds the findings of the review made before any design work (F1 to F12). The second holds the cases of the second review of the specification (S1 to S4), each checked here against the project as built. The third holds the findings of the review of the changed plan (C1 to C7), the fourth the faults found while the cells, the diff, ageing, the spread and the shared engine were built (B1 onwards), with the repairs of the third review, the fifth the review of the next release's plan (D1 to D5), the sixth the review of the charge lattice and the kit's other storage cells (E1 to E5), with the weaknesses of the built lattice search found by reasoning (E6, E7), the seventh the faults found while the L and SL flavours were built (G1 to G8), the eighth the repairs of the fifth review (K1 to K5), the ninth the findings made while the kit's other storage cells were built (N1 to N3), the tenth those made while the set and reset flop and the DC clock gates were built (P1 onwards), the eleventh the repairs of the sixth review (Q1 to Q9), the twelfth the findings of the review of the extracted view and the kit check (J1 to J8) with those made while it was built (J9 to J12), the thirteenth the findings of the review of the strike-time window (H1 to H8) with those made while it was built (H9 to H13), and the fourteenth the finding on the unloaded output (U1). The last table records the run of each planted fault. A finding whose part is not built yet stays open and says so.

.. list-table:: First review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - No clock level made every clocked device of DHLx1's MH stage conduct, so no storing level existed.
     - serious
     - Pull paths through internal stack nodes, feedback and data paths, switches end a path, and the latch stores where the keeper conducts and no data path does.
     - ``tests/finder_table.rs`` (``finder_matches_the_table``, the six cells in each of three flavours), ``finder::tests::unclocked_keeper_fails``, and the 42 entries per flavour and corner that ``moat-watch run`` writes
   * - F2
     - The slave of DFFHQNx1 could not be loaded when the clock settled at its own transparent level.
     - serious
     - The clock walks the data through every latch ahead of the one under test.
     - ``tests/reference.rs`` (the zero-charge reference run of all 42 entries of each flavour at tt, ff and ss must hold the state), ``deck::tests::slave_timing_captures_then_closes``
   * - F3
     - Playback points could sit within 0.1% of a bisection midpoint (true Qcrit 0.99 b and 1.115 b from 0.88 b to 1.12 b).
     - serious
     - First fixed by up to three extra bisection steps. Since the charge lattice (E table) every search charge is a lattice point, and both playback points lie at least 0.23% of the charge from every lattice point, so the extra steps are gone. Playback still refuses a point within 0.1% of an evaluated charge, and a lattice constant that would put a playback point that close is refused.
     - ``search::tests::resolution_and_playback_distances_of_the_bench_lattice``, ``search::tests::lattice_constant_each_side_of_the_playback_clearance``, ``search::tests::playback_points_never_meet_an_evaluated_charge``, ``playback::tests::misses_count_each_point``
   * - F4
     - The wrong-node fault drove the node further from flipping, expanded to tens of pC and ended unconverged.
     - serious
     - Polarity from the reference run, a 10 fC ceiling that settles a polarity as "no flip", then the other polarity. ``check`` exits 0 when every simulation ran. With the fault planted (``tests/faults/wrong_storage_node.patch``), DHLx1 at tt converged on all four entries, each at its partner's Qcrit and polarity: MH held 0 moved from 0.703 to 1.038 fC (+47.7%) and net088 held 0 from 1.041 to 0.699 fC (−32.8%), both named ``bench``. The held-1 entries took their partners' values too (0.876 and 0.855 fC) but stayed within 5%, because the two nodes differ by 2.2% there.
     - ``tests/hand_check.rs`` (``wrong_first_polarity_settles_at_the_ceiling``, real ngspice), ``search::tests::ceiling_settles_a_polarity_and_the_other_is_searched``; the fault ``wrong_storage_node`` of ``signoff run`` and its run on a patched copy of commit ecb8d79, ``moat-watch run --cells DHLx1 --corners tt --jobs 1``
   * - F5
     - A least row recomputed from entries hides the least-reduction fault.
     - serious
     - ``least.csv`` is written with its stored values and the entry that gave each, and the diff compares the stored least values of both sides, never values recomputed from the entries. With the fault planted (``tests/faults/least_reduction.patch``), all 18 least values moved, by +20.7% to +268%, each naming its cell's greatest entry, and no entry row moved. The cause named is ``bench``.
     - ``table::tests::least_takes_the_smaller_in_both_orders``, ``diff::tests::least_values_are_diffed_as_stored`` (a greatest-for-least table on either side moves one least row); the fault ``least_reduction`` of ``signoff run``, judged since the charge lattice by ``moat-watch run --cells DHLx1 --corners tt`` (both least values of DHLx1 move), and its runs on patched copies of commits ecb8d79 and 62b7847 (last table)
   * - F6
     - The CI budget did not fit 2 cores.
     - serious
     - The result cache keys each reference and search run by the SHA-256 of its deck text, and ``check`` renders the same decks as ``run``, so the sign-off bench after ``moat-watch run`` simulates only playback runs. The fault passes are not built yet.
     - ``doc/budget.md``, from the clean-clone CI pass named there; ``tests/cache.rs`` (``check_renders_the_decks_that_run_renders``), ``tests/cli.rs`` (``second_run_takes_every_search_run_from_the_cache``)
   * - F7
     - A rebuilt OSDI model or new ageing parameters read as a bench change.
     - serious
     - The table carries ``osdi_sha``, the ngspice version and ``ageing_sha``. An OSDI change is ``model``, an ageing change ``age``, a new ngspice ``bench``. Fresh rows record ``ageing_sha`` as ``none``, and an aged row the hash of the NBTI constants and its age. A rerun restores an age by the baseline's threshold shift.
     - ``diff::tests::each_field_belongs_to_one_cause``, ``tests/diff_causes.rs`` (one real-run case per cause; ``ageing_change_with_template_comment_restores_the_age`` doubles A and runs on a program with a template comment added, so both ``age`` and ``bench`` are candidates; the bench can't be restored, and the rerun with the baseline's shift names ``age``)
   * - F8
     - A 25 tau_fall window made slow pulses five times longer than budgeted.
     - minor
     - The window ends ``max(500 ps, 7 tau_fall + 300 ps)`` after the strike.
     - ``deck::tests::long_fall_time_sets_the_window``
   * - F9
     - NBTI overdrive used ``Vgs - Vth`` with a negative PMOS threshold.
     - minor
     - ``|Vgs| - |Vth|``, with the magnitudes of both, so a PMOS threshold of either sign gives the same shift. ``dvth_mv`` at 10 years, 0.77 V and 125 C on the tt oxide matches a hand calculation written out in the test, 50.6735 mV at a threshold of 0.243 V.
     - ``nbti::tests::pmos_threshold_sign_does_not_matter``, ``nbti::tests::overdrive_must_be_positive``, ``nbti::tests::ten_year_tt_shift_matches_hand_calculation``
   * - F10
     - The charge check divided by zero on the reference run.
     - minor
     - The reference run must deliver less than 1e-6 fC.
     - every reference run of ``moat-watch run`` (``run::characterise``); ``oracle::tests::reference_charge_just_inside_and_past_its_limit``, ``oracle::tests::reference_charge_exactly_at_its_limit_is_refused`` (K2)
   * - F11
     - Playback decks did not load the device model on their own.
     - minor
     - ``pre_osdi`` in a ``.control`` block and absolute includes, run from a folder whose ``.spiceinit`` loads nothing.
     - every playback run of ``moat-watch run``
   * - F12
     - Two undecided rules disagreed, and a baseline could hold failed runs.
     - minor
     - One rule (undecided after two window doublings is unconverged). ``moat-watch baseline`` refuses a run with any failed, unconverged or missed entry. Added and removed rows count in ``moved``.
     - ``search::tests::undecided_run_resolves_on_a_longer_window``, ``..._that_stays_so_is_unconverged``, ``baseline::tests::a_run_with_a_miss_is_refused``, ``diff::tests::added_removed_and_missed_entries_are_named``

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - DFFHQNx1 at CLK = 1 had no entry for SH, which the storing master drives through the pass gate. The case held: a strike on SH flips the master at 1.28 fC (held 1) and 1.58 fC (held 0) at tt.
     - serious
     - Nodes joined to a storing latch by a conducting switch get entries at that level, judged on both latches and the output. DFFHQNx1 now has 10 entries per corner.
     - ``tests/finder_table.rs`` (``switch_joined_nodes_of_storing_latches``), the SH entries of the master in ``moat-watch run``
   * - S2
     - An entry with no flip in either polarity below the ceiling counted as converged with no Qcrit. Found by reading; no simulation was made.
     - serious
     - Such an entry is unconverged, counts in ``unconverged``, and makes ``run`` exit 1.
     - ``search::tests::no_flip_in_either_polarity_is_unconverged``
   * - S3
     - An entry that missed playback stayed in the table unmarked and could set the least value. Found by reading; no simulation was made.
     - serious
     - Tables are written after playback. Missed, unconverged and failed entries go to ``misses.csv`` with what was measured, the cell's least value is withheld at that corner, and ``run`` exits 1.
     - ``report::tests::playback_miss_and_unconverged_are_left_out_of_the_table``, ``table::tests::least_is_withheld_for_a_cell_with_a_miss``, ``tests/cli.rs`` (``abstol_1e15_fails_naming_the_deck_and_writes_no_value``)
   * - S4
     - A bench change read as a model change when a card comment changed too. Found by reading; the diff is not built.
     - serious
     - ``bench_sha`` hashes ``src/``, ``decks/`` and ``Cargo.lock`` at build time with ``time_scale`` and the ceiling. A card change and a template edit together are settled by rerunning with the old card restored.
     - ``tests/diff_causes.rs`` (``card_edit_with_template_edit_restores_the_card``, ``template_comment_leaves_bench_sha_stale``, ``template_load_names_bench``)

.. list-table:: Review of the changed plan
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A stale ``bench_sha`` in the baseline turned a real card move into "undetermined: model, bench", and a code-only bug matched no cause.
     - serious
     - ``bench_sha`` hashes the program's sources at build time, each setting belongs to one cause, several candidates are rerun one at a time with only that input restored, and stale fields are counted by field. A candidate that can't be restored, such as the bench, does not block a restore that alone brings the entry back.
     - ``tests/diff_causes.rs`` (one real-run case per cause, ``pulse_and_supply_together_are_undetermined``, ``card_edit_with_template_edit_restores_the_card`` with the old card kept and gone, ``template_comment_leaves_bench_sha_stale``, ``edited_baseline_value_is_unexplained``), ``diff::tests::several_candidates_are_settled_by_the_one_restore_that_brings_it_back``, ``diff::tests::stale_fields_are_counted_and_cause_nothing``
   * - C2
     - A corner list that points tt at a revised card was judged by the sign-off bench against the kit's tt card.
     - serious
     - tt, ff and ss are reserved for the kit's card, supply and temperature, and a revised card gets a corner name of its own, compared with ``moat-watch diff --pair NEW=OLD``.
     - ``corners::tests::broken_lists_name_file_and_line`` (the reserved-name cases), ``tests/baseline_cli.rs`` (``a_reserved_corner_name_with_other_values_stops_the_run``), ``diff::tests::a_pair_compares_a_corner_of_its_own_name``, and the paired real runs of ``tests/diff_causes.rs``
   * - C3
     - A baseline taken after a partial run shrank the baseline and hid real moves.
     - serious
     - ``moat-watch baseline`` replaces only the groups of cell, corner and age that the run covered, as its ``run.toml`` records, replaces a least value only where its group was run in full, and prints what it replaced.
     - ``tests/baseline_cli.rs`` (``a_partial_run_keeps_every_other_row_of_the_committed_baseline``), ``baseline::tests::a_partial_run_replaces_only_its_groups``, ``..._a_group_short_of_entries_is_refused``
   * - C4
     - A warm-start point can equal a playback point of a moved entry, and a warm entry costs 11 to 12 runs, not 9.
     - minor
     - First fixed by the driver's collision step. On the charge lattice no playback point can lie on an evaluated charge (F3). Searches start warm from the baseline value, and an unchanged entry needs two search runs and one at the other polarity.
     - ``search::tests::playback_points_never_meet_an_evaluated_charge``, ``search::tests::an_unchanged_warm_entry_runs_its_pair_and_the_other_polarity_once``; the warm runs per entry in ``doc/budget.md``, "Charge lattice"
   * - C5
     - A flop has 10 entries per age, but the locked minimum was 16.
     - minor
     - The locked minimum is 20 for the three flops.
     - the locked rows ``entries_DFFHQNx1``, ``entries_DFFLQx4`` and ``entries_SDFHx1`` of ``signoff/moat-watch.limits.toml``, which ``signoff run`` judges
   * - C6
     - One age gives a different NBTI shift at each corner, because the PMOS ``eot`` of the kit cards differs.
     - minor
     - Cox and Vth come from the simulated corner's card, Vth from one ngspice run each, and the table records each entry's shift. The age ``10y`` shifts tt by 50.67 mV, ff by 84.05 mV and ss by 38.17 mV, and the ratios to tt match a hand calculation from the cards' ``eot`` and the measured thresholds to 1e-5.
     - ``tests/ageing.rs`` (``one_age_shifts_each_kit_corner_by_its_own_oxide``, ``threshold_current_matches_a_second_simulation``), ``nbti::tests::corner_oxides_scale_the_shift``
   * - C7
     - Fault commands run on one worker under signoff, so a fault of one flop at one corner costs about 4 minutes.
     - minor
     - The two faults that change decks are judged on DHLx1 at tt, 4 entries, not on a flop. On one worker the wrong-node command made 62 reference and search runs and 8 playback runs in 26 s, and the keeper command 41 and 8 in 20 s, on copies of commit ecb8d79. The charge-unit and least faults run the sign-off bench from the cache. ``doc/budget.md`` records the two-core pass.
     - the faults check of ``signoff run`` in the CI pass of ``doc/budget.md``

.. list-table:: Found while building the cells
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - At ff, ngspice found no operating point ("Transient op failed", at nodes Q, net0166 and gclkn) for 22 of the 28 entries of DFFLQx4, SDFHx1, DLLx2 and ICGx3 when only the pair and output levels were given as a start. With every signal node given, 7 entries of SDFHx1 and ICGx3 still failed, and with the stack nodes too, 5 entries of SDFHx1 held 0.
     - serious
     - The operating point starts from the switch-level level of every signal node and every stack node, a stack node cut off on every side taking the rail of its stack, and may take 400 Newton iterations instead of 100. At 200 iterations every failing deck found its operating point. The four new cells' rows of the cell table held as the netlists give them, so no row changed. B8 replaced the start and the iteration limit by held levels.
     - ``tests/reference.rs`` (all 126 reference runs at tt, ff and ss), ``finder::tests::stack_nodes_follow_conducting_devices_else_their_rail``, and the clean-clone CI pass in ``doc/budget.md``
   * - B2
     - A Liberty attribute given twice in a header silently kept the last value.
     - minor
     - Two different values of ``voltage_map (VDD, ...)``, ``nom_temperature``, ``time_unit`` or ``current_unit`` stop the run, naming the file and both lines. The same value twice is accepted.
     - ``kit::tests::repeated_attributes_that_differ_name_both_lines``, ``kit::tests::repeated_attribute_with_the_same_value_parses``, with the cases in ``tests/cases/liberty/``
   * - B3
     - The reading of ``--jobs``, ``RAYON_NUM_THREADS`` and ``OMP_NUM_THREADS`` had no test, because setting variables in parallel tests races.
     - minor
     - A test runs the program as a child process with each setting and reads the pool size from ``--dry-run``.
     - ``tests/cli.rs`` (``pool_size_takes_jobs_then_rayon_then_omp_then_the_cores``)
   * - B4
     - A stack node took the level of one neighbour before its other neighbour, a stack node too, resolved to the opposite level, and kept it although its stack fought between the rails. Found by reading the code. No deck of the six cells changed with the fix: a run over the filled cache simulated nothing and wrote the same table.
     - minor
     - The stack nodes joined by conducting devices are taken as one group, which gets a level only when every rail or signal node it conducts to agrees.
     - ``finder::tests::stack_nodes_follow_conducting_devices_else_their_rail`` (the three-device chain case)
   * - B5
     - Every row of a run over several corners carried the card hash of the last corner, because the provenance of each corner was merged into one map by cell name. Tables written before the diff existed had tt and ff rows with the ss card hash. Found by reading the code while the diff was built.
     - serious
     - The table takes each row's provenance by corner and cell.
     - ``tests/baseline_cli.rs`` (``the_committed_baseline_records_each_corners_own_files``: every row's card and OSDI hash is that of the file it names, and the three corners differ)
   * - B6
     - A header error in a table that starts with a ``#`` line was reported on line 1, because the CSV reader gives the line where the skipped comment began.
     - minor
     - The header's line is counted from the comment lines.
     - ``table::reading::a_wrong_header_or_repeated_key_fails``
   * - B7
     - With the keeper-length fault planted, the diff named ``undetermined: netlist, bench`` for every moved DHLx1 entry, though the kit netlist was the same. The row's ``netlist_sha`` was the hash of the subcircuit after the bench had built its cell from it, so a bench change to the devices read as a netlist change. Found by the first run of the fault.
     - minor
     - ``netlist_sha`` is the hash of the subcircuit as read from the netlist, taken before the bench uses it. The same run then named ``bench`` alone. No committed value changed: for the unpatched program both hashes are the same.
     - the fault ``keeper_length`` of ``signoff run`` and its run on a patched copy of commit ecb8d79; ``tests/baseline_cli.rs`` (``the_committed_baseline_records_each_corners_own_files``: every row's netlist hash is that of its cell as read from the kit netlist)
   * - B8
     - With ageing built, the first full run had 16 failed ngspice runs when it was stopped about halfway, every one an aged deck with no operating point: ngspice's Newton iteration ran into NaN at every node, through gmin and source stepping, although every fresh deck passed and each aged device alone converged. Of the first four failed decks, ``noopiter`` ran three and the KLU solver two. Whether a deck failed turned on digits: DFFLQx4 slave SH held 1 at tt, aged, failed with ``dvtshift`` 0.0506666 and passed with 0.05 and 0.051. More Newton iterations (800, 1000) and gmin steps did not help. Starting the transient from the switch-level levels without an operating point (``uic``) ran every deck, but moved fresh Qcrit by up to +4.1% (DFFHQNx1 master MS held 1), because nodes that the switch-level model leaves floating started at a guessed level instead of their leakage level.
     - serious
     - The operating point is solved with the switch-level levels held (``.ic`` without ``uic``), and every other node, floating ones too, is solved by it. ``itl1=400`` went, since it is no longer needed. The six failing decks passed, the full run of 252 entries at three corners had no failed run, and all 126 fresh values stayed within their bracket of the earlier baseline (−0.375% to +0.375%).
     - the full runs of ``moat-watch run`` in ``doc/budget.md``; ``tests/reference.rs`` (all 126 fresh reference runs)
   * - B9
     - A baseline recorded its card, netlist and OSDI paths absolute, under the kit root of the machine that wrote it. With the kit under another root a run still gave ``moved = 0``, but a restore rerun could not find the recorded file, so a two-cause move read undetermined.
     - minor
     - A path under ``$PDK_ROOT`` or ``$FLOW_HOME`` is written in that form and expanded on reading, the longer root winning; other paths stay absolute. The baseline was rewritten by ``moat-watch baseline``.
     - ``table::tests::paths_under_a_root_are_written_in_its_name``, ``tests/diff_causes.rs`` (``card_edit_with_template_edit_restores_the_card``: the kit card recorded under one link to the kit is restored under another, and names ``model``), ``tests/baseline_cli.rs`` (``the_committed_baseline_records_each_corners_own_files`` reads every kit path in ``$PDK_ROOT`` form)
   * - B10
     - Two one-line mutations of ``src/search.rs`` passed every test: ``l >= s.ceiling`` as ``l > s.ceiling``, because no test let the last allowed expansion land on the ceiling, and the collision band measured against the smaller charge, because the edge test stood 1e-5 from the band edge.
     - minor
     - Cases at both edges. Each of the three mutations (either ceiling comparison, and ``min`` for ``max``) was applied to a copy of the file, and each failed its new test.
     - ``search::tests::ceiling_reached_on_the_last_expansion_settles_the_polarity`` (on the lattice: the seventh doubling is held to the ceiling point), ``search::tests::collision_band_just_inside_and_past``
   * - B11
     - ``tests/baseline_cli.rs`` ran ``moat-watch run`` with the default cache, so a test run left cache entries in the project's ``build/cache`` that a later run of the same checkout read.
     - minor
     - Every test that runs the binary gives it a cache folder of its own, and the tests that stop before any simulation check that none was made.
     - ``tests/baseline_cli.rs``
   * - B12
     - ``src/setup.rs`` imported from ``run.rs``, ``report.rs`` and ``rerun.rs``, and each of them imported the cell-name helper back from ``setup.rs``.
     - minor
     - The helper moved to the netlist reader, which owns cell names. No source file imports from one that imports it back, read from every ``crate::`` path outside the test modules.
     - none; the change is the moved function ``netlist::short_name``
   * - B13
     - A run of fresh entries alone against a baseline with aged rows listed every aged row as removed, so ``moved`` counted them. Found by ``an_extrapolated_corner_runs_and_is_marked`` once the baseline held aged rows.
     - minor
     - The diff compares only the ages that the run covered, as it does for cells and corners; ``moat-watch diff`` takes them from ``run.toml`` beside the new table.
     - ``diff::tests::ages_outside_the_scope_are_not_compared``, ``tests/baseline_cli.rs`` (``an_extrapolated_corner_runs_and_is_marked``)
   * - B14
     - ``signoff/pending`` had no row for spread studies on Slurm, which is not built. Found by comparing it with the locked pending list.
     - minor
     - The row ``unbuilt:next:spread_shards`` stands there.
     - the pending list that ``signoff lock`` and ``signoff run`` read

   * - B15
     - A warm start above the ceiling divided by 0.88 ran its lower warm point above the ceiling, and a search could then report a converged Qcrit above it. Found by the spread's miss test with a 0.75 fC ceiling: DHLx1 net088 held 1, warm from 0.878 fC, ran 0.773 fC and gave 0.758 fC.
     - minor
     - Both warm points are held to the ceiling, and when both sit on it the ceiling is run once. No baseline entry lies near the 10 fC ceiling, so no table value changed.
     - ``search::tests::a_warm_start_past_the_ceiling_never_runs_above_it``, ``tests/variation.rs`` (``an_entry_with_an_unconverged_sample_is_a_miss_and_never_averaged``)

   * - B16
     - A numerical failure of ngspice at one charge fails the whole search of a sample. In a full spread warm from the baseline's values, SDFHx1 slave SS held 1 at tt, aged, sample 5 ran 2.32223 fC and ngspice stopped with "Timestep too small" 2.5 ps after the strike; runs of the same deck at 2.0 and 2.6 fC finish.
     - minor
     - No fix: a failed run is never given a value, and the entry goes to ``spread_misses.csv`` as failed with its cell's least row left out. The committed spread, warm from the run's table, did not meet the case. An entry whose search passes such a charge stays out until it runs clean.
     - ``tests/variation.rs`` (``a_sample_run_that_ngspice_cannot_finish_fails_and_gives_no_value`` runs the deck at 2.32223 fC and expects the failure under the batch engine, while the shared engine's fork finishes it. The lattice search of the sample runs no such charge, so the test runs that charge on its own and then checks that the lattice search converges on the same pair under both engines, 1.20417 to 1.21281 fC)
   * - B17
     - ``ngSpice_nospiceinit``, called before ``ngSpice_Init`` as the header of the shared-library interface says, crashed ngspice 45 with a segmentation fault, so the first worker died as it started.
     - serious
     - The worker does not call it. It starts in its pool worker's run folder, whose ``.spiceinit`` loads the device model and sets one thread, as for ``ngspice -b``.
     - every test of ``tests/engine.rs``, whose decks need the model that ``.spiceinit`` loads
   * - B18
     - A paused run evaluates the deck's ``.measure`` lines when ``run`` returns at the pause, where each fails out of its interval, and ``resume`` does not evaluate them again, so a fork returned no measures.
     - serious
     - The worker loads the base deck without its ``.measure`` lines, and each fork runs the search deck's measures as ``meas`` commands after it resumes to the window end. ngspice prints them as it prints ``.measure`` results, so the pool parses the fork's text with the parser of ``ngspice -b`` logs.
     - ``measure::tests::measures_leave_the_deck_as_commands``; ``tests/engine.rs`` (``engines_agree_outside_the_final_brackets``)
   * - B19
     - The base deck of a fork took its struck node from the entry, not from the search deck's own strike. With the planted wrong-node fault the search decks, and so the cache keys and the playback decks, struck the partner node while every fork struck the entry's own node: the CI pass of commit 83ad34f found the correct values (MH held 0 at tt, 0.70047 fC), all 8 entries then missed playback, and the fault's command printed no moved row, so ``signoff run`` failed the faults check.
     - serious
     - The base deck and the strike amplitude are made from the search deck's own strike (node, time, rise and fall times, charge and polarity), so a fork runs the deck that keys the cache, with only the charge and polarity changed.
     - ``tests/engine.rs`` (``a_fork_runs_the_search_deck_at_its_own_charge``: the base equals the search deck rendered at the base charge in the sink polarity, for both polarities of all four entries of DHLx1); the ``wrong_storage_node`` fault in ``signoff run``
   * - B20
     - CI's check for ``libngspice.so`` piped ``ldconfig -p`` into ``grep -q`` under ``pipefail``. grep stops at the first match, ldconfig then dies on the cut pipe, and the check failed a clean pass of commit d8e6710 although the library is there. The version lines of the install step had the same pattern with shorter output.
     - minor
     - ``.ci/run`` reads each command's whole output into a variable first, then searches it.
     - every CI pass from commit 4f7132f on, which runs the check from the install step
   * - B21
     - Under the shared engine the decks and tables recorded the version of ``ngspice`` on PATH, but the runs were made by ``libngspice.so``, which ``--ngspice-library`` or the system loader may give in another version. The diff would then name no ``ngspice`` cause for a move that the library made.
     - serious
     - Each worker prints the library's version with ``version -s`` when it starts, and the pool stops before any simulation unless it equals the version of ``ngspice`` on PATH. Found on a last read of the change, not by a run.
     - ``tests/engine.rs`` (``a_library_of_another_version_than_the_recorded_ngspice_fails``), ``measure::tests::version_line_of_the_program_and_the_library``
   * - B22
     - ``src/pool.rs`` took the measure split from ``src/worker.rs``, and ``src/worker.rs`` took the version reader from ``src/pool.rs``, a new import circle.
     - minor
     - Both functions moved to the measure parser, which reads ngspice's text. No source file imports from one that imports it back, read from every ``crate::`` path outside the test modules.
     - none; the change is the moved functions ``measure::split_measures`` and ``measure::version_line``
   * - B23
     - Four one-line mutations of the newer source passed every test: the age name limit as ``>=``, the seed check as ``seed <= 0``, the printed shift of ``spread_diff.txt`` with ``new + old``, and the widened agreement bracket with ``>`` at its low end. No test read the least row's shift and limit in ``diff.txt``, or a limit set by a bracket.
     - minor
     - A case on each side of every limit and a hand calculation of both printed columns. Each of nine mutations (the four above, the limit of each diff read against the new value, the shift of ``diff.txt``, and the high end of the bracket) was applied to a copy, and each failed a new test there.
     - ``nbti::tests::broken_ageing_files_name_file_and_line`` (``name_long.toml``, 16 and 17 characters), ``variation::tests::seed_zero_is_accepted_and_minus_one_refused``, ``spread::tests::a_moved_row_prints_shift_and_limit_in_percent``, ``diff::tests::a_moved_least_value_reads_shift_and_limit``, ``agreement::tests::differing_outcome_exactly_at_either_widened_end``
   * - B24
     - The library's ``Setup`` and ``Pool`` ran the batch engine while ``moat-watch`` ran the shared one, so the second method and the other library tests checked an engine that you do not run.
     - minor
     - The library's default engine is the command line's. Its workers are the ``moat-watch`` program, found beside a test program where cargo builds it. Only the tests that compare the engines, and the playback command, name the batch engine. Found on the way: the sample of B16 converges under the shared engine, whose fork finishes the charge that ``ngspice -b`` can't, so its test runs both engines.
     - ``engine::tests::the_default_engine_is_the_command_line_default``, ``engine::tests::worker_program_is_this_one_or_found_beside_or_above``; ``tests/second_method.rs`` on the shared engine (figures in the guide, section "Monte Carlo spread")
   * - B25
     - ``src/run.rs`` held the entries, the stimulus levels, the stress set, the deck of an entry, its runs and the supply rule in 1,100 lines, and every walk through the characterisation came back to it.
     - minor
     - One room per step: ``cell.rs``, ``stimulus.rs``, ``stress.rs``, ``entry_deck.rs``, ``oracle.rs``, ``supply.rs``, and ``run.rs`` for the run over corners and ages. No deck text changed. The three planted faults that patched ``run.rs`` patch the rooms that now hold their lines.
     - ``moat-watch run --jobs 5`` of commit ae7bd5d from the cache that the same command of commit 313aac9 filled: 0 runs simulated, 2,523 from the cache, 504 playback runs, every deck file and every column of ``table.csv``, ``least.csv``, ``supply.csv`` and ``misses.csv`` the same but ``bench_sha``; the three faults in CI's ``signoff run``

   * - B26
     - ``moat-watch run --no-baseline`` said that every search starts cold, but an aged entry started warm from the fresh Qcrit of the same run, so a baseline made that way would have aged values that no cold search with the probe had checked.
     - minor
     - With no baseline, every search starts cold, aged ones too. With a baseline, an aged entry that it lacks still starts from the fresh Qcrit.
     - ``run::tests::an_aged_search_starts_from_its_baseline_else_the_fresh_value_and_cold_without_a_baseline``; the cold run that made the committed baseline (``doc/budget.md``, "Charge lattice")

   * - B27
     - Of 40 one-line mutations of the lattice search, the supply rule and ``digits_changed``, 13 passed every unit test. Nine could change what a search runs or returns: the nearer lattice point above a playback point left out of the clearance, the memo of outcomes skipped or never filled, the cold start above a ceiling below 0.1 fC, a warm step down of ``h - step + 1``, bisection on the upper middle, the probe stopping short of half of ``lo``, an undecided reason given for a decided check, and the raised run's window left undoubled. A tie between the polarities was caught only by chance. The other four change nothing a search runs or returns: the two correction loops of ``index_below`` reach the same point from the floor or the ceiling, no whole step count lands exactly on the resolution or clearance limit, and a ceiling point already settled is taken from the memo.
     - minor
     - A case for each of the nine and for the tie. Each mutation was applied with its file restored afterwards, on a copy of the tree, and each of the nine failed its new test there.
     - ``search::tests::lattice_constant_refused_when_the_nearest_point_lies_above_a_playback_point``, ``..._a_probe_point_on_a_doubling_point_runs_once``, ``..._a_ceiling_below_the_cold_start_holds_the_start``, ``..._a_warm_search_steps_down_by_one_two_and_four``, ``..._bisection_takes_the_lower_middle_of_an_odd_span``, ``..._the_probe_reaches_half_the_charge_when_the_stride_divides_the_doubling``, ``..._a_tie_between_polarities_keeps_the_first``, ``supply::tests::a_decided_check_gives_no_undecided_reason``, ``..._the_raised_run_doubles_its_window``

.. list-table:: Review of the next release's plan
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A sign-off spread row with ``samples = 8`` makes signoff write each sample's header with the kit's mismatch models, and for ASAP7 it stops with "this kit has no mismatch models", so no point runs. Its seeds would also miss every cached run of CI's spread.
     - serious
     - The bench ``spread`` is a plain command bench, ``moat-watch check --spread``, on DHLx1 at tt with the samples and seed of ``config/variation.toml``. CI's ``moat-watch spread --cells DHLx1 --corners tt`` runs the same decks first, so the bench takes every search run from the cache. The locked rows ``spread_*`` judge its figures.
     - the ``spread_*`` rows of ``signoff run``; ``tests/variation.rs`` (``one_and_four_workers_write_the_same_spread``: the second spread simulates only its 8 playback runs)
   * - D2
     - One fin taken as the device width makes ``sigma_Vth`` of DHLx1's three-fin devices sqrt(3) too large in both the Monte Carlo and the linear estimate, so their ratio stays near 1 and the second method passes. The design's first figure of 70.5 nm per fin held only at tt.
     - serious
     - The fin width ``2 hfin + tfin`` is read from each corner's card, times ``nfin``. A hand calculation of ``sigma_Vth`` for one-fin and three-fin devices of DHLx1 at tt, ff and ss (70.5, 75 and 66 nm) must match the written ``delvtrand`` to 0.1%. The second method keeps checking the sampling and statistics, with 32 samples and a 40% bound.
     - ``tests/variation.rs`` (``written_delvtrand_matches_the_hand_calculation_at_every_corner``), ``tests/second_method.rs``, ``variation::tests::sigma_is_the_area_term``
   * - D3
     - An engine outcome test that excludes only 0.2% around Qcrit would fail a correct engine about half the time over 14 entries.
     - serious
     - Outcomes are compared outside both engines' final brackets, each widened by 0.2% of Qcrit; the brackets must overlap and the delivered charges agree within 0.1%. A charge inside a bracket that falls differently is listed, not failed. The rules are ``src/agreement.rs``, with a case just past each limit.
     - ``tests/engine.rs`` (``engines_agree_outside_the_final_brackets``: the 14 entries of DHLx1 and DFFHQNx1 at tt, fresh and at 10y), ``agreement::tests``
   * - D4
     - The budget of the next release took 0.51 to 0.56 s a run, but the two-core pass of commit 827259a made its runs at 0.91 s, so the budget had no margin.
     - serious
     - Every estimate takes 0.9 s a run, and the two-core pass of each issue is recorded in ``doc/budget.md``. The spread's CI sample adds its own step there.
     - ``doc/budget.md``
   * - D5
     - A fork at the strike would return nothing from before it, but the pre-strike check and an aged entry's stress set need node voltages there.
     - serious
     - The fork at zero charge takes the reference deck's own measures, which include every node that a PMOS gate or channel touches and the judged nodes, 1 ps before the strike, and the cache keeps them with the result; the pre-strike check and the stress set read them, as under the batch engine. They are read in the fork at the deck's measure time, 1 ps after the pause, not in the paused parent: the source gives no current there in any fork, and the two engines then share one set of measure lines and one parser.
     - ``tests/engine.rs`` (``engines_agree_outside_the_final_brackets`` requires the same stress set from both engines for every aged entry; ``pre_strike_check_fails_a_stimulus_that_sets_the_other_state`` under both engines)

.. list-table:: Review of the charge lattice and the other storage cells
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - With every cell of the flavour in the signoff configuration, CI would pass 60 minutes: the bench ``qcrit`` would search the new cells at ff and ss and at every age from scratch, and the charge-unit and least-reduction faults would replay it, 504 playback runs each for the first-release matrix alone.
     - serious
     - The charge-unit and least-reduction faults are judged by the one-cell command of the other faults, ``moat-watch run --cells DHLx1 --corners tt``, which both change (every value scaled, and the least rows of DHLx1). The signoff configuration lists only the CI sample: the six cells of the first release in the bench ``qcrit``, and DFFHQx4, SDFLx1, DFFASRHQNx1 and ICGx2p67DC in the bench ``cells`` at tt, which CI characterises fresh and aged before sign-off (N1).
     - the faults of ``signoff run`` and their runs on patched copies (last table); the two-core passes in ``doc/budget.md``, "Charge lattice" and "The kit's other storage cells"
   * - E2
     - The diode-connected pairs of the five DC clock gates (net0175 and net0212 of ICGx2p67DC) read as storage pairs, and the finder stops on all five.
     - serious
     - A node drives another only through a pull-up and a pull-down path of the other that each hold a device gated by it, and a device whose gate is tied to its own drain or source counts for neither. net0175 has no pull-down path and net0212 no pull-up path, so the finder rejects the pair and names why; likewise net0162 with net0207.
     - ``diode_connected_pairs_are_no_storage_pairs`` (both pairs of each of the five DC clock gates in three flavours rejected with their reasons, no pair rejected in the other 28 cells), ``finder::tests::a_node_drives_another_through_both_rails`` (each one-sided direction in both orders, a diode alone, a pair of inverters kept), ``finder_matches_the_table`` (99 cells)
   * - E3
     - The NAND keepers of DFFASRHQNx1 leave no storing clock level, because the finder does not evaluate SETn and RESETn at their held levels.
     - serious
     - The pins of the Liberty's ``preset`` and ``clear`` are held at the level that keeps each inactive in every deck (SETn and RESETn high), as the scan enable is held low. The finder sets those levels with the clock chain at each clock level and drops every pull path that a device holds off at both, before it pairs nodes and classifies paths. MH's path through MM11 (RESETn) and SH's through MM16 (SETn) drop out; the master stores at CLK = 1 and the slave at CLK = 0.
     - ``set_and_reset_held_inactive_give_the_flop_its_storing_levels`` (held: master 1, slave 0; unheld: the review's message; each pin held active: no two latches), ``finder::tests::paths_off_at_held_levels_drop_out``, ``set_and_reset_are_held_high_in_every_deck_and_never_struck``
   * - E4
     - The supply rule counted a deviation only where the higher supply's upper bracket end lay below the nominal lower end, so a fall of up to one bracket went uncounted although one charge proved it.
     - serious
     - A flip of the supply run at ``lo``, which stayed intact at the nominal supply, is a deviation. The search at the higher supply is still made, only to write both pairs to ``diff.txt`` and ``supply.csv``.
     - ``supply::tests::a_raised_bracket_one_point_lower_counts_one_deviation`` (higher-supply pair ``q_k-1``, ``q_k``: one deviation; the nominal pair: none), ``supply::tests::a_raised_qcrit_in_both_orders``, ``supply::tests::a_run_undecided_on_every_window_counts_and_says_so``
   * - E5
     - A cold search that expanded by 1, 2, 4 ... lattice steps could jump over a flip band from 0.70 to 0.95 fC and commit the upper flip at 1.30 fC, 85% too high.
     - serious
     - A cold search doubles the charge, 97 points at a time, and then runs every 7th point below ``lo`` down to half of ``lo``; a flip there makes it unconverged with the charge named. A warm pair flipped below and intact above is unconverged too.
     - ``search::tests::a_flip_band_is_found_cold_and_warm_from_inside_or_below``, ``search::tests::the_cold_probe_finds_a_band_that_the_doubling_skipped``, ``search::tests::a_warm_pair_flipped_below_and_intact_above_is_unconverged``
   * - E6
     - Found by reasoning on the built probe: a flip band narrower than the probe's stride of 7 points (about 5%) that the doubling also misses passes unseen. With a band of 0.710 to 0.740 fC and a second flip above 1.30 fC, the doubling runs 0.398 and 0.796 fC and the probe 0.746 and 0.7096 fC, and the cold search reports 1.298 fC.
     - minor
     - No fix: a probe at every point would cost about 97 runs per cold entry. The case stays in as a listed miss, and ``signoff/pending`` names it in the row ``miss:search:a_band_narrower_than_the_probe_stride_is_found_cold`` with its measured error (K3).
     - ``search::tests::a_band_narrower_than_the_probe_stride_is_found_cold``, ignored as a listed miss; it fails when run with ``--ignored``
   * - E7
     - Found by reasoning: a warm search checks only its own pair, so a run warm from a baseline value above a flip band climbs to the upper flip again and never sees the band.
     - minor
     - No fix in the warm search, which trusts the band of its baseline. The committed baseline is made by a cold run with the probe, ``moat-watch run --no-baseline``, and the guide says so.
     - ``search::tests::a_warm_start_in_the_hold_between_the_bands_finds_the_upper_flip``

.. list-table:: L and SL flavours
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The L and SL netlists might not share the R netlist's topology, which the finder table was written from. Compared by reading: in ``asap7sc7p5t_28_L.cdl`` and ``asap7sc7p5t_28_SL.cdl`` every one of the 209 subcircuits holds the same ports, devices, nets, fins and lengths as in ``asap7sc7p5t_28_R.cdl``, with ``lvt`` or ``slvt`` in place of ``rvt`` in the model names.
     - minor
     - None needed: one table of latches holds all 18 cells, and the test compares every device of the six cells across the flavours.
     - ``tests/finder_table.rs`` (``finder_matches_the_table``, 18 cells; ``a_flavour_changes_only_the_device_models``; ``switch_joined_nodes_of_storing_latches`` and ``clock_gate_latch_is_named_enable_latch`` in each flavour)
   * - G2
     - The table keyed an entry by its short cell name, so DHLx1 of R and of L were one key: a run of both would have written two rows of one key, and a diff would have compared L with the R baseline.
     - serious
     - A ``flavour`` column in ``table.csv``, ``least.csv``, ``misses.csv``, ``supply.csv``, ``spread.csv`` and their baselines; the entry key, the least group, the diff's scope and the baseline's coverage (full kit names in ``run.toml``) all hold the flavour, and deck names carry it (``tt_DHLx1_L_latch_MH_h0.sp``).
     - ``diff::tests::a_flavour_is_compared_only_with_itself``, ``table::tests::least_is_kept_per_flavour_in_either_order``, ``baseline::tests::a_run_of_one_flavour_keeps_the_other_flavours_rows``
   * - G3
     - Ageing read one PMOS model for all cells and refused cells with several (``ageing copies one``), so a run of three flavours stopped before any simulation.
     - serious
     - The setup reads each cell's own PMOS model at every corner and measures the shift of each age on it; a cell ages with the copy of its own model (``pmos_lvt_nbti_10y``), and a cell whose model has no ages fails its aged entries, naming the model.
     - ``tests/ageing.rs`` (``aged_pmos_carries_less_current_at_full_gate_drive`` for ``pmos_rvt``, ``pmos_lvt`` and ``pmos_slvt``), ``tests/cache.rs`` (``check_renders_the_decks_that_run_renders``, each flavour's aged decks from its own model)
   * - G4
     - A run of L took its supply, temperature and units from the RVT headers; an LVT header that differed would have gone unnoticed.
     - serious
     - Each kit corner reads the header of every selected flavour, and one that differs in ``nom_voltage``, ``nom_temperature``, ``time_unit`` or ``current_unit`` stops the run, naming both files.
     - ``kit::tests::a_header_that_differs_between_flavours_names_both_files`` (each field, both orders), ``kit::tests::every_flavour_gives_each_kit_corner_the_same_header``
   * - G5
     - Once ``config/cells.toml`` listed three flavours, the fault command ``moat-watch run --cells DHLx1 --corners tt`` and CI's spread ran every flavour: the faults would have run three times the searches, and the spread would have looked for L and SL nominal values in the R run's table.
     - serious
     - The fault commands and CI's spread name ``--flavours R``, so they judge the same entries as before; CI characterises the L and SL sample into ``build/qcrit-flavours``.
     - ``signoff run signoff/moat-watch.toml`` (faults 5 of 5) and the CI spread step
   * - G6
     - The figures of a run of several flavours summed ``entries_DHLx1`` over the flavours and took ``least_fc_DHLx1`` as the least of all of them.
     - minor
     - A run of several flavours names each cell's figures with the flavour (``entries_DHLx1_L``); a run of one, as every sign-off bench is, keeps the short names of the locked rows.
     - ``report::tests::figures_of_several_flavours_name_the_flavour``
   * - G7
     - A ``cells.toml`` of full kit names (``DHLx1_ASAP7_75t_R``) named its flavour twice, and ``--cells DHLx1_ASAP7_75t_L`` would have picked a flavour the selection did not hold.
     - minor
     - The cell list takes short names and a ``flavours`` list, R when it is absent; a full name in either place stops the run with a message that says how to give it.
     - ``config::tests::broken_cell_lists_name_file_and_line``, ``setup::tests::a_cell_is_selected_by_short_name_and_a_full_name_is_refused``, ``tests/cli.rs`` (``unknown_cell_flavour_or_corner_stops_before_any_simulation``)

   * - G8
     - Of 37 one-line mutations of the new flavour code, each made on a copy of commit 5afce5b and run against the library tests, 17 survived. Twelve could change what you see: a suffix such as ``_LVT`` taken as L, a cooler LVT header let through, a wrong short name in the refusal of a flavoured cell, the check across flavours skipped past the second header, the refusal's files in the wrong order, figures of a one-flavour run named with the flavour, an unrun L cell left without its zero, every cell aged with the first PMOS model's shift, the later of two equal entries named as the least, an L miss not excusing the L least value, and a spread diff that ignored the flavour or the age.
     - serious
     - A test for each of the twelve; applied again one at a time to a copy of the working tree, every one of them fails the library tests. The check across flavours is now ``kit::agreed_header``, which the setup calls with every flavour's header. Of the other five, three fail an integration test (the dry run of ``tests/ageing.rs`` and the deck test of ``tests/cache.rs``), and two change nothing for any kit name (``split_once`` for ``rsplit_once`` on a name with one ``_ASAP7_75t_``, and a prefix match that the code does not make).
     - ``flavour::tests::a_cell_name_gives_its_flavour``, ``kit::tests::a_header_that_differs_between_flavours_names_both_files`` (both orders of every field), ``kit::tests::the_agreed_header_is_the_first_and_a_later_one_that_differs_stops_it``, ``config::tests::broken_cell_lists_name_file_and_line``, ``report::tests::figures_of_several_flavours_name_the_flavour``, ``stress::tests::each_cell_takes_the_ages_of_its_own_pmos_model``, ``table::tests::of_equal_values_the_first_row_keeps_the_least``, ``diff::tests::a_flavour_is_compared_only_with_itself``, ``spread::tests::a_spread_covers_its_own_cells_flavours_corners_and_ages``

.. list-table:: Repairs of the fifth review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - An import circle of eight files came back with the charge lattice, after B22 had removed the last one: ``search.rs`` took the playback points from ``playback.rs``, which took the search result from ``search.rs``, and ``netlist.rs`` took ``sha256_hex`` from ``deck.rs``, which takes ``Polarity`` from ``search.rs``; ``config.rs``, ``flavour.rs``, ``pool.rs`` and ``cache.rs`` closed the ring. B22 was checked by a script that nobody ran again.
     - minor
     - The playback points and their clearance moved to ``search.rs``, beside the lattice that must stay clear of them, and the digests of text and files to ``src/digest.rs``, below both the deck and the netlist. A test now reads every ``crate::`` path of ``src/`` outside the items marked ``#[cfg(test)]``, with comments, strings and character literals blanked, and fails on a cycle of any length, naming its files in order. A path that names no module of ``src/lib.rs``, or that can't be read, fails it too. On a copy of the tree with ``netlist.rs`` taking ``sha256_hex`` from ``deck.rs`` again it failed with ``src/flavour.rs -> src/netlist.rs -> src/deck.rs -> src/config.rs -> src/flavour.rs``, and with ``search.rs`` taking its playback points from ``playback.rs`` with ``src/search.rs -> src/playback.rs -> src/deck.rs -> src/search.rs``.
     - ``tests/imports.rs`` (``the_source_tree_has_no_import_cycle``; the reader's own cases ``no_cycle_in_a_chain``, ``a_two_file_cycle_is_named_in_order``, ``a_three_file_cycle_through_a_group_is_named_in_order``, ``test_items_comments_and_strings_are_not_imports``, ``a_garbled_path_fails_naming_file_and_line``)
   * - K2
     - Two one-line mutants of a mutation draw survived every test and a DHLx1 run at tt: ``Lattice::new`` refusing ``steps >= 100_000`` in place of ``> 100_000``, and ``charge_error_pct`` refusing a zero-charge delivered charge ``> REFERENCE_CHARGE_LIMIT`` in place of ``>=``.
     - minor
     - A case at each edge. No lattice of 100,000 steps can be accepted: from 347 steps per doubling on, neighbouring points lie less than 0.2% apart, so every playback point lies within the 0.1% clearance of one; the case therefore requires that 100,000 steps pass the range and are refused by the clearance, and that 100,001 are refused as out of range. The reference case requires exactly 1e-6 fC, of either sign, to be refused, and the next float below it to be accepted. Each mutant was applied to a copy of the tree, and each failed its case there.
     - ``search::tests::lattice_constant_each_side_of_the_step_range``, ``oracle::tests::reference_charge_exactly_at_its_limit_is_refused``
   * - K3
     - The listed miss of E6 was ignored in the tests but missing from ``signoff/pending``, so the list that CI prints left it out.
     - minor
     - The row ``miss:search:a_band_narrower_than_the_probe_stride_is_found_cold`` names the case and its measured error: a band from 0.710 to 0.740 fC is reported as 1.298 fC. It stays until the case passes.
     - ``signoff/pending``, printed by every CI pass; ``signoff lock``
   * - K4
     - The lock gained the limits of the extracted view and of the strike-time window, which no part of the project builds yet.
     - minor
     - ``signoff/moat-watch-extracted.limits.toml`` and ``signoff/moat-watch-window.limits.toml`` are copied unchanged, and ``signoff/pending`` holds ``unbuilt:next:extracted_view`` and ``unbuilt:next:strike_window`` as the locked list words them. No configuration includes either file until its part is built.
     - ``signoff lock`` in every CI pass
   * - K5
     - The test step took 832 s of the 2,415 s two-core pass of commit 716cdd1, and the next parts add about 895 s (H5, J8). The two builds of patched programs in ``tests/diff_causes.rs`` compiled every crate of the program again, and several tests made cold searches or whole searches where warm ones or one run showed their case.
     - minor
     - Nothing was dropped; each change keeps every case and check. The patched builds start from a copy of the compiled crates of the test's own build, with their modification times, and compile moat-watch alone, unoptimised. The diff-cause base runs warm from the committed baseline and must repeat its DHLx1 rows (``moved = 0``), where it ran cold against an empty one. ``card_edit_with_template_edit_restores_the_card`` runs its old table on the kit corner tt, warm from the base, where it ran a corner ``tt_old`` of the same card, supply and temperature cold; its diff pairs ``tt_new=tt``. ``ageing_change_with_template_comment_restores_the_age`` runs both tables warm from the base, so the fresh searches come from the cache and each aged search starts from its fresh Qcrit, where both ran cold. The B16 case takes its stress set from one reference run of the sample, where it searched the fresh sample for it. The diff-cause, baseline, engine, lattice, reference, second-method and spread tests that run decks of other tests share one cache in cargo's scratch folder; the tests that count cached runs keep their own. Found on the way: ``a_nominal_entry_made_with_other_options_stops_the_spread`` left an empty ``build/cache`` in the project, and now takes a cache of its own.
     - ``doc/budget.md``, "Repairs of the fifth review": each test program's time on 2 cores before and after

.. list-table:: The kit's other storage cells
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - With all 27 cells in ``config/cells.toml``, CI's ``moat-watch run --flavours R`` would run 1,224 entries where it ran 252, and the test of every entry's reference run would make 1,836 reference runs where it made 378.
     - serious
     - ``.ci/run`` names its cells and corners: the six cells of the first release at every corner and age, and the sample DFFHQx4, SDFLx1, DFFASRHQNx1 and ICGx2p67DC at tt in a step of its own. The reference test holds the six cells in every flavour; in the full run that wrote the baseline, every search of the other cells starts with the same reference run, which fails the entry unless it stays intact.
     - the two-core pass in ``doc/budget.md``, "The kit's other storage cells"; ``ages_and_flavours_are_selected_by_name`` counts 4,212 entries with no selection and 68 for the sample
   * - N2
     - A run of 3,672 entries printed a line per finished entry with no count of the entries done or planned, so nothing told you how far a 45-minute run had come.
     - minor
     - Each line starts with the entry's number and the run's count, ``done 145/3672``.
     - ``second_run_takes_every_search_run_from_the_cache`` reads the lines 1/8 to 8/8
   * - N3
     - The new cells name their nets in more than one way (net15, net29, net32 and net37 in DFFHQNx2; net029 in DFFLQNx1; net29 in DHLx3; net30 in DLLx3), so a table copied from the cell each is like would have held the wrong pairs.
     - minor
     - The finder table was written by reading each netlist, with the nets as each names them, and the entries test renames nodes by those rows before it compares a cell with the cell it is like.
     - ``finder_matches_the_table`` (99 cells), ``a_wrong_row_fails``, ``entries_are_those_of_the_cell_each_is_like``, ``entries_of_unlike_cells_differ``

.. list-table:: The set and reset flop and the DC clock gates
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The kit's Liberty names DFFASRHQNx1's pins SETN and RESETN, the netlist SETn and RESETn, so a deck that drove the Liberty's names would leave both pins floating and the finder would find no port to hold.
     - serious
     - A Liberty pin with no port of its exact name takes the one port whose name differs only in case; none, or more than one, stops the run with the pin and the ports named.
     - ``kit::tests::pins_take_the_port_that_differs_only_in_case`` (case-only match, exact name first, no port, two ports), ``set_and_reset_are_held_high_in_every_deck_and_never_struck``
   * - P2
     - A Liberty ``clear`` or ``preset`` that is not one pin or its inverse (``!R & !S``), or names no input pin, has no single inactive level to hold.
     - minor
     - The reader stops with the cell, line and function named.
     - ``kit::tests::broken_cells_name_file_cell_and_line`` (TWOPINRESET, NORESETPIN; SETRESET reads an active-low ``preset`` and an active-high ``clear``)

.. list-table:: Repairs of the sixth review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - A one-line mutant of a mutation draw survived every test: the spread's ``charge_error_pct`` taken with ``.min`` over the samples in place of ``.max``. In the review's run of the mutant the spread of DHLx1 at tt printed 0.0000 in place of 0.0644, and the locked row ``spread_charge`` still passed.
     - serious
     - The tally of an entry's samples into values, problems and figures is the function ``spread::tally``, and a case holds two samples of unequal charge error and resolution in both orders, a worse figure of an earlier entry that must stay, and a failed and an unconverged sample counted apart. The mutant, applied to a copy of the working tree, fails the case.
     - ``spread::tests::charge_error_and_resolution_are_the_worst_over_samples_in_either_order``
   * - Q2
     - A mutant that took ``sigma_over_mean`` from the groups whose age is not ``fresh`` survived. In the review's run of it DHLx1 at tt printed the aged group's 0.07979 in place of the fresh 0.09541.
     - minor
     - Each cell's least rows and the spread of its fresh ones are taken by the function ``spread::cell_least``. A case holds a fresh and an aged group of unequal spread, the fresh one narrower and then wider, and requires the fresh group's ratio alone; it also names the flavour and corner where the spread holds several, and gives a missed group no row. The mutant fails the case.
     - ``spread::tests::sigma_over_mean_is_the_fresh_groups_in_either_order_of_spread``
   * - Q3
     - A mutant that filed the aged samples of a sample without a stress set under ``age: a - 1`` in place of ``a + 1`` survived, because no case ran a spread whose fresh sample's reference run failed.
     - minor
     - The aged searches of one sample are the function ``spread::aged_samples``, which takes the search as a closure. A case with two ages and no stress set requires each age to fail under its own index with the reason, nothing to be searched, and each outcome to be counted on the progress line; with a stress set, each age is searched with its own shift. The mutant fails the case.
     - ``spread::tests::a_sample_without_a_stress_set_fails_every_age_under_its_own_age``
   * - Q4
     - A mutant of the Liberty reader that ended a simple value at the next word of the same line (``>=`` in place of ``>``) survived, because no case held a value of two words on one line.
     - minor
     - A case reads ``a : b c ;``, a value that ends at its line without ``;`` and a second two-word value, each whole and on its own line. The mutant fails the case.
     - ``kit::tests::a_value_of_two_words_on_one_line_is_read_whole``
   * - Q5
     - A mutant that measured a word running to the end of the text as ``len + start`` in place of ``len - start`` survived, because no case held a Liberty that ends in a bare word with no newline.
     - minor
     - A case parses a header and a cell file cut short after a bare word, and each must fail with the file, the line and the word named, never with a panic. The mutant panics in the case.
     - ``kit::tests::a_liberty_that_ends_in_a_bare_word_names_the_line``
   * - Q6
     - ``moat-watch spread`` cleared its run folder, made its pool and cache folder and, for aged entries, ran its threshold decks before it compared the nominal table with its own inputs, so a table made with other inputs stopped the spread only after those runs.
     - minor
     - Every entry of the selection is checked against the nominal table at every age first. The aged rows' ageing hash comes from the NBTI settings and needs no run; their threshold shift, which the check does not compare, is written into them once the threshold runs are made. On the spread of commit 3682293 the case failed at its first selection with ``cache`` and ``runs`` made.
     - ``tests/variation.rs`` (``a_nominal_entry_made_with_other_options_stops_the_spread``: other options with fresh entries, other options with aged entries, and other NBTI settings in the aged rows alone; each stops with exit 2, no ``|Vth|`` line and no folder beside the nominal table)
   * - Q7
     - In the review's trial with ``maxstep_ps = 20`` the shared engine refused every entry of DHLx1 and DFFHQNx1 at tt with "the run did not pause between 598 and 600 ps, but at 600 ps", while the batch engine named the delivered charge and the max step. The program of commit 3682293 refused all four entries of DHLx1 at tt so here.
     - minor
     - The refusal gives the time step that reached the pause, and where that step is at least the 2 ps between the pause and the strike, it says that maxstep is too coarse for the shared engine and to give ``maxstep_ps`` below 2 or run with ``--engine batch``. A pause at the strike itself stays refused: accepting it was tried, and resumed from there ngspice 45 stopped each zero-charge fork of DHLx1 at tt with "Timestep too small". On the worker of commit 3682293 the command line case fails.
     - ``worker::tests::a_pause_must_lie_after_the_pause_time_and_before_the_strike`` (a pause just inside and just past each end), ``worker::tests::a_step_over_the_pause_names_the_max_step`` (a step of exactly 2 ps names it, one of 1.99 ps does not), ``tests/cli.rs`` (``a_max_step_of_20_ps_is_named_by_either_engine``, both engines)
   * - Q8
     - With ``maxstep_ps = 2`` both engines wrote all four entries of DHLx1 at tt, and the least value differs by one lattice step (shared 0.70711, batch 0.70208 fC).
     - minor
     - None needed: the engines are held to outcomes, not digits, and a coarser step widens their difference. The guide records the four entries of both engines beside the engines' agreement and tells you to compare a changed max step under one engine.
     - the two runs named in the guide, section "What the engine changes"
   * - Q9
     - Found while Q7 was repaired: with ``maxstep_ps = 20`` some entries fail with ngspice's "Timestep too small", which does not name the max step. Under the batch engine that is DHLx1 net088 held 0 at tt, at 1.03638 fC in the source polarity, and eight of the ten entries of DFFHQNx1 at tt; under the shared engine, three slave entries of DFFHQNx1, one in a fork and two in the run to the pause.
     - minor
     - None: ngspice gives that message for other causes too (with ``abstol = 1e-15`` every reference run of DHLx1 stops with it), so the bench can't name the max step as its cause. Each such entry fails with its deck and log kept and no value, and the guide says which entries name the max step under each engine.
     - the run named in the guide, section "What the engine changes"

.. list-table:: Extracted view and kit check
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - J1
     - The kit check as "moat-watch architecture", section "Extracted netlists and the kit's timing tables", first stood read the wrong table point for three of the six cells: DFFLQx4's third load is 11.52 fF, so a fixed position compared a delay at 2.88 fF with the table at 11.52 fF. ICGx3's GCLK has two ``combinational_fall`` groups with ``when`` ahead of its unconditional group.
     - serious
     - The point is found by value (20 ps, 2.88 fF) in each table's own indices in its template's order, and a value off the grid is an error. The group whose ``when`` holds at the stimulus is taken, else the unconditional one; no match or two is an error.
     - ``liberty_tables::tests::kit_tables_give_the_values_of_the_file_at_20_ps_and_2p88_ff`` (DFFHQNx1 QN 64.6866 ps at the third load, DFFLQx4 Q 79.3378 ps at the first, ICGx3 GCLK 22.7699 and 22.9026 ps), ``a_table_is_read_in_its_template_order_and_a_load_off_its_grid_fails``, ``the_group_whose_when_holds_is_taken_and_two_that_hold_fail``, ``kit_check::tests::a_load_off_the_grid_names_the_arc``, ``two_groups_whose_when_holds_name_the_arc``
   * - J2
     - The kit decks of the first draft of that section had no operating-point start, and DFFHQNx1's rising QN arc at ff found no operating point in either view.
     - serious
     - Kit decks start from the switch-level levels as ``.ic``, with scan enable low and scan input the inverse of the data, and an arc that still fails is an error that names it.
     - CI's step ``kit`` (``moat-watch kit``): every arc edge of the six cells in both views at tt, ff and ss, 96 runs, none failed on commit 48a50d2; ``kit_check::tests::an_output_that_never_crosses_names_the_arc``
   * - J3
     - The specification bounds the median delay error against the kit's tables at 25% for plain netlists, and the plain netlists lie well below the tables.
     - serious
     - The plain median is recorded (stretch row ``kit_median_plain``) and gates nothing, because the specification's kit-table bounds are written for timing models and the project writes none. The extracted view carries the 10% gate at every corner. The guide states the plain figure beside the plain-view Qcrit. Measured here, the plain median is 36.5% to 39.3% per corner (the probes behind that section said 43.8%), within a doubled bound, so the reason for not gating is the first one alone.
     - locked rows ``kit_median_extracted`` and ``kit_median_plain``; guide, sections "Kit check" and "Results"
   * - J4
     - A strike terminal chosen by polarity would strike an NMOS terminal in the shared engine's forks and a PMOS terminal in the deck text and playback.
     - minor
     - One terminal per net for both polarities: most fins, NMOS first, lowest device number.
     - ``layout::tests::strike_terminal_takes_the_most_fins_in_either_file_order``, ``dhlx1_mh_is_net_8`` (MH struck at ``N_M3_d``)
   * - J5
     - The scan multiplexer's stack nodes ``noxref_15``, ``noxref_17`` and ``noxref_21`` of the SDFH and SDFL cells have no RC subcircuit.
     - minor
     - A device terminal that no RC instance names is a net of its own name.
     - ``sdfhx1_noxref_nets_are_nets_of_their_own``, ``layout::tests::terminals_are_the_instance_ports_or_the_bare_name``
   * - J6
     - ICGx3's two identical stacks on CLK and MH match either way, in all three flavours.
     - minor
     - The first solution in device-number order is taken, and every solution must name the storage nets alike.
     - ``icgx3_solutions_give_the_same_storage_names`` (two solutions in each flavour)
   * - J7
     - The first draft of that section drove the kit decks' input with a linear ramp, where the Liberty gives the normalized driver waveform ``PreDriver20.5``.
     - minor
     - The kit decks use that table as a PWL source, and a linear ramp only where a library defines none.
     - ``kit_tables_give_the_values_of_the_file_at_20_ps_and_2p88_ff`` (17 points of ``PreDriver20.5`` at 20 ps), ``kit_check::tests::a_good_liberty_plans_four_edges_with_a_linear_ramp``
   * - J8
     - The budget of that section for the extracted view was estimated from probes.
     - minor
     - Measured on this program: an extracted DHLx1 run at tt costs 1.67 times the plain one in CPU (median of three pairs), the cold extracted R study of the six cells took 740 s on 5 workers, and the kit check 96 runs.
     - ``doc/budget.md``, "Extracted view"
   * - J9
     - "moat-watch architecture", section "Extracted netlists and the kit's timing tables", says that the operating point of DHLx1 at tt fails with the three 1e-5 ohm resistors of the extraction. A deck of DHLx1 with them kept converged here, operating point and transient, with the same node voltages as with them shorted (MH 2.375e-7 against 2.377e-7 V).
     - minor
     - The resistors below 1 milliohm are still written as 0 V sources, an exact short, and the deck header counts them. No test claims that the shorts are what makes the deck converge.
     - ``layout::tests::resistors_either_side_of_a_milliohm``, ``extracted_dhlx1_runs_in_ngspice``
   * - J10
     - SDFLx1, SDFLx2 and SDFLx3 of every flavour do not match their plain graphs: the layout stacks the scan-in branch as VSS, SE, SI, where the plain netlist has VSS, SI, SE.
     - minor
     - None in this part, whose cells are the six of the first release. A run of those cells in the extracted view stops with the message that names the first unmatched device. The kit's other cells in the extracted view belong to a later part.
     - a scratch match of every cell of the three ``.sp`` files, made while the reader was built and not committed (180 of 208 cells match in each flavour)
   * - J11
     - The kit check's figures differ from the probes behind that section: the extracted median is 5.7% over all three corners (probes 4.3%), the worst +8.8% at ss (probes +8.0%), over 16 arc edges a corner (probes 17). A delay at a 0.2 ps step moved by up to 0.4% against 1 ps (plain ICGx3 fall at ff), where those probes measured 0.03%.
     - minor
     - None: the figures are measured and recorded, and the 10% gate holds at every corner with the worst corner at 7.45%. Nothing was tuned to the probes.
     - guide, section "Kit check"
   * - J12
     - The diff's entry column is 52 characters wide, and the label of an extracted net088 entry of DHLx1 is 54, so its row stands two characters out of line.
     - cosmetic
     - The column takes the width of its longest label, and never less than the 52 characters of before, so a diff of plain rows reads as it did.
     - ``diff::tests::a_label_past_the_column_widens_it_for_every_row``

.. list-table:: Review of the strike-time window, and findings made while it was built
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The pre-strike check failed near the edge for 11 entries per corner and age: the slave of DFFHQNx1, opaque until the master's window edge, held its power-up seed, the same for both held bits, so for master MH held 1 QN read 0.70 V against 0 V held; ICGx3's GCLK stays low until the clock rises.
     - serious
     - A window deck seeds every latch behind the one under test with the level it captures from the held bit by the end of the stimulus (``Stimulus::window_levels``), and a clock gate's output is left out of the check before the strike and judged at the window end (the deck's ``* expect`` line names it as ``unchecked``). The held-state decks are unchanged, so their cache keys stand.
     - ``every_entry_holds_its_state_before_the_strike_at_every_offset`` (the 42 entries of the six cells of R at tt, at -20, 0, +5 and +20 ps, 168 reference runs), ``playback::tests::a_window_deck_leaves_its_clock_gated_output_out_of_the_check_before_the_strike``; the full R study, in which no entry failed the check
   * - H2
     - Aged window times had no defined stress set; read at each strike time, DHLx1 MH held 0 at tt, 10y, would stress MM1, MM3, MM11 and MM13 at -5 ps against MM10, MM11 and MM12 in the held state.
     - serious
     - Every aged time of an entry takes the stress set of its fresh held-state zero-charge reference, derived once (``window::held_state_stress``), which refuses a window deck as its source.
     - ``aged_window_decks_of_dhlx1_take_the_held_state_stress_set`` (NMM10, NMM11 and NMM12 at -5, +6 and +100 ps)
   * - H3
     - An open window could escape the open rule: with fine and extension times before -20 ps the least of a curve that keeps falling moved off -20 ps.
     - serious
     - No time before -20 ps is run, the window is open where its least lies at -20 ps, and a least still at an end of the fine range after the second extension is a miss.
     - ``window::tests::a_curve_that_keeps_falling_towards_earlier_times_is_open``, ``a_minimum_at_minus_18_ps_is_not_open``, ``an_extension_towards_earlier_times_stops_at_minus_20_ps``, ``the_fine_range_is_extended_at_most_twice``
   * - H4
     - The cost per time was underestimated: near the edge neighbouring times lie 18 to 25 lattice steps apart.
     - minor
     - Fine times run outwards from the coarse least, the earlier side first, each warm from its inward neighbour's pair, else the coarse least's. The measured cost is in ``doc/budget.md``, "Strike-time window".
     - ``window::tests::the_fine_range_is_extended_at_most_twice`` (the order of the fine times), ``doc/budget.md``
   * - H5
     - The CI total mixed two rates, and the test step had to come down to 500 s on 2 cores before the window was built.
     - minor
     - The test step already ran in 283 s on 2 cores in the pass of commit b93e1a9, before the window; the window's pass is recorded with its steps.
     - ``doc/budget.md``, "Strike-time window"
   * - H6
     - The placement test left out a switch-joined entry, so a window that took the slave's edge for SH at CLK = 1 would pass.
     - minor
     - The test holds DFFHQNx1 master SH at CLK = 1 to the master's rising edge at 200 ps.
     - ``window_decks_strike_the_offset_after_the_edge_that_begins_storing`` (DHLx1, DFFHQNx1 master, slave and SH, both held bits, five offsets)
   * - H7
     - The supply rule and the bracket of each search reached held-state entries only.
     - minor
     - ``window_times.csv`` writes every time's bracket, runs, status and converged flag, and the supply rule runs at the least time of every entry and counts in ``supply_deviations``.
     - the window bench's figures, and the full R study (``doc/budget.md``)
   * - H8
     - A percentage was stated loosely: 0.701 against 0.671 fC is 4.3% below the held state, and the held state 4.5% above the least.
     - minor
     - Every table states the least over strike time as the ratio to the held state, and a percentage as the least's distance below it.
     - guide, section "Strike-time window"
   * - H9
     - The tie rule walked the fine least of a plateau down to the earlier end of each range: DLLx2 net085 held 0 at tt is flat at its held-state value, 1.040 fC, from +48 to +100 ps, so after two extensions its least lay at the end of the range, +48 ps, and a closed, flat window would have been a miss, "window least at the end of its fine range".
     - serious
     - A least at an end of the range after the second extension that ties with its inward neighbour lies on a plateau and is taken; one strictly below its neighbour is still a miss. The extensions themselves are unchanged.
     - ``window::tests::the_fine_range_is_extended_at_most_twice`` (a plateau taken at +48 ps, and the same curve 1 ps lower at its end a miss); a study of the other five cells at tt, fresh, on the program before the fix, listed the entry as that miss
   * - H10
     - "moat-watch architecture", section "Strike-time window", says that under the fault ``window_strike_time`` the least of DHLx1 at ss rises by about 7%. Under the rules every time then gives the held-state pair, the tie takes -20 ps, and every entry is a miss, "window open before the edge", with no row to compare.
     - serious
     - The window diff lists a baseline row whose entry now misses under "Moved rows", with the miss, and counts it in ``moved``: a window that closed before and is open now is a change that the diff must name. The table's diff keeps its rule, under which a miss is counted by ``unconverged`` and ``playback_misses`` and not compared.
     - ``window::tests::a_baseline_row_whose_entry_now_misses_has_moved_and_says_why``, ``window::tests::a_flat_curve_ties_everywhere_and_is_open``; the fault ``window_strike_time`` of ``signoff run`` and its run on a patched copy (last table)
   * - H11
     - Under the shared engine ngspice 45 stopped the forks of DFFHQNx1 and SDFHx1 master SH held 0 at ff, fresh, struck 20 ps before the clock rises with 4.27 and 6.01 fC, with "Timestep too small" 3 ps after the strike, while ``ngspice -b`` finished the same decks. The first full R study, on the program of commit 9f7502e, failed both entries, and their cells had no least row at ff, fresh.
     - serious
     - A fork that fails after a clean pause is run whole, as the batch engine runs it, counted as ``whole`` in the progress line; a deck whose whole run fails too fails as before, and a base deck that can't pause still fails with its reason, so a coarse maxstep is still named.
     - ``a_fork_that_fails_is_run_whole_and_a_deck_that_fails_whole_too_fails``, ``the_fork_that_ngspice_stops_after_a_strike_before_the_edge_is_answered_whole``, ``a_max_step_of_20_ps_is_named_by_either_engine``; the study of ``doc/budget.md`` ran 3 such decks whole, and all 252 entries were written
   * - H12
     - The window's figures differ from the probes behind that section: DHLx1 MH held 0 at tt has its least at +7 ps, 0.663 fC and 5.6% below the held state (probes +6 ps, 0.671 fC, 4.3%), and at ss at +8 ps, 6.9% below (probes about 9 ps, 6.7%). The study of 252 entries cost 117.6 search runs an entry against the estimated 113 run-equivalents, and took 15 minutes on 6 workers against the estimated 53 minutes on 8 cores.
     - minor
     - None: the figures are measured and recorded, and nothing was tuned to the probes. Every probe value lies within 0.5% of the study's at the same time, and the probes' least within one ps of the study's.
     - guide, section "Strike-time window"; ``doc/budget.md``, "Strike-time window"
   * - H13
     - A run that failed inside a window, such as a fork and its whole run both stopped by ngspice, made the whole entry an error, so the times already searched were not written to ``window_times.csv``.
     - minor
     - A time whose runs fail stops the entry as a miss of kind ``failed``, counted in ``failed``, and the times before it are written with their brackets.
     - ``window::tests::a_time_whose_runs_fail_stops_the_entry_and_keeps_the_times_before_it``

.. list-table:: The unloaded output
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - The README and guide advised sizing hardened blocks on Qcrit without saying that every deck leaves the output unloaded.
     - minor
     - Section "Stimulus" of the guide says so, and each sizing advice repeats it.
     - None: no deck loads an output

.. list-table:: Planted faults, each run on a patched copy of the commit its row names
   :header-rows: 1
   :widths: 12 30 26 32

   * - Fault
     - Moved, with the cause the diff named
     - Physics
     - Run, and the check that judges it
   * - wrong storage node
     - DHLx1 at tt: MH held 0, 0.703 to 1.038 fC (+47.7%), and net088 held 0, 1.041 to 0.699 fC (−32.8%), both ``bench``. The held-1 entries stayed within 5%.
     - Each entry takes its partner's Qcrit in the same held state (1.041, 0.703, 0.878 and 0.859 fC in the baseline), within 0.6%, with the partner's polarity. The held-1 pair differs by 2.2%, so those entries can't move.
     - ``moat-watch run --cells DHLx1 --corners tt --jobs 1`` on commit ecb8d79, exit 3; judged by the fault's own command in ``signoff run``
   * - keeper length
     - DHLx1 at tt: MH held 0 −14.4%, MH held 1 −12.3%, net088 held 0 +9.4%, net088 held 1 +15.1%, and the least value −14.4%, all ``bench``.
     - The keeper (MM8 to MM11) restores MH, so MH's Qcrit falls, as expected. net088's rises: the longer keeper gates load it, and the weaker keeper pulls MH over more slowly once net088 has flipped.
     - ``moat-watch run --cells DHLx1 --corners tt --jobs 1`` on commit ecb8d79, exit 3; judged by the fault's own command in ``signoff run``
   * - NBTI sign
     - DHLx1 at tt, aged: MH held 0, 0.619 to 0.777 fC (+25.6%), net088 held 1, 0.755 to 0.994 fC (+31.7%), and the aged least value +25.6%, all ``bench``. No fresh entry moved; the other two aged entries moved by +2.6% and −0.4%, within the limit.
     - The patch lowers the stressed devices' threshold by 50.67 mV instead of raising it, so the keeper pull-up MM10 and MM11 (held 0) and MM7 (held 1) get stronger. Against the fresh values the two entries rise by 10.5% and 13.6%, close to the mirror of the correct aged shifts, −11.6% and −13.7%.
     - ``moat-watch run --cells DHLx1 --corners tt --jobs 1`` on commit e560c44, exit 3, with the cache of an unpatched run, so that only the 46 aged decks simulated; judged by the fault's own command in ``signoff run``
   * - charge unit
     - DHLx1 at tt: all 8 entries, fresh and aged, and both least values, −99.90% each, ``bench``. Before the lattice (commit ecb8d79, ``moat-watch run --jobs 2``): all 126 entries and 18 least values, −99.9% each.
     - Each value is 1/1000 of the baseline's, for example MH held 0 from 0.70208 to 0.00070 fC, to the table's rounding of 1e-6 of its unit.
     - ``moat-watch run --cells DHLx1 --corners tt --jobs 1`` on commit 62b7847 with the lattice baseline and its cache, exit 3, 0 runs simulated, 41 from the cache, 16 playback runs; judged by the fault's own command in ``signoff run`` (E1)
   * - least reduction
     - DHLx1 at tt: both least values, +48.15% fresh and +67.28% aged, ``bench``; no entry row. Before the lattice (commit ecb8d79, ``moat-watch run --jobs 2``): all 18 least values, +20.7% to +268%.
     - Each least value is DHLx1's greatest entry at that age, net088 held 0 at 1.04009 fC, in place of MH held 0 (0.70208 and 0.62177 fC); the 8 entry rows equal the baseline's. On the patched copy of commit ecb8d79, ``cargo test --release --lib least`` failed ``table::tests::least_takes_the_smaller_in_both_orders``, ``table::tests::least_is_kept_per_cell`` and ``diff::tests::least_values_are_diffed_as_stored``.
     - ``moat-watch run --cells DHLx1 --corners tt --jobs 1`` on commit 62b7847 with the lattice baseline and its cache, exit 3, 0 runs simulated, 41 from the cache, 16 playback runs; judged by the fault's own command in ``signoff run`` (E1)
   * - coupling dropped
     - DHLx1 in the extracted view at tt, fresh: MH held 0, 1.109 to 0.822 fC (−25.9%), MH held 1 −24.9%, net088 held 0 −15.2%, net088 held 1 −20.4%, and the least value −25.9%, all ``bench``.
     - Without the coupling capacitors MH keeps 0.19 of its 0.53 fF. The probes behind "moat-watch architecture", section "Extracted netlists and the kit's timing tables", put MH held 0 at 0.818 to 0.820 fC without them, about −26%.
     - ``moat-watch run --cells DHLx1 --flavours R --corners tt --views extracted --ages fresh --jobs 3`` on a patched copy of commit 7379921, exit 3; judged by the fault's own command in ``signoff run``
   * - window strike time
     - DHLx1 at ss, fresh: all four entries and the least value moved to a miss, "window open before the edge", ``moved = 5``; the diff names each row with its miss. MH held 0's least goes from 0.42271 fC at +8 ps to 0.45402 fC at -20 ps, +7.4%.
     - Every window deck strikes 400 ps after the edge, as the held-state deck does, so every time gives the held-state pair (0.45402, 0.57889, 0.66782 and 0.53513 fC, the committed held-state values of the four entries), the tie takes the earliest time, and the window is open. "moat-watch architecture", section "Strike-time window", puts the rise of the least at about 7% (H10).
     - ``moat-watch window --cells DHLx1 --flavours R --corners ss --ages fresh --nominal baseline --jobs 2`` on a patched copy of commit 2f01216, exit 3, 256 forks in 13 s; judged by the fault's own command in ``signoff run``

