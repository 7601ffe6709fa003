Characterisation method
=======================

Ucal measures every table of a cell in ngspice on the kit's own netlist, with the kit's BSIM-CMG model card loaded
through ``bsimcmg.osdi``. The fresh view runs the netlists as the kit ships them. The aged and state views run the
same decks with a threshold shift on some of the transistors, and the scaled view multiplies the fresh tables by
ratios fitted to a few aged runs. The fresh view is described first, because every other view is built on it.

Netlists
--------

``ucal char`` takes the cell's ``.subckt`` and the ``PM_`` subcircuits it calls from
``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp``, so the layout's resistors and capacitors stay in. Each ``M``
device becomes an ``N`` device, because ngspice runs OSDI models only under that letter, its ``W=`` is dropped
because BSIM-CMG takes ``nfin``, and the ``$X=`` layout comments are stripped. The result is written to
``build/netlists/tt/CELL.sp`` and every deck of the cell includes that file. Pin directions and the cell's area come
from the kit's LEF, and the supply, temperature, units and thresholds from the header of the shipped TT Liberty.

Logic and arcs
--------------

The truth table comes from one operating point for each input vector, each solved on its own on a single instance of
the cell (see Operating points). An output more than 10% of the supply away from both rails is an error. The
function string is a sum of prime implicants. There is one timing arc for each input and each state of the other
inputs in which that input moves the output, with ``when`` naming the state and ``timing_sense`` read from the
direction of the change. For example, AOI22xp5 has twelve arcs,
three on each input, all negative unate, and XNOR2xp5 has four, of which the two with the other input high are
positive unate.

Decks
-----

The templates in ``ucal/decks/`` are plain ngspice text with ``{placeholders}``. A cell's tables come from the first
two, its logic, storage check and leakage from the next three (see Operating points), and the last three serve the
started runs, the stress file and the threshold test.

