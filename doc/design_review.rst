Design review
=============

Two rounds of findings on the plan of Ucal are kept here. The first came from three readers who had only the
statement of work and the plan, the second from one reader of the plan and the specification, with nothing
simulated. Each row below says which test or run of this repository covers the fix, and what was run here to show a
case where that was needed. A row whose part is not built yet says so, and that part stands on ``signoff/pending``
with the rule in its reason.

First review
------------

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
       ``test_key_covers_osdi_spiceinit_and_version``. The NMOS fault itself comes with the aged view.
   * - R2
     - One derate per cell and output edge, while OpenSTA picks ``-rise`` and ``-fall`` by the related pin's edge,
       so the large factor of AOI22xp5 would land on arcs that did not age.
     - high
     - Arcs are classed by cell and input edge.
     - Not built yet (``ucal:unbuilt:derate-sdc``). The one-instance test with ``-rise`` alone comes with the SDC.
   * - R3
     - The scaled view wrote no netlist, so every cell at ``tt_scaled`` could not run and the inverted-ratio fault
       could never fail a check.
     - high
     - The aged netlists are also written under ``tt_scaled``, and ``make`` checks that every corner of
       ``signoff/aged.toml`` has every cell's netlist before ``signoff run``.
     - Not built yet (``ucal:unbuilt:scaled-view``).
   * - R4
     - Merge, parsing the per-cell file and writing it with the same patched writer, swapped the index back, so the
       index-swap fault was not caught.
     - high
     - ``signoff`` reads per-cell files at tt and ``tt_scaled`` and merged files at ``tt_aged`` and ``tt_state``.
     - ``signoff/fresh.toml`` reads the per-cell files. The fault and ``signoff/aged.toml`` are not built yet
       (``ucal:unbuilt:fault-index-swap``).
   * - R5
     - A cell missing from one view breaks linking downstream, a dropped support cell leaves ABC without gates, and
       a dropped arc makes OpenSTA skip paths silently.
     - high
     - Mapping and timing use the subset of cells present in every compared view, print what was left out, and stop
       with a named message when a support cell is missing. A cell with any failed run or missed arc is left out
       whole, never written with an arc missing.
     - ``tests/test_char.py``: ``test_a_cell_with_one_failed_arc_is_left_out_whole``. The common subset is not
       built yet (``ucal:unbuilt:downstream``).
   * - R6
     - A refined grid broke the fixed training indices, could make a table square, and pushed AOI22xp5 past 50 KB.
     - medium
     - Refinement adds points to one cell's axis in ``cells/release.toml`` (``extra_slews_ps``, ``extra_loads_ff``),
       and ``ucal.config`` refuses any cell whose axes end up of equal length. The templates carry the index once.
       Training points are chosen by value with both ends of each axis.
     - ``tests/test_char.py``: ``test_square_grids_are_refused`` and
       ``test_every_table_is_not_square_and_the_largest_cell_fits_on_the_largest_grid`` (AOI22xp5 on 8 x 9),
       ``test_a_refined_axis_that_makes_a_square_table_is_refused``. ``ucal check`` holds every written file to
       the size and shape rules. The training points come with the ratio fit (``ucal:unbuilt:ratio-fit``).
   * - R7
     - The decks' options were looser than those ``signoff`` re-simulates with, leaving a thin margin between points.
     - medium
     - Every transient deck carries ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and a maximum step of
       a fiftieth of its window.
     - ``tests/test_char.py``: ``test_every_transient_deck_carries_the_options_signoff_simulates_with``, and the
       arcs check of ``signoff run signoff/fresh.toml``.
   * - R8
     - OpenSTA times the slowest ``when`` arc between two pins while the ngspice replay holds one state, so exact
       tables could miss the 10% bound.
     - medium
     - STA gets the replay's constant inputs through ``set_case_analysis``.
     - Not built yet (``ucal:unbuilt:path-replay``).
   * - R9
     - The kit-error histograms would run before the fresh ``signoff run`` wrote ``reference.tt.csv``.
     - medium
     - ``make report`` runs after the fresh ``signoff run`` and fails when the file is missing or older than the
       library.
     - Not built yet (``ucal:unbuilt:histograms``).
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
     - Tables are written as simulated and never clamped. Each such entry will stand on the pending list with its
       values, and the derate keeps the worst ratio as measured.
     - ``tests/test_ageing_cases.py`` runs the case (320 ps, 0.36 fF: Y falls in 38.9 ps fresh and 34.0 ps aged on
       2026-12-19). The invariant check is not built yet (``ucal:unbuilt:monotone-ageing``).
   * - R12
     - With every input low, single-stage cells have every PMOS under stress, so their state view equals the aged
       view.
     - low
     - No change. The stress file can name any held state, and the gap study runs every input state of every cell.
     - Not built yet (``ucal:unbuilt:gap-study``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 48

   * - #
     - Case
     - Outcome
     - Fix and cover
   * - 1
     - Leaving out the slow ``when`` arcs of AOI22xp5 A1 (B1B2 = 01 and 10) keeps the cell with only its fast arc,
       so STA reports too much slack without a warning; for NAND2xp5 a lost arc leaves paths untimed.
     - held for the plan
     - A cell with any failed or missed arc is left out of that view whole and listed with the arc and its error.
       ``tests/test_char.py``: ``test_a_cell_with_one_failed_arc_is_left_out_whole`` fails one point of NAND2xp5
       B and finds the cell absent. The common subset across views follows the same rule
       (``ucal:unbuilt:common-subset``).
   * - 2
     - Only late derates are written, so an arc that ageing speeds up stays fresh in early (hold) timing.
     - held
     - The case was run here: AOI22xp5 A1 rising, Y falling, 38.9 ps fresh and 34.0 ps with 50 mV on every PMOS
       (``tests/test_ageing_cases.py``). The derate will also write ``-early`` factors at the smallest ratio of
       each class, with a hold path tested against the aged library. Not built yet
       (``ucal:unbuilt:derate-sdc``, ``ucal:unbuilt:early-derate-case``).
   * - 3
     - The plan let a class of arcs widen the unseen-point gate to 10% or 4 ps with its own error as the reason, so
       a miss could ship and not be listed.
     - held for the plan
     - There is no wider bound. Every arc is held to 5% or 2 ps at its worst unseen point, and an arc that misses
       leaves its cell out of the scaled view and stands on the list with its error. ``signoff/fresh.toml`` sets no
       ``models.wider``. Not built yet (``ucal:unbuilt:ratio-fit``).
