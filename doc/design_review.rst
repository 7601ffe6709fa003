Design review
=============

Each row below is a case in which Ucal gave a wrong result, or would have as first designed, with its severity,
the fix or the reason for none, and the test or run of this repository that covers the fix. A part that is not built
yet says so and names its row on ``signoff/pending``, where it stands until the part is built. Severity is high,
medium or low. Each case of the fresh view in use (U) and of the safe reruns (S) was seen to fail in a run of the
built tools and was repaired, so these carry no severity.

Figures said to come from a probe were measured with short ngspice or OpenSTA runs of scripts outside the project.

Whole flow
----------

R1 to R12 were found in the design of the whole flow before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The cache key hashed the deck but not the cell netlist it includes, so a changed netlist (a stress file
       edited from 50 to 40 mV, or the NMOS fault in a copy of the build) returned stale tables.
     - high
     - The key is the SHA-256 of the deck with every ``.include`` and ``.lib`` expanded recursively, the OSDI bytes,
       the worker's ``.spiceinit`` and the output of ``ngspice -v``.
     - ``tests/test_pool.py``: ``test_change_in_included_file_is_a_miss`` and
       ``test_key_covers_osdi_spiceinit_and_version``. The NMOS fault (``shift_nmos`` in ``signoff/aged.toml``),
       planted in a copy of the project and its build, fails ``tests/test_ageing_cases.py`` on its measured delay.
   * - R2
     - One derate per cell and output edge, while OpenSTA picks ``-rise`` and ``-fall`` by the related pin's edge,
       so the large factor of AOI22xp5 would land on arcs that did not age.
     - high
     - Arcs are classed by cell and input edge.
     - ``tests/test_derate_sta.py``: ``test_a_rise_derate_moves_the_rising_input_arc_alone`` (one instance,
       ``-rise`` alone, and the falling-input arc does not move); ``tests/test_derate.py``:
       ``test_hand_computed_factors_of_both_classes`` and ``test_both_tables_of_a_non_unate_arc_go_to_both_classes``.
   * - R3
     - The scaled view wrote no netlist, so every cell at ``tt_scaled`` could not run and the inverted-ratio fault
       could never fail a check.
     - high
     - The aged netlists are also written under ``tt_scaled``, and ``make`` checks that every corner of
       ``signoff/aged.toml`` has every cell's netlist before ``signoff run``.
     - ``ucal netlists signoff/aged.toml`` runs in ``make`` after the scaled view, for the ``tt_aged_eol``,
       ``tt_state_eol`` and ``tt_scaled_eol`` corners; ``tests/test_stress.py``:
       ``test_netlists_fail_on_one_missing_and_name_it``. The ``inverted_ratio`` fault of ``signoff/aged.toml`` fails
       the arcs of AOI22xp5 at ``tt_scaled_eol``.
   * - R4
     - Merge, parsing the per-cell file and writing it with the same patched writer, swapped the index back, so the
       index-swap fault was not caught.
     - high
     - ``signoff`` reads per-cell files at tt and ``tt_scaled`` and merged files at ``tt_aged`` and ``tt_state``.
     - ``signoff/fresh.toml`` reads the per-cell files, and ``signoff/aged.toml`` the merged aged and state
       libraries and the per-cell scaled files. The ``index_swap`` fault of ``signoff/aged.toml`` fails the arcs of
       AOI22xp5 at ``tt_scaled_eol``, on the per-cell file that the fault's build writes.
   * - R5
     - A cell missing from one view breaks linking downstream, a dropped support cell leaves ABC without gates, and
       a dropped arc makes OpenSTA skip paths silently.
     - high
     - Mapping and timing use the subset of cells present in every compared view, print what was left out, and stop
       with a named message when a support cell is missing. A cell with any failed run or missed arc is left out
       whole, never written with an arc missing.
     - ``tests/test_char.py``: ``test_a_cell_with_one_failed_arc_is_left_out_whole``; ``tests/test_merge_view.py``
       for a cell missing from a merged view. ``tests/test_downstream.py``:
       ``test_the_subset_keeps_cells_in_every_view_whichever_view_lacks_one`` and
       ``test_a_support_cell_outside_the_subset_stops_with_its_name``.
   * - R6
     - A refined grid broke the fixed training indices, could make a table square, and pushed AOI22xp5 past 50 KB.
     - medium
     - Refinement adds points to one cell's axis in ``cells/release.toml`` (``extra_slews_ps``, ``extra_loads_ff``),
       and ``ucal.config`` refuses any cell whose axes end up of equal length. The templates carry the index once.
       Training points are chosen by value with both ends of each axis.
     - ``tests/test_char.py``: ``test_square_grids_are_refused`` and
       ``test_every_table_is_not_square_and_the_largest_cell_fits_on_the_largest_grid`` (AOI22xp5 on 8 x 9),
       ``test_a_refined_axis_that_makes_a_square_table_is_refused``. ``ucal check`` holds every written file to
       the size and shape rules. ``tests/test_fit.py``: ``test_training_follows_the_values_after_refinement`` and
       ``test_training_and_evaluation_points_are_disjoint_and_both_ends_are_trained``.
   * - R7
     - The decks' options were looser than those ``signoff`` re-simulates with, leaving a thin margin between points.
     - medium
     - Every transient deck carries ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and the maximum step
       that the method note proves by halving it.
     - ``tests/test_char.py``: ``test_every_transient_deck_carries_the_options_signoff_simulates_with``, and the
       arcs check of ``signoff run signoff/fresh.toml``.
   * - R8
     - OpenSTA times the slowest ``when`` arc between two pins while the ngspice replay holds one state, so exact
       tables could miss the 10% bound.
     - medium
     - STA gets the replay's constant inputs through ``set_case_analysis``.
     - Not built yet (``ucal:unbuilt:path-replay``). P1 adds the path on which ``set_case_analysis`` cannot hold a
       side pin.
   * - R9
     - The kit-error histograms would run before the fresh ``signoff run`` wrote ``reference.tt.csv``.
     - medium
     - ``make report-scaled`` runs after the fresh ``signoff run`` and fails when the file is missing or older than
       the library.
     - ``tests/test_scaled_report.py``: ``test_a_reference_older_than_a_fresh_library_fails`` and
       ``test_a_missing_reference_fails``; ``make test`` runs ``report-scaled`` after ``signoff``.
   * - R10
     - Writing five significant digits turned a shipped 16.6529 into 16.653, breaking the round trip on the kit's
       files.
     - medium
     - The parser keeps each number's text and the writer writes it as read. Measured values are rounded to five
       digits when they are stored.
     - ``tests/test_liberty_parse.py``: ``test_numbers_keep_their_text``; ``ucal lib fmt --check`` on the kit's
       TT libraries in ``make test``.
   * - R11
     - With 50 mV on every PMOS, the falling output of AOI22xp5 A1 is faster than fresh, against the monotone-ageing
       invariant.
     - high
     - Tables are written as simulated and never clamped. Each such entry stands on the pending list with its
       values, and the derate keeps the worst ratio as measured.
     - ``tests/test_ageing_cases.py`` runs the case (320 ps, 0.36 fF: Y falls in 38.9 ps fresh and 34.0 ps aged on
       2026-12-19). ``ucal check --fresh`` lists every such table, and ``tests/test_ageing_invariants.py`` holds it
       just past its limit. The rows stand on ``signoff/pending`` as the build prints them.
       ``tests/test_derate.py``: ``test_a_late_factor_below_one_is_written_as_measured``.
   * - R12
     - With every input low, single-stage cells have every PMOS under stress, so their state view equals the aged
       view.
     - low
     - No change. The stress file can name any held state, and the gap study runs every input state of every cell.
     - Not built yet (``ucal:unbuilt:gap-study``).