.. list-table::
   :header-rows: 1

   * - Deck
     - Measures
   * - ``delay.sp``
     - one grid point of one arc: the input rises, the output settles, the input falls, the output settles;
       ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` from the two edges
   * - ``capacitance.sp``
     - the charge into the pin over a rising and a falling swing, the other inputs at the arc's state, divided by
       the supply
   * - ``truth.sp``
     - the output's level for every input vector, one operating point each
   * - ``storage.sp``
     - the output's level after a release from each starting state, for up to 16 vectors
   * - ``leakage.sp``
     - the supply's and the high inputs' power for every input vector, with ground at VSS and at VDD
   * - ``start.sp``
     - the voltage of every internal net of one arc's state before the input moves, for a deck run again from a start
   * - ``stress.sp``
     - the operating point of a cell at its held state, from which ``ucal stress derive`` lists the stressed devices
   * - ``threshold.sp``
     - the gate voltage of one device at a fixed drain current, fresh and shifted

Beside them lies ``aoi22_aged_a1.sp``, which is not a template. It is the deck that ``ucal report aged`` runs as its
second simulation of one aged arc, written apart from the templates so that it shares none of their code.

The input is a straight ramp. Its length over the whole swing is the slew times ``slew_derate_from_library``,
divided by the share of the swing between the slew thresholds, so a 20 ps slew between 10% and 90% is a 25 ps ramp.
Delays run from the input's threshold crossing to the output's, and slews between the two slew thresholds, divided
by the derate. The thresholds are read from the header, never typed in, and ``tests/test_char.py`` moves them with a
case file and finds the decks measuring where it says.

Every transient carries the option line that ``signoff`` re-simulates with
(``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``) and a maximum step of a four-hundredth of its window. The
window after each edge is the ramp plus 50 ps plus 20 ps for each first load of the cell's grid. When the output has
not reached its rail within 2% of the supply by the end of a window, the point is run again with the settling time
doubled, up to three runs in all. A point that still fails leaves its cell out.

The step has to resolve the output's edge, which at a large slew and a small load takes a short part of the window,
and it was settled by halving. On 2026-12-21 a probe with a script outside the project ran every arc of the seven
release cells at every point of its grid, fresh and aged, with the decks of commit 46728c8 at a four-hundredth of the
window and again at an eight-hundredth, each with the decks' own reruns of an unsettled point. The table gives how far
halving moved the entries, also as a share of the gate's limit at each entry (5% of the value or 2 ps, whichever is
larger).

.. list-table::
   :header-rows: 1

   * - View
     - Entries
     - Median change
     - Largest change
     - Largest share of the limit
   * - fresh
     - 3808 delays
     - 0.004 ps
     - 0.22 ps of 341.5 ps, INVx1 cell_fall at 80 ps and 92.16 fF
     - 2.6%, XNOR2xp5 B rising with A high, cell_rise at 320 ps and 5.76 fF
   * - fresh
     - 3808 slews
     - 0.008 ps
     - 0.16 ps of 461.8 ps, MAJIxp5 C rising with A low and B high, fall_transition at 320 ps and 46.08 fF
     - 7.1%, XNOR2xp5 A rising with B high, rise_transition at 320 ps and 0.36 fF
   * - aged
     - 3808 delays
     - 0.004 ps
     - 0.21 ps of 341.4 ps, INVx1 cell_fall at 80 ps and 92.16 fF
     - 2.5%, XNOR2xp5 B rising with A high, cell_rise at 320 ps and 5.76 fF
   * - aged
     - 3808 slews
     - 0.008 ps
     - 0.15 ps of 14.50 ps, XNOR2xp5 A rising with B high, rise_transition at 320 ps and 0.36 fF
     - 7.7%, the same entry

Slews settle more slowly than delays where a fast output edge follows a slow input. At that XNOR2xp5 entry the output
rises in about 14.4 ps during a 400 ps ramp, and the fresh slew reads 14.58 ps at the decks' step and 14.39 ps at a
sixteenth of it. ``tests/test_scaled_build.py`` holds the decks' step to 0.01 ps on halving at five delays of
NAND2xp5 and INVx1 between 220 and 240 ps.

Grid
----

Slews double from 5 ps to 320 ps (seven points). Loads double from the cell's first load (``first_load_ff`` in
``cells/release.toml``) over eight points. The seventh load is the output's ``max_capacitance``
(``max_capacitance_step = 7``), which the build writes as the first load times 64, and the eighth lies above it, so
that a lookup at ``max_capacitance`` interpolates. The two axes must differ in length, because the index-swap fault
needs a table that is not square.

A cell's first load is the kit's ``max_capacitance`` of that cell divided by 64, so that the seventh load, and with
it our ``max_capacitance``, is the kit's. This is also the first load index of the kit's own tables, whose seven
loads double up to ``max_capacitance`` too. The first load does not scale with the drive strength. The kit's TT
Liberty gives its xp33 cells the same ``max_capacitance`` as its xp5 cells (23.04 fF), so their first load is
0.36 fF and not 0.24 fF, and it gives INVx3 92.16 fF, so 1.44 fF and not 2.16 fF. The release's cells start at
0.36 fF (the xp5 cells), 0.72 fF (INVx1) and 5.76 fF (BUFx8).

Where ``signoff`` finds an interpolation error between points over 5% or 2 ps, a point is added to that cell's axis
with ``extra_slews_ps`` or ``extra_loads_ff`` in ``cells/release.toml``.

Liberty
-------

Each table group names a ``lu_table_template`` that carries its index, so the index is written once a grid. Input pins
carry ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``, each the largest over the arc states of the pin
(``capacitance`` is the mean of the other two). There is one ``leakage_power`` group for each input vector, whose value
is the power from the supply and the inputs together, and ``cell_leakage_power`` is their mean. Measured values are
stored to five significant digits.

Each cell is written as a whole library, named ``ucal_fresh_tt_CELL``, to ``build/lib/fresh/CELL.tt.lib``, and
``make`` merges the files into ``build/lib/ucal_fresh_tt.lib``.

Operating points
----------------

The truth table, the leakage and the storage check (see Cells that hold state) are ``.op`` and ``dc`` runs, each a
``.control`` loop over the input vectors of one cell in one ngspice process. Each vector's operating point is solved
from scratch, and nothing but the input sources changes between vectors. The option line is ``klu pivrel=0.1
gmin=1e-18``. ngspice places gmin from every node to ground, so at its default of 1 pS each node at the rail away from
ground would carry about 0.7 pA. In sweeps of the same 32 cells on 2026-12-20 with and without the lower gmin, the two
grounds of one state of AOI321xp33_ASAP7_75t_R gave 17.8 pW and 19.1 pW at the default and agreed at 1e-18.

The decks include a copy of the cell's netlist, ``build/netlists/tt/operating_point/CELL.sp``, in which every
resistor under 1 ohm is raised to 1 ohm (8275 resistors in each flavour, 15 of them in BUFx2). The smallest are
of 10 micro-ohm (251 in each flavour), and ngspice rounds the current through such a resistor to tens of
picoamperes, so Newton stalls and the leakage is lost. The leakage of BUFx2 on the kit's netlist did not converge at
an ``abstol`` of 1e-15 and settled with its output at 0.124 V at 1e-13. At DC the raised resistors carry
picoamperes and drop less than a nanovolt. Transient decks use the netlist as extracted.

Leakage
~~~~~~~

Each state's leakage is the power that its sources deliver: the supply's current times VDD, plus the current into
every input held high times VDD (an input held low delivers none). The two parts are kept apart on the characterised
cell, and the Liberty value is their sum. With every input of OAI22xp5 high the supply gives 23.618 pW and the
inputs 4.686 pW, so the Liberty value is 28.304 pW, and ``tests/test_operating_point.py`` finds both parts again in
a second deck with the cell alone.

The currents must be read with care. The model's source and drain resistances of 1 milliohm round the current of a
device at the rail that is not ground to about 0.11 pA a step, while at the ground rail the current is read to the
last bit. The steps of about 0.23 pA seen in the VDD current of AOI22xp5 are two of these.
Each state is therefore solved twice, once with ground at VSS and once with ground at VDD. The supply's source
stands in series with the VDD pin alone and every input has a source of its own, so the supply part never holds an
input's current, whichever rail is ground. Each solve is a
``dc`` sweep of eight points of a source that no element sees, so the solution gets seven Newton passes more. The
spread of the supply's part over the eight points is kept with the state, and the state takes the ground whose
passes spread least. Leakage runs use a current tolerance (``abstol``) of 0.1 pA. At ngspice's 1 pA a node between
two off transistors stops wherever its currents balance to 1 pA, and two grounds of one state of
OA332x1_ASAP7_75t_L settled nearly 80% apart. Leakage runs never fall back on ngspice's transient operating point,
which settled states of OA332x1 and AOI32xp33 in a wrong solution with the output at the right rail.

A state is a miss when neither ground solves it with the output at its truth-table level, when its power is not
positive, when the chosen ground's spread is above 0.1% of the supply's part (the least change that ageing was
found to make in a state), or when both grounds solved it and their totals differ by more than their two spreads
and that 0.1%. A state that only one ground solves is judged on that ground alone.

The resolution was measured on the leakage runs of the kit sweep of commit 6b1d596 (``ucal sweep --workers 2`` on
2026-12-20, the run of ``reports/kit_sweep.md``), over 23585 of the 23586 states of the cells that reached the
leakage runs. The one left out, a state of AO333x2_ASAP7_75t_R that neither ground solved, is a miss. The
table gives the spread of the chosen ground's eight passes as a share of the state's supply part, and the
difference between the two grounds' totals where both solved, which are solved apart and must not differ.

.. list-table::
   :header-rows: 1

   * - Cells
     - States
     - Spread, median
     - Spread, 99th percentile
     - Spread, worst
   * - BUFx2_ASAP7_75t_R
     - 2
     - below 0.0001%
     - below 0.0001%
     - below 0.0001%
   * - AOI22xp5_ASAP7_75t_R
     - 16
     - 0.0063%
     - 0.027%
     - 0.027%
   * - OAI22xp5_ASAP7_75t_R
     - 16
     - 0.0050%
     - 0.030%
     - 0.030%
   * - every cell of the three netlists
     - 23585
     - 0.0003%
     - 0.026%
     - 0.87%

The two grounds' totals differed by 0.0007% at the median and 0.23% at the 99th percentile, and 183 states were solved
by one ground only. So a state's leakage is resolved to a few hundredths of a percent in most cells, well below the 0.1%
to 1.4% by which ageing moves the states of AOI22xp5, and the spread kept with each state gives the aged invariant its
tolerance. The rounding at the far rail sets a floor of about 0.1 pA a transistor, though, and in 22 cells, 21 of them
of the R flavour, whose leakage is the smallest, a state misses the 0.1%. The largest miss is 1.2% between the two
grounds of NOR5xp2_ASAP7_75t_R at 8.6 pW. Those cells stand on ``signoff/pending`` by name with their figures. The
inputs' share of a state's leakage was 0.44% at the median and 50% at most.

The sweep took 1649 s on two workers for 1683 ngspice runs (the truth table, the storage check and the leakage of
each cell), from an empty cache.

Pool, cache and failures
------------------------

Two workers run ngspice, each in its own folder under ``build/run`` with ``set num_threads=1``. A result is stored under
the SHA-256 of the deck with its includes expanded, the OSDI file, the ``.spiceinit`` and ``ngspice -v``, so a changed
netlist or model card is a miss. Each entry also carries a digest of its own body, and an entry whose digest no longer
matches (a value changed in the file after it was written, say) is removed and run again, as an entry that does not
parse is. A run with an ngspice error, or with a measure that fails, gives no value. A failure that the deck itself
decides (an operating point that could not be found, a timestep too small, a measure that failed, or the CPU ceiling
below) is stored in the cache too, with its reason and the measures it was judged on, so that a rerun reports the same
failure at once instead of running the deck again. Any other failure (a measure missing from a log cut short, a file or
library that did not load, a run killed from outside or by the pool as it stops) may come from the run's surroundings,
so it is not stored and runs again. The failed cell is left out of the written library and listed in
``build/lib/fresh/misses.tt.txt``, and ``signoff`` then fails the cell's ``present`` item until it is mended or stands
on ``signoff/pending``.

A run's reason names the run (``INVx1_ASAP7_75t_R.fresh.delay.A.any.40ps.2.88fF failed: measure delay_fall
missing``) and no folder, because it reads the same from the cache and in whichever worker folder the deck landed,
and a pending row quotes it. The progress line prints each failure as it happens with the deck and log it left in
``build/run``.

``ucal char`` exits with 1 when a cell is left out, unless ``signoff/pending`` (or the list given with
``--pending``) holds the row of the ``signoff`` configuration that judges the view: ``fresh:liberty:CELL/tt/present``
for fresh, and ``aged:liberty:CELL/CORNER/present`` for the aged, state and scaled views. A row about anything else
of the cell, or under another configuration's name, excuses nothing. The run prints each cell left out and the row it
stands on, and ``make`` stops before ``ucal check`` and the merge. ``ucal merge`` takes its cells from the release,
and a cell without a file fails the merge unless it stands on the list in the same way.

A run holds its build folder with an ``flock`` on ``build/ucal.lock``, and a second run on the same folder stops at
once with a message that names it. The kernel drops the lock when the holding process ends, even by ``kill -9``, so
no stale lock is left. Every ngspice run that the pool starts inherits the lock, so a run killed while its ngspice
runs are still going keeps the folder until they end too. Any command that runs the pool on a build folder takes it
through ``ucal.files.hold``.

A run first finds everything it shares: the kit's netlist, LEF and shipped header of each cell's flavour, with every
cell of the run in the netlist and the LEF, the model card and the OSDI file, each opened and read, the worker count,
the worker folders with their ``.spiceinit``, and a cache with only files in its entries' places. Any of these that is
missing stops the run with one line that names it, and nothing of the earlier run is touched. Only then does the run
remove the old file of each of its cells and the old ``misses.tt.txt`` and ``run.tt.json``, so a cell that is left out
for its own reasons (a refusal for its kind, a failed run, or a file over the size limit) keeps no file from an earlier
run. A run of the whole release also removes the per-cell files of its corner for cells that the release no longer
lists. The fit does the same with its ratio files and records, and ``ucal scaled`` and ``ucal derate`` read and tie
every record of the fit before they remove their own outputs.

Liberty files, cache entries, decks and the run's records are written to a temporary name in the same folder and
then renamed into place. A full disk or a kill leaves the old file or none, and never part of one.
The cache keeps every result finished before a run was cut short, so the run after it gives the same files byte
for byte. Ctrl-C kills the ngspice runs still going and exits with 130.

While they run, ``ucal char`` and ``ucal sweep`` print on standard error, at most once a second, the runs done out
of the current batch of the pool (the truth tables, then the leakage or the tables), how many came from the cache or
failed, and the cell of the last run. A last line gives the totals, which
``build/lib/fresh/run.tt.json`` also keeps.

Operating points that fail
~~~~~~~~~~~~~~~~~~~~~~~~~~

When Newton, gmin stepping and source stepping all fail, ngspice 45 falls back on a transient operating point, a
10 us transient stepped towards a steady state with no count on its steps. On the aged BUFx4_ASAP7_75t_L every
transient deck failed its operating point, and about 40% of them then stayed in that transient (one run was stopped
after 1239 s). No option of ngspice puts a count on it (``itl1``, ``itl4``, ``itl6``, ``gminsteps`` and ``srcsteps``
were tried on a hanging deck), so every run's ``.spiceinit`` turns it off with ``optran 1 1 1 0 10u 0``, and a deck
whose operating point fails now fails in under a second. None of the release's decks reaches that fallback, so their
results do not change.

Such a deck is then run again from a start. One ``.op`` run an arc, on the copy of the netlist with its resistors
raised to 1 ohm, with the arc's side inputs held and the input low, gives the voltage of every node on the cell's
internal nets. The deck runs again (its name ends in ``.started``) with an ``.ic`` line of those voltages after its
held sources. Without ``uic`` the nodes are held only while the operating point is solved and are released for the
transient, so Newton converges at once and the circuit settles on the kit's own netlist before the first edge. On the
aged BUFx4_ASAP7_75t_L the started deck at 5 ps and 2.88 fF agrees within 1% with the same deck run on a copy whose
resistors under 0.05 ohm are raised to 0.05 ohm, which converges by itself (``tests/test_operating_point.py``).

Every ngspice run also has a ceiling of 1800 s of CPU time (``RLIMIT_CPU``, which ends the run with ``SIGXCPU``).
The slowest runs seen are the kit sweep's leakage decks of nine-input cells (185 s), and a release deck takes under
2 s, so the ceiling only ever turns a run that would never end into a failed one. A run stopped there is stored as
a failure, with the ceiling it met, and runs again under a higher one. Once one run of a cell in a view meets the
ceiling, here or in the cache, the pool starts no other run of that cell and view, because a netlist that hangs in
one deck tends to hang in the rest, and each would cost the whole ceiling.

Cells refused for their kind
----------------------------

Ucal characterises combinational cells with inputs and one output. Before anything is written or run, the
netlist's ports are matched with the LEF's pins, and a cell of another kind is refused by name with its reason:
no signal pin (the decap cells), no input (the tie cells), more than one output (``HAxp5`` and ``FAx1``) or a pin
that is neither input nor output. The message reads ``TIEHIx1_ASAP7_75t_R: refused, it has no input (outputs H)``.
A refused cell is left out and never stops the other cells of the run. A cell whose ports differ from its LEF pins,
or which the LEF does not hold, fails instead of being refused, because that points at the kit or the release file
and not at the cell.

Cells that hold state
~~~~~~~~~~~~~~~~~~~~~

A cell that holds state is found before any transient runs. For up to 16 input vectors (all of them in a cell of up
to four inputs, and a fixed sample in a larger one), the cell is also solved from four starting states. A starting
state pulls every internal net through 1 S toward one rail or the other (every net to VSS, every net to VDD, and the
two alternating patterns), and a ``dc`` sweep then fades the pull by twelve decades to nothing in 40 steps. A
combinational cell settles at its one solution from every start. A cell whose output settles at 0 from one start
and at 1 from another, or at a level other than its truth table's, holds state, and it is refused by name, for
example "DFFHQNx1_ASAP7_75t_R: refused, it holds state (QN settles at 0 and at 1 for !CLK & !D from different
starting states)". The pulled start may fall back on ngspice's transient operating point, which AOI22xp33, HB4xp67
and BUFx16f need, because the pull fixes every net and leaves no state to choose. The releases and the truth table
never fall back, so a vector that gmin and source stepping cannot solve leaves its cell out.

Kit sweep
---------

``ucal sweep`` runs the truth table and the leakage of every cell in the kit's three netlists, in ``.op`` runs only,
and prints one line a cell: ``pass``, or ``refused`` or ``failed`` with the reason. The cells are the subcircuits of
each netlist except the ``PM_`` parasitic ones, 208 in each flavour of ASAP7, of which six decap cells, two tie
cells and two two-output cells are refused by their pins. The sweep uses the release's corner, the LEF and the
build's cache, and writes its netlists and run folders under ``build/sweep/``, so they never mix with the
release's. ``ucal sweep CELL...`` limits it to the named cells.

``build/sweep/record.json`` keeps each cell's outcome, the commit, the worker count, the runs, the cache hits and
the time, and ``ucal report sweep -o reports/kit_sweep.md`` writes the report from it. The report refuses the
record of a sweep of named cells. The sweep exits non-zero when a cell fails and ``signoff/pending`` does not hold
the row ``ucal:miss:sweep/CELL`` for it. Refused cells do not fail the sweep.

Ageing
------

The end-of-life views model bias temperature instability as a rise of the threshold voltage of the stressed
transistors. Everything else about a cell stays as it is in the fresh view: the same netlist with its parasitics, the
same decks, the same grid. A view only changes which devices carry a shift.

Threshold shift
~~~~~~~~~~~~~~~

A shifted device gets the BSIM-CMG instance parameter ``delvtrand=-SHIFT`` on its own line. DELVTRAND enters the
model's gate drive, and a negative value raises the magnitude of the threshold of either polarity. The shift is
written by one method object (``ucal.spice.netlist.InstanceOffset``), so that another way of placing it, such as a
source in series with the gate, could take its place without touching the views. A shift of zero leaves the device
line as it is.

``tests/test_threshold_shift.py`` proves the shift on one ``pmos_rvt`` and one ``nmos_rvt`` of the TT card, each with
nfin 3, written through the same code as every cell. The gate is swept at \|Vds\| = 0.7 V in 3 mV steps, and the
gate voltage is read where the drain current crosses 300 nA, fresh and shifted. The sweep is repeated from eight
starting points an eighth of a step apart. The eight shifts give the extraction's noise (their standard deviation),
and the test passes when the mean shift is 50 mV within five times that noise. A noise under 1 uV (ten times the
0.1 uV to which the gate voltages are printed) is treated as no spread at all, and a tolerance above 1 mV as too
coarse to prove anything. Either way the test fails as undecided rather than pass. A step that divides 50 mV
is avoided, because the fresh and the shifted crossings then fall at the same place between two points and their
interpolation errors cancel (at 1, 2.5, 5 and 10 mV the eight shifts agreed within 0.1 uV). The run of the test at
commit 240569d on 2026-12-20 gave:

.. list-table::
   :header-rows: 1

   * - Device
     - \|Vgs\| at 300 nA, fresh
     - shifted
     - Mean shift
     - Noise
     - Tolerance
   * - pmos_rvt, nfin 3
     - 0.23107 V
     - 0.28107 V
     - 49.9999 mV
     - 0.0181 mV
     - 0.0906 mV
   * - nmos_rvt, nfin 3
     - 0.24669 V
     - 0.29669 V
     - 50.0000 mV
     - 0.0213 mV
     - 0.1067 mV

The same test also shifts both devices through a stress file with 50 mV on PMOS and none on NMOS. The PMOS must move
by 50 mV and the NMOS by nothing, each within the tolerance of its own direct measurement above, so a shift of the
wrong sign or on the wrong polarity fails it.

Stress files
~~~~~~~~~~~~

A stress file (``stress/eol.toml`` for the first release) gives the stress's name, the shift of each polarity
(``shift_v = { pmos = 0.05, nmos = 0 }``) and, for each cell, the held input state and the transistors that it
stresses. ``ucal stress derive`` writes the file. It solves the fresh netlist of each cell at its held state (every
input low in the first release) and lists each PMOS whose source is more than VDD/2 above its gate and each NMOS whose
gate is more than VDD/2 above its source. The source of a PMOS is taken as the higher of its two channel terminals
and that of an NMOS as the lower, whichever the kit's netlist writes first. The file says which command wrote it, and
``make`` fails when the committed file differs from what that command writes now. A stress file that names an
unknown cell or transistor, has a negative or missing shift, or holds a garbled line fails with the file and line.

With every input low, all PMOS of AOI22xp5, OAI211xp5, MAJIxp5, INVx1 and NAND2xp5 are on, so their state view
shifts the same devices as the aged view. XNOR2xp5 leaves M9 off (its gate is driven by the inner inverter, which is
high), and BUFx8 stresses only M10 and M11 of its ten PMOS, because the first stage holds the output stage's PMOS off.
BUFx8 also lists the eight NMOS of its output stage, which carry no shift under this stress because its NMOS shift is
zero.

Views
~~~~~

.. list-table::
   :header-rows: 1

   * - View
     - Shifted devices
     - signoff corner and netlists
     - Per-cell file and library
   * - fresh
     - none
     - ``tt``, the kit's netlists
     - ``build/lib/fresh/CELL.tt.lib``, ``ucal_fresh_tt_CELL``
   * - aged
     - every PMOS (uniform stress)
     - ``tt_aged_eol``, ``build/netlists/tt_aged_eol/CELL.sp``
     - ``build/lib/aged/CELL.tt_eol.lib``, ``ucal_aged_tt_eol_CELL``
   * - state
     - the devices the stress file lists
     - ``tt_state_eol``, ``build/netlists/tt_state_eol/CELL.sp``
     - ``build/lib/state/CELL.tt_eol.lib``, ``ucal_state_tt_eol_CELL``

The aged view stands for the representative transistor of the cross-layer ageing paper (Oboril and Tahoori,
"Cross-Layer Approaches for an Aging-Aware Design Space Exploration for Microprocessors", Section II), one
transistor whose stress stands for the average of a block, placed on every PMOS. The state view instead places the
shift where one held state puts it. The stress's name goes into every corner, folder and library name, so a second
stress never writes over the first. Each view's cells are merged into ``build/lib/ucal_aged_tt_eol.lib`` and
``build/lib/ucal_state_tt_eol.lib``, and ``signoff/aged.toml`` judges the merged files on the very netlists that
``ucal char`` wrote. The first line of each such netlist names the stress and every shifted device
(``M4+50mV M5+50mV ...``), and leaves the view's name out, so that a state view that shifts the same devices as the
aged view is served from the aged view's cached runs.

For example, AOI22xp5 with A2 = 1 and B1 = B2 = 0, at 320 ps and 0.36 fF: when A1 falls, Y rises through the weaker
PMOS in 64.40 ps aged against 41.74 ps fresh. When A1 rises, Y falls in 34.30 ps aged against 39.15 ps fresh, because
the weaker pull-up fights the pull-down for less time. Both views of AOI22xp5 give these figures, since every PMOS is
stressed in its held state. These figures, and those of the next two subsections, come from the CI build of commit
46728c8.

Ageing invariants
~~~~~~~~~~~~~~~~~

``ucal check --fresh build/lib/fresh`` holds each aged and state file to its fresh file. Every delay and transition
entry of the aged view must be at least the fresh one. A table with entries below fresh is reported once, with the
number of such entries and the worst one (the largest fresh minus aged), its slew and load and both values. Every
state's leakage must not rise. The leakage record beside each Liberty file (``CELL.tt_eol.leakage.json``) keeps each
state's figures on each ground that solved it, and the check compares a state on one ground in both views, the one
solved in both with the least spread. It compares three parts apart: the channel (the supply's part less what leaves
through the inputs held low), the current into the inputs held low (gate tunnelling from the on PMOS, which ageing
raises), and the power of the inputs held high. A part is above fresh when it rises by more than how finely the two
views read it. For each view that is the spread of its eight passes on the chosen ground and the distance to the
other ground's solve of the same state, which is a second run of the state from scratch.

Most misses are the falling outputs that a PMOS-only shift speeds up, and the current into the inputs held low,
which rises in every cell (in AOI22xp5 with every input low, from 3.385 pW to 3.807 pW). Two cases are rising
outputs. XNOR2xp5's A and B arcs to a rising Y are faster aged at large slews (14.74 ps against 20.17 ps at 320 ps
and 0.36 fF), and in BUFx8's state view, where only the first stage's PMOS is shifted, Y rises faster at all 56
points, because the first stage falls against a weaker pull-up. There is no noise floor, so an entry a hair below
fresh is a miss too.

The entries are written as simulated and never clamped. Each miss stands on ``signoff/pending`` as a row
``ucal:miss:ageing/CORNER/CELL/...`` with its values, and ``make`` fails when the rows printed by the check and the rows
on the list differ in either direction, so the list follows the build. ``ucal pending --renew --stress
stress/eol.toml`` writes those rows from the build, together with the row of every cell left out of a view, and keeps
every other row (``ucal:unbuilt:``, ``ucal:tool:`` and the sweep's) and every comment where it stands. It prints each
row it added, removed or renewed in place, and refuses to run when an input it needs is missing or a fit record is
stale.

Faults
~~~~~~

.. list-table::
   :header-rows: 1

   * - Fault (``tests/faults/``)
     - Caught by, in ``signoff/aged.toml``
   * - ``shift_sign.patch``: ``delvtrand=+SHIFT``
     - ``tests/test_threshold_shift.py``, which measures -50.000 mV
   * - ``shift_nmos.patch``: the stress file's PMOS shift lands on NMOS
     - ``tests/test_ageing_cases.py``: AOI22xp5 A1 to Y rising at 320 ps and 0.36 fF is 0.84 times fresh, where
       above 1.3 times is wanted
   * - ``merge_fresh.patch``: merge takes AOI22xp5 of the aged view from the fresh view
     - ``signoff``'s arcs check of AOI22xp5 at ``tt_aged_eol``
   * - ``inverted_ratio.patch``: scale divides every table by its ratio
     - ``signoff``'s arcs check of AOI22xp5 at ``tt_scaled_eol``
   * - ``index_swap.patch``: the writer swaps index_1 and index_2 of every non-square template and re-cuts the values
     - ``signoff``'s arcs check of AOI22xp5 at ``tt_scaled_eol``, on the per-cell file that the fault's build writes

The scaled view and the derates
-------------------------------

The aged view costs a whole characterisation. The scaled view makes the end-of-life library from the fresh one and a
ratio table for each arc, fitted on a few aged runs. For each arc and table kind we fit the aged-minus-fresh
difference, not the ratio, because a delay near zero makes the ratio swing or change sign. The training sub-grid is
chosen by value on each axis, both ends and every other interior point (5, 20, 80 and 320 ps, and the first, third,
fifth, seventh and eighth load), so it follows the grid when refinement adds a point. The fitted difference anywhere is
the bilinear interpolation of the trained differences, linear in slew and in load. The ratio table is then
(fresh + fitted difference) / fresh at every point of the fresh grid, so that ``ucal lib scale`` gives exactly fresh
plus the fitted difference there. A fresh entry of zero has no ratio, and its cell is left out.

Each state's leakage ratio comes from one ``.op`` run of every state on the aged netlist, over the fresh file's value
of the state, and ``cell_leakage_power`` takes the ratio of the means. The pin capacitance stays fresh, because the
scaled view scales the timing and the leakage only. In the aged view of the CI build of commit 46728c8 the shift moves a
pin's capacitance by at most 2.4% (AOI22xp5 A1 falling, 0.4832 fF aged against 0.4949 fF fresh), well inside the factor
of 1.35 to which ``signoff`` holds it.

``ucal fit --stress stress/eol.toml`` writes the aged netlists under ``build/netlists/tt_scaled_eol/``, so that
``signoff`` holds the scaled files to the aged transistors, and runs the training points, the leakage and the truth
table on them. It then proves the fit at every unseen point, all simulated directly. These are the 36 grid points that
were not trained and the 42 midpoints of every slew interval by every load interval, the last ones included, where
the fresh netlist is run too. At an untrained grid point the scaled value is the scaled table's entry. At a midpoint
it is judged twice, as the fresh run there plus the fitted difference and as the scaled table's bilinear lookup, which
is what STA reads, and the larger miss counts. A point passes when it is within 5% of the aged run or 2 ps, whichever
is larger. There is no wider bound for any class of arc, and an arc that misses anywhere leaves its whole cell out.

The fit writes, for each cell, the ratio file ``build/ratios/CELL.tt_eol.ratio.lib`` (a Liberty library on the fresh
file's templates), the aged leakage record, and the record of every unseen point with both values, which also holds the
SHA-256 of the fresh file and the stress file it was fitted from and of the ratio file and leakage record it wrote.
The ratio file is marked as one with a user attribute that Liberty's own ``define`` declares
(``ucal_ratio_library : true``), and ``ucal lib scale`` refuses a file without the mark, so a fresh library given as
the ratio file is not multiplied into itself. ``ucal scaled`` scales each cell that passes into
``build/lib/scaled/CELL.tt_eol.lib``, refuses a record any of whose four files has changed since, naming the file,
and removes the files of every other cell. A cell left out must stand on ``signoff/pending`` under ``signoff``'s row
``aged:liberty:CELL/tt_scaled_eol/present``, with the arc, the point and both values as its reason. ``ucal fit``
fails when it fits no cell at all. ``ucal check --unseen build/ratios --stress stress/eol.toml --fresh
build/lib/fresh`` then holds every written file to its record: the four files must be those of the record, the record
must hold exactly the unseen points of the file's grid, its scaled values must be the file's entries, and every point
must pass. This is the accuracy gate,
and it never stands on the list. The scaled files also go through the ageing invariants, and their misses stand on the
list beside the aged ones.

The fit run of the CI build of commit 46728c8 (``reports/scaled_tt.md``) gave the figures below. Every cell's worst
point is a midpoint at 240 ps, where the table's lookup misses more than the fit, because the delay bends between 160
and 320 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells that passed the unseen-point gate
     - 7 of 7
   * - Largest error over its limit
     - 0.810, INVx1 cell_fall at the midpoint of 240 ps and 2.16 fF (aged run 49.16 ps, scaled table 47.17 ps)
   * - Runs to make the ratio tables
     - 701, which is 35.8% of the 1959 runs of the direct aged view
   * - Runs to prove them
     - 4080, which is 2.08 times the direct view, because the midpoints run on both netlists

``ucal derate`` writes ``build/sdc/derate_tt_eol.sdc`` from the same ratios. OpenSTA picks ``-rise`` and ``-fall`` by
the edge of the related pin, so a class is one cell and one input edge. A positive unate arc puts its ``cell_rise`` in
the rising class, a negative unate arc its ``cell_fall``, and a non-unate arc both. For each class the late derate is
the largest ratio of its arcs and grid points, and the early derate the smallest, both taken as measured and never
clamped to 1, and rounded outward to four decimals. Only points where the fresh and the aged delay both exceed 2 ps
count, and those left out are listed in the SDC and the report (ten points of MAJIxp5 in the fit run above, whose
falling delays cross zero at large slews). Derates are written for cells of the scaled view only, and ``ucal derate``
decides which those are from the fit's records as ``ucal scaled`` does, refusing a stale record and failing when a cell
left out does not stand on the list or when no cell is left to derate. An early derate can be far below 1 where a
falling output gets faster at a large slew (0.2994 for XNOR2xp5's rising inputs in the fit run above), and no transition
is derated, since ``set_timing_derate`` moves delays only. A cell name that matches no library cell would only warn in
OpenSTA, so the test that reads the SDC into ``sta`` fails on any warning.

Note that OpenSTA multiplies a delay by its factor, so an early factor below 1 makes a negative delay later, not
earlier. The SDC of the CI build of commit 46728c8 lists MAJIxp5 B to Y falling with A high and C low, at 320 ps and
0.36 fF, as -4.123 ps fresh and -12.73 ps aged, and its early factor of 0.3375 for rising inputs moves the fresh delay
to -1.392 ps, 11.34 ps later than aged. The factors are the extremes of the fitted ratios at the grid points, and they
bound nothing between them, nor the direct aged view at a grid point that the fit did not train on (INVx1's early
factor for falling inputs is 1.1590, and its aged run at 320 ps and 23.04 fF gives 229.92 ps against 199.44 ps fresh, a
ratio of 1.1528). Between grid points, MAJIxp5's rising inputs break the early bound at the largest slews and the
smallest loads even where every delay is above the 2 ps floor. Looked up bilinearly, as OpenSTA does, the fresh and
aged tables of the same build give A to Y falling with B high and C low, at 320 ps and 0.54 fF, as 13.11 ps fresh and
2.496 ps aged, a ratio of 0.190, so the early-derated fresh delay of 4.424 ps is 1.93 ps later than aged. The
downstream check below judges the bound only at the outputs of its designs, and lists every path stage at or under the
floor.

``ucal report scaled tt --stress stress/eol.toml`` draws two sets of histograms into ``build/reports/``, the fresh
view's error against the kit's tables from ``signoff``'s ``reference.tt.csv`` (which must be newer than every fresh
file) and the scaled view's error at the unseen points, by table kind. It lists every cell left out of any view with
what was measured, and gives the derates, the training cost and the runs that made them.

Downstream timing
-----------------

The downstream check asks what a design loses at end of life, and whether the derates bound it. Yosys reads each
design of ``tests/cases/downstream/``, flattens it and maps it with ABC onto the common subset of the fresh, aged and
state views, which is every release cell present in all three merged libraries, cut out with the code of
``ucal lib subset``. That one netlist is then timed by OpenSTA with every view, so that the views are compared on the
same gates. The scaled view does not take part in the subset, because a scaled miss is meant to be left out and listed.
A view that lacks a cell of the netlist is not timed, and that stands on ``signoff/pending`` under the design's name.
Each design is also mapped onto each merged library and onto the scaled files merged into one, and the report says
whether those netlists differ from the timed one. A Yosys error, or a cell that the library lacks, fails the run.

ABC maps onto a library only if it has an inverter, a NAND2 and a buffer. Without INVx1 or BUFx8 it fails with
``ABC failed with status B``, and without NAND2xp5 with status 6, so the three are marked ``support`` in
``cells/release.toml``. A support cell missing from the common subset stops the check with its name. The derate SDC is
cut to the cells of the subset, because OpenSTA warns (Warning 354) for a derate on a cell it has not read.

The templates in ``flow/`` are plain Tcl. ``ucal downstream`` writes each run's inputs as ``set`` lines above the
template in the run folder (``build/downstream/DESIGN/RUN/``), where the script and its log stay. Yosys gets a
temporary folder inside the run folder, because it keeps a cache of converted libraries there, and the terminal type
xterm, because with TERM unset, as in CI, Yosys and its ABC wait on each other's pipe and never end. OpenSTA sets a
virtual clock, zero input and output delays, the case's input transition (a slew of the grid) and on every output a
load of four inputs of INVx1, read from the fresh subset (2.46 fF in the CI build of commit 46728c8, which made
``reports/downstream_tt.md``). It prints the worst max and min path to every output, rising and falling, each after a
marker line, and ends with a count. The reader takes every line of that output or fails on the first it does not know,
so a warning, an error or a cut-off run fails the check.

The figures are taken per design. Slack lost is a view's latest arrival over every output minus fresh's, and hold
lost is fresh's earliest arrival minus the view's. The derate bound is judged at every output and edge: the
late-derated fresh arrival must be at least the aged one, and the early-derated arrival at most the aged one. Its
looseness, how far the derated arrival lies beyond the aged one as a share of it, is reported and not gated. A bound
that breaks, and every stage of a worst fresh or aged path whose delay is at or under the 2 ps floor, is a row on
``signoff/pending`` that the check holds equal to what it prints, as ``ucal check`` holds the ageing rows, and
``ucal downstream --renew`` writes. The design ``slow_maji`` shows why: at a 320 ps slew the MAJIxp5 stage on its
min path is below zero fresh and aged, and the early factor of 0.3375 makes it later, so the early-derated arrival is
later than the aged one. ``hold_aoi22`` is the hold case C2 of the design review, whose min path runs through
AOI22xp5 A1 rising with Y falling, faster aged than fresh. ``reports/downstream_tt.md`` gives the figures of the CI build.

Results of the first release
----------------------------

``reports/fresh_tt.md`` gives the figures of the run that made it: the median error against the kit's tables, the
worst delay or slew against ``signoff``'s own ngspice runs, the characterisation time on two workers and the size
of each file. ``reports/aged_tt.md`` gives the aged and state views' ratios to fresh by cell and input edge, their
leakage change, their time on two workers and their invariant misses, and compares one aged delay with a deck
written apart from the deck templates. ``reports/scaled_tt.md`` gives the scaled view's worst unseen point of every
cell, the training cost, the derates and the fresh view's error against the kit. ``reports/downstream_tt.md`` gives
the slack and hold lost of each design on every view, the derate bound and its looseness, and the downstream misses.