Arcs left out, early derates and the gate
-----------------------------------------

C1 to C3 were found in the same design with nothing simulated, and were not rated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Leaving out the slow ``when`` arcs of AOI22xp5 A1 (B1B2 = 01 and 10) keeps the cell with only its fast arc,
       so STA reports too much slack without a warning; for NAND2xp5 a lost arc leaves paths untimed.
     - A cell with any failed or missed arc is left out of that view whole and listed with the arc and its error.
       The common subset across views follows the same rule.
     - ``tests/test_char.py``: ``test_a_cell_with_one_failed_arc_is_left_out_whole`` fails one point of NAND2xp5
       B and finds the cell absent. ``tests/test_downstream.py``:
       ``test_the_subset_keeps_cells_in_every_view_whichever_view_lacks_one``.
   * - C2
     - Only late derates are written, so an arc that ageing speeds up stays fresh in early (hold) timing.
     - The derate also writes ``-early`` factors at the smallest ratio of each class, and a hold path is tested
       against the aged library.
     - The case runs in ``tests/test_ageing_cases.py``: AOI22xp5 A1 rising, Y falling, 38.9 ps fresh and 34.0 ps
       with 50 mV on every PMOS. ``tests/test_derate.py``: ``test_hand_computed_factors_of_both_classes`` and
       ``test_the_sdc_rounds_late_up_and_early_down``. ``make test`` times the design ``hold_aoi22`` of
       ``tests/cases/downstream/``, whose min path is this arc, fresh, aged and fresh with the early derate, and
       ``reports/downstream_tt.md`` gives its hold lost and bound.
   * - C3
     - The design let a class of arcs widen the unseen-point gate to 10% or 4 ps with its own error as the reason,
       so a miss could ship and not be listed.
     - There is no wider bound. Every arc is held to 5% or 2 ps at its worst unseen point, and an arc that misses
       leaves its cell out of the scaled view and stands on the list with its error.
     - ``tests/test_fit.py``: ``test_the_gate_is_5_percent_or_2_ps_whichever_is_larger``;
       ``tests/test_scaled_view.py``: ``test_a_point_just_past_the_gate_fails_the_file``. ``signoff/fresh.toml``
       and ``signoff/aged.toml`` set no ``models.wider``.

Ageing
------

D1 to D5 were found in the design of the ageing parts before they were built, with probes of AOI22xp5 and MAJIxp5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - D1
     - The aged/fresh ratio of MAJIxp5 B rising with A=1, C=0 blows up and changes sign where the fresh delay
       crosses zero (0.54 ps fresh, -7.69 ps aged at 320 ps and 0.72 fF).
     - high
     - Fit the aged-minus-fresh difference, and take derates only over points where both delays exceed 2 ps.
     - ``tests/test_fit.py``: ``test_the_ratio_is_fresh_plus_the_fitted_difference_over_fresh``;
       ``tests/test_derate.py``: ``test_a_point_just_under_the_floor_is_left_out_and_just_over_it_kept``. In the fit
       run of ``reports/scaled_tt.md`` MAJIxp5 passes the unseen-point gate and ten of its points are left out of
       the derates. The aged view's own tables are written as simulated, negative delays included, and
       ``signoff``'s arcs check at ``tt_aged_eol`` holds them.
   * - D2
     - The scaled view kept fresh leakage while ``signoff`` judges it against the aged netlist.
     - high
     - The scaled leakage of each state is fresh times the ratio of a direct aged run of that state.
     - ``tests/test_liberty_scale.py``: ``test_leakage_state_and_cell_leakage``; ``signoff``'s leakage items at
       ``tt_scaled_eol`` in ``signoff run signoff/aged.toml``. The aged view's own per-state leakage comes from
       direct runs on the aged netlist, and ``signoff`` holds three of its states to a factor of 1.35 at
       ``tt_aged_eol``.
   * - D3
     - Aged leakage rises in some states through gate tunnelling into the low inputs, and the supply reading is
       coarser than the check.
     - medium
     - The leakage record keeps the channel, the low inputs and the high inputs apart, and the invariant takes its
       tolerance from each view's spread and the difference of its two grounds.
     - ``tests/test_ageing_invariants.py``: a part just past and just inside its tolerance, for each part. The
       rows of the build stand on ``signoff/pending``. With every input of AOI22xp5 low, the low-input part is
       3.385 pW fresh and 3.807 pW aged in the build of ``reports/aged_tt.md``.
   * - D4
     - A derate from the worst ratio was held to the timed-path bound as if it were a model.
     - medium
     - The derate is a bound: early-derated paths must be no later than the aged library, late ones no earlier.
     - ``tests/test_derate.py``: ``test_the_picker_follows_the_largest_and_smallest_ratio_in_any_order``. The check
       of timed paths against the aged library runs in ``make test`` (``ucal downstream``), and P5 limits it.
       ``tests/test_downstream.py``: ``test_the_derate_bound_breaks_just_past_its_limit``.
   * - D5
     - Netlists, corners and libraries were named without the stress, so a second duration would overwrite the
       first.
     - medium
     - The stress's name goes into every corner, netlist folder, file and library name.
     - ``tests/test_stress.py``: ``test_the_stress_name_goes_into_every_corner_folder_and_library_name`` and
       ``test_the_aged_view_writes_its_netlist_where_signoff_reads_it_with_the_shift_on_each_pmos``;
       ``signoff/aged.toml`` reads ``tt_aged_eol``, ``tt_state_eol`` and ``tt_scaled_eol``. The fit proves the eol
       stress at every unseen point. The proof of a further duration on a sample of unseen points is not built yet
       (``ucal:unbuilt:stress-durations``).

Aged and state views
--------------------

A1 to A12 were found in the method note of the aged and state views before the views were merged. Probes reproduced
the threshold test's figures to the fourth digit and the AOI22xp5 delays within 0.9%, and found that with the shift
on every NMOS instead, Y rises in 0.84 times the fresh delay, where it was expected to stay nearly unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Finding
     - Severity
     - Fix, or why none
     - Covered by
   * - A1
     - A cell that passes in one build and fails in the next could leave its old per-cell file and leakage record,
       which merge and the ageing check would take. An empty merge or a check of no pairs could pass.
     - high
     - Already so: every run removes the files of its cells once it can start and before the first netlist is
       read, and a run of the whole release also removes those of cells it no longer lists, netlists included. A
       pattern that matches no file reaches ``ucal check`` as a name that does not exist, which fails, and
       ``ucal merge`` fails when no file is there.
     - ``tests/test_safe_runs.py``: ``test_a_refused_cell_keeps_no_old_file``,
       ``test_a_failed_run_keeps_no_old_file`` and
       ``test_a_run_of_the_whole_release_removes_the_files_of_cells_it_no_longer_lists``;
       ``tests/test_merge_view.py``: ``test_no_file_at_all_fails_even_with_every_cell_on_the_list``.
   * - A2
     - A fault could be caught by an earlier ``make`` step, or missed when its test reads the copied build.
     - high
     - Already so: the NMOS and sign faults run one test each, which simulate through Ucal's own netlist code and
       print the value. The merge fault's build runs the merge recipe alone, which has no prerequisite, and
       ``fails`` names the arcs of AOI22xp5 at ``tt_aged_eol``.
     - ``signoff/aged.toml``, faults check.
   * - A3
     - Pruning the cells that miss ``signoff`` automatically would swallow the merge fault.
     - high
     - Nothing prunes automatically. A cell left out stands on the list by ``signoff``'s own row, which no build
       step writes, and an arcs miss can never stand on it.
     - ``ucal pending`` in CI.
   * - A4
     - The eight passes of a solve often repeat exactly, so the tolerance rests on the two grounds' distance, and a
       rise equal to the sum of both views' distances sits on the limit.
     - medium
     - Kept. Each view's tolerance is its spread plus its grounds' distance, summed over both views, so a rise that
       two independent solves of one state cannot tell apart is not a miss. A tolerance of zero lists every rise,
       which is stricter, not a pass. The method note states the rule.
     - ``tests/test_ageing_invariants.py``: ``test_the_grounds_difference_of_either_view_adds_to_the_tolerance``.
   * - A5
     - The delay invariant has no noise floor, so entries near a crossing decide the rows, and BUFx8's state view
       was a second known case that the design did not name.
     - medium
     - Kept without a floor, because the statement of work allows no entry below fresh. The rows follow the build, so
       a change of options renews them. The method note names the BUFx8 and XNOR2xp5 cases.
     - the method note; the rows on ``signoff/pending``.
   * - A6
     - A stress file could miss a release cell, skip a pin, or give a shift that is NaN, a bool or in millivolts.
     - medium
     - A missing cell fails the state view by name, ``held`` must name each input exactly once, and a shift must
       be a finite number of volts from 0 up to 0.5 V.
     - ``tests/test_stress.py``: ``test_a_faulty_stress_file_fails_with_its_file_and_line`` (the millivolt case
       added), ``test_the_state_view_of_a_cell_the_file_lacks_is_an_error``.
   * - A7
     - L and SL cells use ``pmos_lvt`` and ``pmos_slvt``, which a match on the RVT name would leave unshifted.
     - medium
     - Polarity is read from the model name's prefix, and every release cell's aged netlist must shift exactly its
       PMOS. The threshold test itself runs on the RVT devices only.
     - ``tests/test_stress.py``:
       ``test_every_release_cell_s_aged_netlist_shifts_exactly_its_pmos_and_the_state_view_the_listed_ones``.
   * - A8
     - The aged ``signoff`` run might empty the fresh run's folder.
     - medium
     - No change: each configuration writes its own folder (``build/signoff/fresh``, ``build/signoff/aged``).
     - none needed
   * - A9
     - The second simulation and the view times had no design, and a swapped edge is visible only where the edges
       differ.
     - medium
     - The report compares AOI22xp5 A1 at 320 ps and 0.36 fF, where the edges differ by a factor of 1.9, and gives
       each view's runs from the cache beside its time. The test holds both edges within 1%. The product's deck
       starts the second edge before the inner node of AOI22xp5 has fully settled, which makes the aged Y rise 0.6%
       shorter than from a settled start, so the test stands 0.12% inside its limit.
     - ``tests/test_aged_report.py``; ``reports/aged_tt.md``.
   * - A10
     - Rows keyed without the side state would overwrite one another, and tables of different index could be
       compared by position.
     - low
     - Already so: the key holds the arc's state, and a table whose index differs between the views fails.
     - ``tests/test_ageing_invariants.py``.
   * - A11
     - The threshold test's floor of 1 nV let a step that divides the shift pass as decided, and the tolerance had
       no cap.
     - low
     - The floor is 1 uV and the tolerance must be at most 1 mV.
     - ``tests/test_threshold_shift.py``: ``test_a_spread_under_a_microvolt_counts_as_zero`` and
       ``test_a_tolerance_just_past_its_cap_is_undecided``.
   * - A12
     - The design named ``tt_aged`` without the stress and expected MAJIxp5's state view to differ, and
       ``reports/aged_tt.md`` carries no stress name.
     - low
     - The method note gives the names with the stress and the measured stress of MAJIxp5 (every PMOS). The report
       keeps its required name.
     - the method note.

Fresh view in use
-----------------

The fresh view was run on other kit cells and with bad input, and each case below was seen to go wrong before its
repair.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Covered by
   * - U1
     - BUFx2_ASAP7_75t_R was left out: its truth-table ``.op`` returned NaN without the solver option line, and its
       leakage ``.op`` did not converge at a 1 fA current tolerance and settled in a wrong state at 100 fA.
     - Every deck carries an option line; the operating points run on ``klu``. The ``.op`` and ``dc`` decks solve
       one vector at a time on a copy of the netlist whose resistors under 1 ohm are raised to 1 ohm, without gmin
       to ground, and leakage runs at a current tolerance of 0.1 pA with ground at each rail in turn. The kit sweep
       runs every cell of the three netlists this way.
     - ``tests/test_operating_point.py``: ``test_two_buffers_in_one_operating_point_need_the_option_line``,
       ``test_every_deck_carries_an_option_line``, ``test_the_leakage_of_bufx2_converges_at_its_truth_table_levels``;
       ``reports/kit_sweep.md``.
   * - U2
     - Leakage counted the supply only. OAI22xp5 with every input high draws 23.71 pW from VDD and 28.23 pW from
       every source, and the input part grows with ageing.
     - Each state's leakage is the power of the supply and of every input held high, kept as two parts, and the
       Liberty value is their sum.
     - ``tests/test_operating_point.py``: ``test_leakage_counts_the_inputs_and_matches_a_lone_instance`` (both parts
       against a deck with the cell alone, within 0.1%).
   * - U3
     - Two ``ucal char`` runs on one build folder shared its run folders, failed each other's jobs and deleted a
       finished cell's file.
     - A run holds an ``flock`` on the build folder, which the kernel drops however the run ends. A second
       ``ucal char`` or ``ucal sweep`` on the same folder is refused in one line and writes or removes nothing.
     - ``tests/test_safe_runs.py``: ``test_two_runs_on_one_build_folder`` (a second real run started while the
       first is at its second job), ``test_a_second_run_on_a_busy_build_folder_is_refused_and_deletes_nothing``,
       ``test_a_killed_run_leaves_no_lock``.
   * - U4
     - ``ucal char`` exited 0 with a cell left out, so ``make`` merged what was there, and a cell that failed before
       simulation kept its old file, which passed check and merge.
     - ``ucal char`` fails and names every cell left out that does not stand on ``signoff/pending``, and ``make``
       stops on it. The old file of every cell of a run is removed before its netlist is read. Files are written to
       a temporary name and renamed, and a killed run resumes from the cache.
     - ``tests/test_safe_runs.py``: ``test_a_cell_left_out_fails_the_run_unless_it_stands_on_the_list``,
       ``test_make_stops_when_a_cell_is_left_out``, a planted old file in each way out
       (``test_a_cell_the_kit_lacks_stops_the_run_before_anything_is_removed``,
       ``test_a_missing_model_file_removes_nothing``,
       ``test_a_lef_without_the_cell_stops_the_run_before_anything_is_removed``, where the run stops with the old
       file kept, and ``test_a_refused_cell_keeps_no_old_file``, ``test_a_failed_run_keeps_no_old_file`` for truth,
       delay, capacitance and leakage runs, ``test_a_file_over_the_limit_is_not_kept``),
       ``test_a_write_that_fails_part_way_keeps_the_old_file`` and
       ``test_a_killed_run_resumes_from_the_cache_with_the_same_files``.
   * - U5
     - ``ucal check`` found no miss in a table whose values were one row short of its index.
     - Every table's values are held to its index, its own or its template's: rows by columns, or the length of a
       one-dimensional table.
     - ``tests/test_check.py``: ``test_values_that_do_not_fit_the_index`` (a row short, a row long, a value missing
       and one too many), ``test_one_dimensional_table_of_the_wrong_length``,
       ``test_command_fails_on_a_table_one_row_short``.
   * - U6
     - ``ucal lib merge`` joined a 0.77 V, 0 C library to a 0.7 V, 25 C one under the first header.
     - Merge compares every header attribute by value, the ``voltage_map`` entries by supply and the
       ``operating_conditions`` groups, and refuses in one line with both values and both files.
     - ``tests/test_liberty_merge.py``: ``test_differing_condition_either_order`` (each condition, in both orders),
       ``test_library_at_another_voltage_and_temperature``, ``test_conditions_that_agree_by_value_merge``.
   * - U7
     - A flip-flop was read as ``QN = !CLK`` and dropped only when its measures failed, a tie cell stopped the whole
       run with a message that named no cell, and a two-output cell was refused with exit 0.
     - A cell with no input, with more than one output, or with a pin that is neither input nor output is refused by
       name before anything runs. A cell whose output settles at both levels for one vector from two starting states
       holds state and is refused by name before any transient runs. A refused cell never stops the others, and it
       counts as left out for the exit code.
     - ``tests/test_sweep.py``: ``test_char_refuses_a_tie_and_a_two_output_cell_by_name_and_writes_the_inverter``,
       ``test_char_refuses_a_flip_flop_by_name``, ``test_sweep_refuses_a_flip_flop``,
       ``test_a_cell_whose_output_no_input_moves_fails_alone``; ``tests/test_operating_point.py``:
       ``test_a_flip_flop_is_refused_by_name_and_a_combinational_cell_in_the_same_run_is_written``. The kit sweep
       refuses every flip-flop, latch and clock gate of the three netlists (``reports/kit_sweep.md``).
   * - U8
     - Ctrl-C, a read-only or full build folder, a folder in place of a cache entry, a bad ``{name}`` in a path
       pattern and a pending list in another encoding ended in tracebacks, and a full disk left a 0-byte file.
     - Each ends in one line that names the file, cell or path, with a non-zero exit (130 for Ctrl-C, after the
       ngspice runs still going are killed).
     - ``tests/test_messages.py`` (one test for each), ``tests/test_pending.py``:
       ``test_a_list_in_another_encoding_fails_in_one_line``, ``tests/test_safe_runs.py``:
       ``test_ctrl_c_kills_the_ngspice_runs_still_going``.
   * - U9
     - ``first_load_ff = nan`` or ``inf`` passed the release check.
     - Loads and slews of the release must be finite and positive.
     - ``tests/test_messages.py``: ``test_a_first_load_that_is_not_a_finite_positive_number_ends_in_one_line``,
       ``test_a_first_load_just_inside_the_limits_is_taken``.
   * - U10
     - A pending row whose key differed from an accuracy gate's only in letter case was not taken as that gate.
     - Gate keys match in any letter case, and so does the rule that a key stands once.
     - ``tests/test_pending.py``: ``test_a_gate_in_other_letter_case_is_that_gate``,
       ``test_a_key_just_outside_a_gate_is_no_gate``, ``test_rows_need_a_reason_and_a_known_key``.

Operating points and safe runs
------------------------------

E1 to E13 were found in the method note of the repairs above before they were merged, with probes of the R netlists.
Where a probe and the sweep disagree on a figure, the sweep's decks are the ones that write the library, and the
difference is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Finding
     - Severity
     - Fix, or why none
     - Covered by
   * - E1
     - A cell left out was excused by any pending row that named it, so an ageing miss of AOI22xp5 on the list would
       have excused a failed delay run of the same cell.
     - high
     - Only ``signoff``'s row ``NAME:liberty:CELL/CORNER/present`` excuses a cell that ``ucal char`` left out, and
       only ``ucal:miss:sweep/CELL`` one that the sweep failed.
     - ``tests/test_safe_runs.py``: ``test_only_signoff_s_row_for_the_cell_at_the_corner_excuses_it`` and the ageing
       row in ``test_a_cell_left_out_fails_the_run_unless_it_stands_on_the_list``; ``tests/test_sweep.py``:
       ``test_only_the_sweep_s_row_for_the_cell_excuses_it``.
   * - E2
     - The spread of the eight passes is not a resolution, and a probe of AOI22xp5 gave spreads of 0.18% to 0.62%
       and grounds up to 0.63% apart.
     - high
     - The method note gives both the spread and the difference between the grounds. In the sweep's own decks the
       two grounds of every AOI22xp5 state agree within 0.047% and of every OAI22xp5 state within 0.048%. The probe
       read the currents in another way (see E11) and was not run again. The aged invariant takes each
       view's tolerance from both figures: the spread on the ground it compares on and the distance to the other
       ground's solve.
     - the leakage runs of ``reports/kit_sweep.md``, read from the build's cache;
       ``tests/test_ageing_invariants.py``: ``test_the_grounds_difference_of_either_view_adds_to_the_tolerance``.
   * - E3
     - Taking the ground with the least spread prefers a reading that happens to repeat, and a fresh and an aged run
       of one state may take different grounds.
     - medium
     - The views still write the ground of least spread. The aged invariant compares a state on one ground in both
       views, the one solved in both whose spreads add up least.
     - ``tests/test_ageing_invariants.py``: ``test_ground_with_the_least_sum_of_spreads`` (unequal spreads in both
       orders) and ``test_no_common_ground_fails``.
   * - E4
     - The inputs' part counts only inputs held high, so the current into the low inputs, which ageing raises, is
       inside the supply part and not apart.
     - medium
     - The leakage run also reads the current into the inputs held low, which the leakage record keeps apart, and
       the aged invariant compares the channel, the low inputs and the high inputs each on its own.
     - ``tests/test_operating_point.py``:
       ``test_the_current_into_the_low_inputs_is_kept_apart_and_matches_a_lone_instance``;
       ``tests/test_ageing_invariants.py``: ``test_leakage_part_past_its_tolerance``.
   * - E5
     - A pulled start that falls back on a transient could make a combinational cell look as if it held state, and a
       refusal fails nothing.
     - medium
     - Not changed. The sweep refused exactly the 33 cells in each flavour whose names mark them as flip-flops,
       latches or clock gates, and no other. Open.
     - ``reports/kit_sweep.md`` (read, not a test).
   * - E6
     - After ``kill -9`` the kernel drops the lock while the killed run's ngspice runs still write into its run
       folders.
     - medium
     - Every ngspice run inherits the lock, so the folder stays held until the last of them ends.
     - ``tests/test_safe_runs.py``: ``test_a_program_the_run_started_keeps_the_folder_after_the_run_is_gone``,
       ``test_the_pool_hands_the_lock_to_ngspice``.
   * - E7
     - A cell dropped from the release kept its file, which the merge then took.
     - medium
     - A run of the whole release removes the per-cell files of its corner for cells it no longer lists.
     - ``tests/test_safe_runs.py``:
       ``test_a_run_of_the_whole_release_removes_the_files_of_cells_it_no_longer_lists``.
   * - E8
     - The method note counted 23585 states, one fewer than the cells have.
     - low
     - The state left out, one of AO333x2_ASAP7_75t_R that neither ground solved, is now named. Its cell stands on
       the list.
     - the method note.
   * - E9
     - Two reasons for the options did not hold in probes: gmin made no difference to OAI22xp5 with
       every input high, and plain Newton solved most points on the raised netlist.
     - low
     - The method note now gives the case where gmin did matter (AOI321xp33, two sweeps of 2026-12-20) and drops the
       claim about plain Newton.
     - the method note.
   * - E10
     - A state that only one ground solves is accepted on that ground's spread alone.
     - low
     - Kept, because 183 states of the kit are solved by one ground only, and leaving their cells out would end the
       sweep of cells whose other figures agree. Open.
     - none yet
   * - E11
     - The method note did not say where the supply current is read.
     - low
     - The method note says that the supply's source is in series with the VDD pin alone.
     - ``tests/test_operating_point.py``: ``test_leakage_counts_the_inputs_and_matches_a_lone_instance``.
   * - E12
     - The method note gave progress for ``ucal char`` only, and the sweep holds the build folder's lock.
     - low
     - The method note gives progress for both. The sweep keeps the lock, because it shares the cache and the build
       folder's one run at a time is the rule.
     - ``tests/test_safe_runs.py``: ``test_progress_shows_a_line_at_most_once_a_second_and_a_last_line``.
   * - E13
     - The method note counted only the 10 micro-ohm resistors.
     - low
     - Both counts are given.
     - the method note.

Scaled view and derates
-----------------------

B1 to B14 were found in the design of the scaled view before it was built, with OpenSTA 3.1.0 probes of INVx1 and
BUFx8 and a pass over the fresh and aged tables of the build that read them only, with no ngspice.
``set_timing_derate -cell_delay -late -rise 2.0 [get_lib_cells */INVx1_ASAP7_75t_R]`` doubled the arc of a rising A
(13.102 to 26.204 ps) and left the arc of a falling A at 14.442 ps, and the fit as designed came within 0.751 of the
gate at every untrained grid point.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Finding
     - Severity
     - Fix, or why none
     - Covered by
   * - B1
     - The gate on written files trusted the record: one passing point a table, a stored verdict or error that
       disagrees with the values, or a NaN after the first point would pass.
     - high
     - The check rebuilds the unseen set from the file's own index and wants exactly it, recomputes every error and
       limit from the aged and scaled values, fails on any value that is not a number, wants a verdict that agrees
       with the points, and compares the file's entry at each untrained grid point with the record.
     - ``tests/test_scaled_view.py`` and ``tests/test_fit.py``.
   * - B2
     - A fault's build that also ran the checks or the fit would fail before ``signoff`` judged a value.
     - high
     - ``make scaled-libs`` runs ``ucal scaled`` alone, with no install, check or simulation.
     - ``signoff/aged.toml``, faults check.
   * - B3
     - Nothing tied a ratio file to the fresh file and stress it was fitted from, and old files could survive.
     - medium
     - Each record holds the SHA-256 of its fresh file and stress file, and ``ucal scaled`` and the report refuse a
       record whose files have changed. The fit removes its cells' files before any run, and ``ucal scaled`` removes
       every scaled file before it writes the cells that pass.
     - ``tests/test_scaled_report.py``: ``test_a_record_fitted_from_another_fresh_file_fails``.
   * - B4
     - The derate's source was not fixed, and a cell that missed the gate would still get derates.
     - medium
     - The derates come from the fitted ratios, the same ageing as the scaled view, and a cell with no scaled file gets
       no derate and is named in the SDC.
     - ``tests/test_derate.py``: ``test_a_cell_left_out_of_the_scaled_view_must_stand_on_the_list``, which finds no
       derate of the cell left out and its name in the SDC.
   * - B5
     - A failed or unsettled run at a training or unseen point had no rule.
     - medium
     - Such a run leaves its cell out of the fit with its reason, and the cell must stand on the list, like any cell
       left out. No point is skipped.
     - ``tests/test_scaled_view.py``: ``test_a_failed_run_leaves_its_cell_out_of_the_fit_and_the_scaled_view``.
   * - B6
     - At a midpoint the gate measured the fit alone, while STA reads the scaled table's lookup, which a curved aged
       table could put past the limit (up to 0.79 of it from interpolation alone, MAJIxp5 B cell_fall at 320 ps).
     - medium
     - Both are judged. A midpoint's error is the larger of the fit's miss and the lookup's miss.
     - ``tests/test_fit.py``: ``test_a_midpoint_is_judged_on_the_table_lookup_too``.
   * - B7
     - The scaled view keeps the fresh pin capacitance, which the shift moves by up to 2.5% (AOI22xp5).
     - medium
     - Kept, because the scaled view scales the delay, slew and leakage only, and ``signoff`` passes the capacitance at
       ``tt_scaled_eol``. The method note says so.
     - the method note.
   * - B8
     - The design named no tests for the gate's limits, the training points, the interpolation, scale and edit.
     - medium
     - Each has its tests.
     - ``tests/test_fit.py``, ``tests/test_liberty_scale.py``, ``tests/test_liberty_edit.py``.
   * - B9
     - The reason of a cell's row has to match exactly, so its number format must be fixed.
     - low
     - One function writes it (``Point.text``).
     - ``tests/test_scaled_view.py``.
   * - B10
     - The counts 36 and 42 hold for 7 x 8 only.
     - low
     - Every count is derived from the grid.
     - ``tests/test_fit.py``: the refined grids.
   * - B11
     - The design's examples disagreed with its rules and the build.
     - low
     - The records and the report take their figures from the runs.
     - ``reports/scaled_tt.md``.
   * - B12
     - Proving the fit costs more than the direct view, and the design did not say so.
     - low
     - The report gives the proving runs beside the training share.
     - ``reports/scaled_tt.md``.
   * - B13
     - Slews are never derated, a cell name that matches nothing only warns in OpenSTA, and near-floor points give
       extreme early factors (XNOR2xp5 rise 0.288).
     - low
     - The STA test fails on any warning, and the method note states the other two.
     - ``tests/test_derate_sta.py``.
   * - B14
     - The report's figures and names would collide under a second stress, and the reference file's age is a weak
       test.
     - low
     - The PNG of the unseen points carries the stress's label. The age test is kept as required.
     - ``tests/test_scaled_report.py``.
   * - B15
     - The decks' step read large-slew delays up to 2% early, in the gate's own aged runs too, so NAND2xp5 and
       INVx1 missed 5% or 2 ps off the midpoints.
     - medium
     - A step proven by halving (method note).
     - ``tests/test_scaled_build.py``

Cases of the safe reruns
------------------------

A run of 217 bad-input and fault cases on a3439f0, and seven kit cells outside the release characterised in a scratch
clone, gave the cases below. Each was seen to go wrong on a3439f0. The release's Liberty files, merged libraries and SDC
built after the repairs are byte for byte those of a3439f0, and the ratio files differ from them by the two lines of
their mark alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Covered by
   * - S1
     - A run removed the files of the earlier run before it checked its inputs, so ``FLOW_HOME`` unset, a model file
       missing or unreadable, ``--workers 0`` or ``-1``, a read-only run folder (named by an internal temporary file),
       a cache entry that is a folder and ``slews_ps = []`` each left ``build/lib/fresh/`` empty.
     - Every command finds the kit's files of each cell's flavour, the model card and the OSDI file (each opened and
       read), the worker count, the run folders with their ``.spiceinit``, a cache it can write with only files in
       its entries' places, and every release cell in the kit's netlist and LEF, before it removes anything. The fit
       does the same, and scaled and derate tie every record first.
     - ``tests/test_safe_runs.py``: the tests from ``test_an_unset_flow_home_removes_nothing`` to
       ``test_an_empty_slew_list_removes_nothing``,
       ``test_a_cell_the_kit_lacks_stops_the_run_before_anything_is_removed``;
       ``tests/test_fit.py``: ``test_a_fit_that_cannot_start_removes_nothing``.
   * - S2
     - A cache entry whose values were edited was used as it was (an INVx1 delay of 99 ps that ``ucal check`` passed).
     - Each entry carries a digest of its own body, key included, and one that fails it is removed and run again.
     - ``tests/test_pool.py``: ``test_an_entry_whose_values_were_edited_is_dropped_and_rerun``;
       ``tests/test_safe_runs.py``: ``test_an_edited_cache_entry_is_run_again_and_the_file_stays_right``.
   * - S3
     - A ratio raised to 2.5 after the fit went through ``ucal scaled``, ``ucal check --unseen`` and ``ucal derate``,
       and a stress file changed after the fit went through the last two.
     - The fit's record holds the SHA-256 of the fresh file, the stress file, the ratio file and the leakage ratio
       record, and one function ties a record to the files there now for all three commands. ``check --unseen``
       takes ``--stress`` and ``--fresh``.
     - ``tests/test_scaled_view.py``: ``test_a_file_changed_after_the_fit_is_refused_by_ucal_check_unseen`` and
       ``..._by_ucal_scaled_before_it_removes_anything``; ``tests/test_derate.py``:
       ``test_a_file_changed_after_the_fit_is_refused_and_the_earlier_sdc_kept``.
   * - S4
     - ``ucal derate`` exited 0 with a cell left out of the scaled view, and with 0 classes of 0 cells.
     - derate decides the scaled view's cells as ``ucal scaled`` does, through the same code, and fails on a cell
       that does not stand on the list or when no cell is left.
     - ``tests/test_derate.py``: ``test_a_cell_left_out_of_the_scaled_view_must_stand_on_the_list``,
       ``test_no_cell_to_derate_is_an_error_and_writes_nothing``.
   * - S5
     - ``make merge`` merged whatever files there were (1 cell of 2, exit 0).
     - ``ucal merge`` takes its cells from the release, and a cell without a file fails it unless it stands on the
       list under its view's own row. The cells go in the order of their file names, as the shell's glob put them.
     - ``tests/test_merge_view.py``.
   * - S6
     - Unknown keys of ``cells/release.toml`` were ignored (``extra_slew_ps``), and ``support = "no"`` read as true.
     - Every key and type is checked, naming the file, the table and the key, and each axis of a cell's grid has 2 to
       9 points.
     - ``tests/test_messages.py``: ``test_an_unknown_key_names_its_table_and_the_known_keys``,
       ``test_a_value_of_the_wrong_kind_ends_in_one_line`` and the axis tests.
   * - S7
     - ``ucal lib scale`` multiplied by any file, the fresh library itself included.
     - The fit marks its ratio library with ``ucal_ratio_library : true``, declared by a ``define``, and scale refuses
       a file without the mark or with a value that is not finite. A ratio of 0 or below 0 is still scaled.
     - ``tests/test_liberty_scale.py``.
   * - S8
     - ``lib fmt``, ``fmt --check``, ``merge``, ``subset`` and ``edit`` passed a row of 7 values on an 8-point index.
     - The rule of values against index lives in ``ucal/liberty/table.py``, every ``ucal lib`` command applies it
       and names the group path, and ``ucal check`` uses the same rule.
     - ``tests/test_liberty_table.py``.
   * - S9
     - ``ucal fit`` exited 0 when it fitted no cell.
     - It fails then.
     - ``tests/test_fit.py``: ``test_a_fit_that_fits_no_cell_fails``.
   * - S10
     - A row excused a cell whatever its name part (``bogus:`` for fresh, ``fresh:`` for aged).
     - A view is excused only by the row of the configuration that judges it (``View.present_key``).
     - ``tests/test_safe_runs.py``: ``test_a_run_is_excused_only_by_the_fresh_configuration_s_row``;
       ``tests/test_scaled_view.py`` and ``tests/test_derate.py`` for the scaled view.
   * - S11
     - Every transient deck of the aged BUFx4_ASAP7_75t_L failed its operating point, and many then stayed in
       ngspice's transient operating point (one for 1239 s).
     - The transient operating point is turned off in every ``.spiceinit``, and such a deck runs again from a start
       solved on the netlist with raised resistors. Every run has a ceiling of 1800 s of CPU time, and once one run
       of a cell reaches it the cell's other runs are not started. ``signoff run --only arcs`` on a scratch
       configuration of that cell's aged netlist passed 12 of 12, because ``signoff`` raises every resistor under
       0.05 ohm before it simulates.
     - ``tests/test_operating_point.py``: ``test_the_aged_buffer_whose_decks_hung_is_characterised_from_a_start``,
       ``test_the_started_delay_agrees_with_the_deck_on_signoff_s_netlist``; ``tests/test_pool.py``: the ceiling
       tests.
   * - S12
     - The reason of a left-out cell's row held the failing deck's absolute path and worker folder, so a rerun in
       ``w1`` stood with another reason.
     - A run's error names the run and no folder; the progress line prints the deck and log as the run fails.
     - ``tests/test_safe_runs.py``: ``test_a_failed_run_gives_the_same_reason_on_every_run_and_holds_no_path``.
   * - S13
     - No command wrote the rows that the build decides.
     - ``ucal pending --renew --stress FILE``.
     - ``tests/test_pending.py``.
   * - S14
     - A failed run was not cached, so every rerun repeated every failure and every hang.
     - A failure that the deck decides (a failed operating point, timestep too small, a measure that failed, the CPU
       ceiling) is cached with its reason.
     - ``tests/test_pool.py``: ``test_a_run_past_the_cpu_ceiling_fails_and_the_failure_is_cached`` and the tests
       of failed runs.
   * - S15
     - ``make signoff`` and ``make test`` let ``signoff`` use every core.
     - Both pass ``-j $(WORKERS)``.
     - ``tests/test_safe_runs.py``: ``test_make_gives_signoff_the_worker_count_of_the_characterisation``.
   * - S16
     - ``loads = 2000``, Liberty nested 3000 groups deep (fmt and check) and ``ucal report fresh`` on a record of the
       wrong JSON type ended in tracebacks, and ``ucal report nosuch tt`` named a missing record.
     - Grid axes have 2 to 9 points and Liberty nesting at most 32 groups, each checked as the file is read; the
       report readers check the kind of every field; an unknown view is named.
     - ``tests/test_messages.py``, ``tests/test_liberty_parse.py``, ``tests/test_check.py``.

Design of the safe reruns
-------------------------

F1 to F17 were found in the design of the repairs above before they were merged. Probes showed the transient
operating point on by default
in ngspice 45 and off under ``optran 1 1 1 0 10u 0``, the started deck of the aged BUFx4_ASAP7_75t_L at 36.770 ps
against 36.766 ps without KLU and 36.769 ps on a copy with 0.05 ohm resistors, ``ngspice -b`` ending with -24 at
the CPU ceiling and -2 on SIGINT, and no table of the kit's 29 shipped TT files past the index check or nested deeper
than 6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Finding
     - Severity
     - Fix, or why none
     - Covered by
   * - F1
     - A failure of the run's surroundings (a full disk, a library that does not load) would be cached as the deck's
       and outlive its cause.
     - high
     - Only failures that the deck decides are cached: a failed operating point, timestep too small, a measure that
       failed, and the CPU ceiling. A missing measure, an exit code alone or a netlist error runs again.
     - ``tests/test_pool.py``: ``test_a_missing_measure_fails_and_is_run_again``,
       ``test_bad_line_fails_and_is_run_again``, ``test_a_run_killed_from_outside_is_not_cached``.
   * - F2
     - Files can still go after the checks: a cache entry for a delay deck found bad mid-run, a readable LEF or
       netlist without the release's cells, or an error in the middle of a run.
     - high
     - The cache is scanned whole for entries that are not files before anything is removed, so a later key finds no
       folder. A release cell missing from the kit's netlist or LEF is now an error of the release, found first. An
       error in the middle of a run still leaves the run's cells without files, as required (nothing is
       removed until a run can start); a staging folder was not built.
     - ``tests/test_safe_runs.py``: ``test_a_lef_without_the_cell_stops_the_run_before_anything_is_removed``.
   * - F3
     - The key leaves out what decides a failure: the ceiling and the code that judges a log.
     - medium
     - The key holds the whole ``.spiceinit``, optran line included. A failure at the ceiling records the ceiling and
       runs again under a higher one. The judging code has no version in the key, so a change to it must change the
       key's format string (``_KEY_FORMAT``).
     - ``tests/test_pool.py``: ``test_a_failure_at_a_lower_ceiling_runs_again_under_a_higher_one``.
   * - F4
     - With several failing decks the first reason could change from run to run.
     - medium
     - None needed. A cell's misses follow the order in which its jobs were given to the pool, whether they ran or
       came from the cache, so the first is the same on every run.
     - ``tests/test_safe_runs.py``: ``test_a_failed_run_gives_the_same_reason_on_every_run_and_holds_no_path``.
   * - F5
     - A start taken with the input low is wrong for a deck whose input starts high.
     - medium
     - None needed. Every transient deck starts with its input low (the first point of its ramp), as the start does.
     - 
   * - F6
     - Turning the transient operating point off for every run could fail an ``.op`` deck that needs it.
     - medium
     - The truth, storage, leakage and stress decks already turned it off in their control blocks. None of the 7072
       logs left in the run folders of the a3439f0 release build reached it, and the release's files came out byte for
       byte the same.
     - CI build of this change against the build of a3439f0.
   * - F7
     - The fit does not tie the aged files to its stress file.
     - medium
     - None needed. The fit reads the fresh files and runs its own aged decks from the stress file it records; it
       reads no aged per-cell file.
     - 
   * - F8
     - Records and files of cells that left the release could survive and be read.
     - medium
     - A whole-release fit removes the records of cells it no longer lists, and scaled, derate and renew take their
       cells from the release.
     - ``tests/test_safe_runs.py``: ``test_a_run_of_the_whole_release_removes_the_files_of_cells_it_no_longer_lists``.
   * - F9
     - 2 to 9 points an axis lets square or oversized grids through.
     - medium
     - The release refuses axes of equal length, so 9 x 9 and 2 x 2 are refused. 9 x 8 has as many entries as the
       8 x 9 grid that the size test holds under 50 KB.
     - ``tests/test_messages.py``: the axis tests.
   * - F10
     - Parts of the required repairs were missing from their design.
     - medium
     - They were built: the report readers, the aged BUFx4_ASAP7_75t_L case and ``-j $(WORKERS)`` (``make test``
       runs the ``signoff`` target).
     - S11, S15 and S16.
   * - F11
     - Renew could remove rows of the same shape or excuse cells of a broken build.
     - medium
     - Renew touches only the ageing rows and the left-out rows of the release's cells at the given stress's corners
       and fresh, adds a left-out row only from a run record and its misses, and refuses when a record is missing or
       stale.
     - ``tests/test_pending.py``: ``test_a_missing_input_is_refused_and_the_list_is_kept`` and
       ``test_a_row_the_build_no_longer_shows_is_removed_and_rows_of_other_corners_stay``.
   * - F12
     - The release file, the stress file and a cache that cannot be written were not among the checks.
     - medium
     - The release and stress files are read before any command holds the build folder, and the cache is probed with
       a file written and removed.
     - ``tests/test_pool.py``: ``test_a_cache_that_cannot_be_written_stops_the_pool_before_any_run``.
   * - F13
     - A cell whose every deck hangs would cost 1800 s a deck, and SIGXCPU can leave a core.
     - medium
     - The ceiling is set with ``prlimit`` on the started process, never in ``preexec_fn``. Once a run of a cell
       reaches it, from the cache too, the cell's other runs are not started. No core is written.
     - ``tests/test_pool.py``: ``test_a_group_stops_once_one_of_its_runs_reaches_the_ceiling``.
   * - F14
     - An empty merge or derate could exit 0.
     - low
     - Both fail.
     - ``tests/test_merge_view.py``: ``test_no_file_at_all_fails_even_with_every_cell_on_the_list``;
       ``tests/test_derate.py``: ``test_no_cell_to_derate_is_an_error_and_writes_nothing``.
   * - F15
     - The mark could leak into scaled files, and an old build could stop on unmarked ratio files.
     - low
     - Scale copies the fresh library, so no scaled file carries the mark. ``make`` runs the fit on every build, so an
       old build's ratio files are written again.
     - ``tests/test_liberty_scale.py``: ``test_the_scaled_file_does_not_carry_the_ratio_mark``.
   * - F16
     - The digest does not bind the key.
     - low
     - None needed. The key is part of the digested body, and the entry's key must be its file's.
     - ``tests/test_pool.py``: ``test_corrupt_entry_is_removed_and_rerun``.
   * - F17
     - The stress file's keys were not checked.
     - low
     - None needed. The stress reader already refuses an unknown key, naming the file and line.
     - ``tests/test_stress.py``.

Downstream, path replay and usage states
----------------------------------------

P1 to P5 came from a pre-study of mapping, timing and path replay, run with scripts outside the project on a 16-bit
ripple adder and a 4x4 multiplier, and from probes of the built libraries. P6 was found while the downstream check was
built. The downstream check covers P3, P5 and P6. The parts that cover the others are not built yet, and each stands
on ``signoff/pending`` under the row named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - cin to sum[0] of the 16-bit ripple adder with a = 0001 and b = 0 is 73.32 ps in STA against 64.65 ps in
       ngspice rising (+13.4%) and 79.64 ps against 69.89 ps falling (+13.9%), and +12.8% and +13.2% aged, all with
       full-swing pin capacitances. At one AOI22xp5, A1 and A2 both follow cin, so STA took the ``!A1 & A2 & B1``
       arc (14.75 ps) while the circuit took ``A1 & !A2 & B1`` (13.34 ps). Lowering every pin capacitance by 10% to
       15% brought the long and the short path within 9%.
     - high
     - The capacitance method is settled with the replay, judged on a long and a short path with internal nets, and
       chosen as a measurement (full-swing charge, charge to the delay threshold, or delay-matched). The replay
       refuses a path on which a side pin moves with the launch.
     - Not built yet. ``ucal replay`` will cover it (``ucal:unbuilt:path-replay``) with the replay gate on both
       paths, fresh and aged, and a case whose reconvergent path is refused.
   * - P2
     - MAJIxp5 B to Y falling with A = 1 and C = 0, at 320 ps and 0.36 fF, is -12.877 ps under uniform stress and
       -4.286 ps in the all-high state (which stresses no PMOS). The ratio gap is +200% where uniform is 8.6 ps
       faster.
     - medium
     - The gap is taken only where both delays exceed the 2 ps floor, and the rest is listed. Whether the uniform
       view bounds a state is decided on the signed difference in ps.
     - Not built yet. ``ucal gap`` will cover it (``ucal:unbuilt:gap-study``) with this point listed as under the
       floor, and a case with unequal gaps in both orders that picks the same worst.
   * - P3
     - INVx1 and NAND2xp5 stand at 0.83 and 0.84 of their unseen-point limit in the scaled view. Mapping without
       INVx1 ends in ``ABC failed with status B``, which would stop every view's timing and the replay gates.
     - medium
     - The common subset is taken over the directly simulated views. A view that lacks a mapped cell is reported
       as not timed, by name, and listed.
     - ``tests/test_downstream.py``: ``test_a_scaled_view_without_the_inverter_is_not_timed_while_the_others_are``
       (the scaled view is not mapped and not timed, each with its row, and fresh, aged, state and fresh with the
       derates are timed) and ``test_the_subset_keeps_cells_in_every_view_whichever_view_lacks_one``.
   * - P4
     - Reading the LEF for a variant cell raises ``no MACRO``, and ``signoff run --only liberty`` on a variant
       library ends ``SIGNOFF FAIL: there is no MACRO AOI22xp5_ASAP7_75t_R_s0100``. A variant cannot join
       ``[library] cells`` of ``signoff/aged.toml``, which is judged at every corner.
     - medium
     - Ucal writes a variant LEF (the base MACRO renamed) and variant netlists, and the variants have a ``signoff``
       configuration of their own. A probe with one renamed MACRO passed the liberty check 8 of 8.
     - Not built yet. The variant cells of usage-conditioned timing are the later, block-level step of the gap
       study and stand under its row (``ucal:unbuilt:gap-study``). ``signoff run`` on the variant configuration
       will cover it.
   * - P5
     - MAJIxp5's early factor for rising inputs is 0.3320. At 320 ps and 0.36 fF the fresh -4.286 ps becomes
       -1.423 ps derated, against -12.877 ps aged, so the early-derated stage is 11.45 ps later than aged.
     - medium
     - The factors are the extremes of the ratios at grid points and bound nothing between them. MAJIxp5's rising
       inputs break the early bound at the largest slews and the smallest loads even where every delay is above the
       2 ps floor: in the CI build of commit 46728c8, A to Y falling with B high and C low, at 320 ps and 0.54 fF, is
       13.11 ps fresh and 2.496 ps aged looked up bilinearly, a ratio of 0.190 against that build's early factor of
       0.3375. The endpoint check lists the path stages at or under the floor.
     - The design ``slow_maji`` of ``tests/cases/downstream/`` drives MAJIxp5 at 320 ps, and ``make test`` finds
       its stage and the broken early bound, each as a row that must stand on ``signoff/pending``, and
       ``reports/downstream_tt.md`` gives both with their figures.
       ``tests/test_downstream.py``: ``test_a_stage_at_or_under_the_floor_in_either_view_is_listed`` (2 ps and just
       above it, in each view) and ``test_the_bound_is_judged_on_unequal_values_in_both_orders``.
   * - P6
     - ABC in Yosys 0.69 maps onto a library only if it has a buffer. Without BUFx8 the common subset ends in
       ``ABC failed with status B`` as it does without INVx1, and without NAND2xp5 in status 6, while only INVx1 and
       NAND2xp5 were marked as support cells.
     - medium
     - BUFx8 is marked ``support`` too, and a support cell missing from the common subset stops the check by name.
       A scaled view that lacks one is not mapped, and stands on the list.
     - ``tests/test_downstream.py``: ``test_a_support_cell_outside_the_subset_stops_with_its_name``; the tests map
       onto a library of the three support cells from ``reports/samples/``.

One home for each fact
----------------------

Moving each stage into its package (``ucal/ageing``, ``ucal/checks``, ``ucal/report``) brought together code that
had been written twice, and some of the copies did not agree. The cases below were found by reading the copies side
by side. Each was settled on the stricter copy. A build after the move (commit a922673) wrote the same per-cell and
merged Liberty files, leakage records and SDC as a build of a3439f0, and ratio files that differ only by the ratio
mark and the file hashes added between the two.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - ``ucal lib scale`` read ``when`` with bus bits (``A[0]``) and took ``A & !A`` as a state, while the ageing
       check refused both, so a ratio file could match an arc that the check called garbled.
     - low
     - One parser in ``ucal/liberty/arcs.py`` refuses both.
     - ``tests/test_liberty_arcs.py``: ``test_a_when_we_do_not_read_fails``; ``tests/test_liberty_scale.py``:
       ``test_a_bus_bit_or_a_pin_held_both_ways_in_a_when_fails``.
   * - H2
     - The header reader took a load unit of ``ff`` or ``pf`` only, while the fit and the derate took any prefix.
     - low
     - One unit reader in ``ucal/liberty/units.py``.
     - ``tests/test_liberty_arcs.py``: ``test_table_units_in_picoseconds_and_femtofarads``,
       ``test_a_unit_we_do_not_read_fails``.
   * - H3
     - The fit's reader of a misses file took a cell name with a space and a reason of blanks, where the scaled
       report's refused them.
     - low
     - One reader and one writer in ``ucal/build.py``, beside the file's path.
     - ``tests/test_build.py``: ``test_a_garbled_misses_file_fails_at_its_line``,
       ``test_a_missing_or_undecodable_misses_file_fails_by_name``.
   * - H4
     - The fresh report typed ``signoff``'s gates (25% and 5% or 2 ps) as text, so a tighter limit in the
       configuration would have been reported with the old number.
     - low
     - The report reads the kit median's bound from the reference item of ``signoff``'s report. That report does not
       state the arcs bound, so the report gives the arcs check's status instead of a number.
     - ``tests/test_messages.py``: ``test_the_gate_of_the_kit_median_is_read_from_signoff_report`` and the garbled
       report cases.
   * - H5
     - The aged report printed the derate's 2 ps floor from a second constant in seconds, and the scaled report
       printed the gate's floor where it meant the derate's.
     - low
     - The derate's floor lives once in ``ucal/ageing/derate.py`` (``FLOOR_PS``) and the gate's in
       ``ucal/ageing/fit.py``, and each report prints each from its own home.
     - ``tests/test_aged_report.py`` and ``tests/test_scaled_report.py``, on the text of both reports.
