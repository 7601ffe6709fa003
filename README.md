# Ucal

Ucal characterises the ASAP7 kit's BSIM-CMG cell netlists in ngspice and writes Liberty timing views of them, one file per cell and corner, merged into one library per view and corner. Every table comes from our own ngspice runs. The first release builds three views at the tt corner for AOI22xp5, OAI211xp5, XNOR2xp5, MAJIxp5 and BUFx8, with INVx1 and NAND2xp5 added because ABC needs them (it also needs the buffer): fresh, aged (a 50 mV rise of every PMOS threshold) and state (the same rise on the devices that the held input state stresses), the last two under the stress file `stress/eol.toml`. A fourth view, scaled, is the fresh library times a ratio table on each arc, fitted on a training sub-grid of aged runs and proven against direct aged runs at every point the fit did not see, and an SDC of timing derates gives STA the same ageing as one late and one early factor per cell and input edge. Yosys with ABC maps the designs of `tests/cases/downstream/` (an 8-bit ripple adder first) onto the views, and OpenSTA reports the slack and hold lost at end of life against fresh and whether the derates bound the aged timing. The fresh, aged, state and scaled views miss the 10% bound between STA and the circuit over whole timed paths today: in the pre-study of the design review (section Downstream, path replay and usage states, P1), STA timed cin to sum[0] of a 16-bit ripple adder 13.4% later than ngspice rising and 13.9% later falling, so STA's arrival on short paths is later than the circuit's and hold checks on these views are optimistic. The path replay in ngspice that will judge that bound is not built yet, and stands on `signoff/pending`.

## Set-up and run

On a fresh machine, from a clone of this repository:

```
make
make test
```

`make` creates a Python virtual environment in `.venv`, installs Ucal into it, characterises the fresh view (`ucal char`), checks the written files (`ucal check`) and merges the release's cells into `build/lib/ucal_fresh_tt.lib` (`ucal merge`). It then checks that `stress/eol.toml` is what `ucal stress derive` writes now, characterises the aged and state views, checks them against fresh (the ageing invariants, whose misses must stand on `signoff/pending` exactly as printed; `ucal pending --renew` writes them there) and merges them into `build/lib/ucal_aged_tt_eol.lib` and `build/lib/ucal_state_tt_eol.lib`. Then it fits the ratio tables (`ucal fit`), writes the scaled view's per-cell files for the cells that pass the unseen-point gate (`ucal scaled`), checks every written scaled file against that gate and against fresh, and writes `build/sdc/derate_tt_eol.sdc` (`ucal derate`). `make test` does the same, then runs pytest, `signoff run signoff/fresh.toml` and `signoff run signoff/aged.toml`, writes the scaled view's report with its histograms into `build/reports/`, and runs the downstream check (`make downstream`), whose report goes there too. CI calls `.ci/run`, which runs `make test` with an empty HOME and prints `signoff/pending`.

`ucal char` exits non-zero when a cell is left out and `signoff/pending` does not hold `signoff`'s row for it (`fresh:liberty:CELL/tt/present`, or `aged:liberty:CELL/tt_aged_eol/present` for the aged view), so `make` stops there. A release cell that the kit's netlist or LEF lacks is an error of the release, not a cell left out. Only one `ucal char` or `ucal sweep` may run on a build folder at a time; a second is refused. Every command finds its inputs, run folders and cache first, and removes the files of an earlier run only once it can start, so a run that stops on a user error loses nothing. `make sweep` runs the truth table and leakage of every cell of the kit's three netlists and writes `reports/kit_sweep.md` (27 minutes on two workers in the run of that report). It is not part of `make test`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` and `7nm_TT.pm` |
| Python 3.11 or newer, with venv | Ucal itself; `lark`, `numpy` and `matplotlib` come from PyPI into `.venv` |
| `signoff` | the project's sign-off of the written libraries |
| OpenSTA and Yosys | read the libraries inside `signoff run`; Yosys (with its ABC) maps the downstream designs and OpenSTA (`sta`) times them; tests read the derate SDC into `sta` |

The kit is used where it lies: `$PDK_ROOT/asap7` for netlists and models, `$FLOW_HOME/platforms/asap7` for the shipped Liberty headers and the LEF. Nothing from it is copied into the repository.

`signoff` judges what Ucal builds. It reads the per-cell files, re-simulates their delays, slews, capacitances and leakage in ngspice, and compares the tables with the kit's own. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, and no release is cut while that list holds a row.

## Layout

| Path | Holds |
|---|---|
| `cells/release.toml` | cells, grid, corner and the kit's file patterns |
| `stress/` | stress files: the threshold shift of each polarity, and each cell's held state and stressed devices |
| `ucal/decks/` | the ngspice deck templates, and the deck of the aged report's second simulation |
| `ucal/spice/` | netlist preparation, the job pool and its cache |
| `ucal/char/` | truth tables, arcs, measurement, table assembly and the kit sweep |
| `ucal/liberty/` | grammar, parser, writer, tables, units, arcs and `when`, merge, subset, scale and edit |
| `ucal/ageing/` | stress files and their derivation, the threshold proof, the ratio fit, the scaled view and the derates |
| `ucal/checks/` | the written-library checks, the ageing invariants, the unseen-point gate and the pending list |
| `ucal/downstream/` | the common subset, mapping, timing and the downstream figures |
| `flow/` | the Yosys and OpenSTA templates (Tcl) that `ucal downstream` fills |
| `ucal/report/` | the fresh, aged, scaled, sweep and downstream reports, with the histograms and one number formatter |
| `ucal/build.py` | every path under `build/` |
| `ucal/records.py` | the JSON records that runs leave in the build, and the checks of their values |
| `signoff/` | `fresh.toml`, `aged.toml` and the list of open items, `pending` |
| `tests/cases/downstream/` | the designs that `make downstream` maps and times, each a Verilog file and a case file naming its top module and input slew |
| `tests/faults/` | the planted faults of `signoff/aged.toml`, one patch each |
| `doc/` | the method and the design review's table |
| `reports/` | short reports, each naming the run that made it, and Liberty samples in `reports/samples/` that `make samples` copies from the build and `signoff` holds equal to it |

Every command that reads `cells/release.toml` refuses a key it does not know and a value of the wrong kind, such as `support = "no"`, and names the file, the table and the key. Each axis of a cell's grid, with the points that refinement adds, takes 2 to 9 points. It needs two because the ratio fit trains both ends of each axis, and takes no more than nine because the largest cell was held under the 50 KB limit of a per-cell file on a grid of 8 by 9.

## Commands

| Command | Does |
|---|---|
| `ucal char [CELL...]` | characterise the release, or some of its cells, into `build/lib/fresh/`, and fail when a cell left out does not stand on `signoff/pending` |
| `ucal char --view aged --stress stress/eol.toml` | the same for the aged view (or `--view state`), into `build/lib/aged/CELL.tt_eol.lib`, with each netlist in `build/netlists/tt_aged_eol/` |
| `ucal stress derive --name N --pmos V --nmos V -o FILE` | write a stress file from an operating point of each fresh netlist with every input low; `--check` compares the file with what it would write |
| `ucal netlists CONFIG` | fail unless every corner of a signoff configuration has every cell's netlist |
| `ucal check FILE...` | round trip, header, size and table shape of written Liberty; with `--fresh DIR`, also the ageing invariants against the fresh files, and their rows against `signoff/pending`; with `--unseen build/ratios --stress stress/eol.toml` (and `--fresh`), the unseen-point gate of each scaled file, refusing a record whose fresh, stress, ratio or leakage ratio file has changed since the fit |
| `ucal merge --view VIEW [--stress FILE]` | merge the per-cell files of the release's cells into `build/lib/ucal_VIEW_LABEL.lib`; a cell without a file must stand on `signoff/pending` as left out of that view |
| `ucal lib fmt FILE` | parse and write a Liberty file again; `--check` compares without writing. Every `ucal lib` command refuses a table whose values do not fit its index |
| `ucal lib merge -o OUT --name NAME FILE...` | join per-cell libraries whose headers agree into one |
| `ucal lib subset FILE CELL... -o OUT` | keep the header and the named cells |
| `ucal lib scale FRESH RATIO -o OUT --name NAME` | multiply each arc's delay and slew tables by its ratio table on the same index, and each state's leakage by its ratio, taken from a ratio file that `ucal fit` marked as one |
| `ucal lib edit FILE -o OUT --set PATH=VALUE --delete PATH` | set or delete an attribute by group path, such as `cell(X)/pin(Y)/max_capacitance` |
| `ucal fit --stress stress/eol.toml` | run the aged training points, write the ratio tables to `build/ratios/`, and judge the fit at every unseen point; each cell's record holds the SHA-256 of its fresh file, the stress file, and the ratio file and leakage ratio record written with it, and the fit fails when no cell is fitted |
| `ucal scaled --stress stress/eol.toml` | write the scaled view of the cells whose fit passed into `build/lib/scaled/`, and fail when a cell left out does not stand on `signoff/pending` as `aged:liberty:CELL/tt_scaled_eol/present` with its reason; a record whose files have changed since the fit is refused |
| `ucal derate --stress stress/eol.toml` | write `build/sdc/derate_tt_eol.sdc`, a late and an early `set_timing_derate` for each cell of the scaled view and input edge; a cell left out must stand on `signoff/pending` as `ucal scaled` requires, a record whose files have changed since the fit is refused, and no cell to derate is an error |
| `ucal report scaled tt --stress stress/eol.toml` | the scaled view's report, with histograms of the fresh error against the kit and of the scaled error at unseen points; `make report-scaled` writes it to `reports/scaled_tt.md` after `signoff run signoff/fresh.toml` |
| `ucal report fresh tt` | the short report of the last characterisation and signoff run |
| `ucal report aged tt --stress stress/eol.toml` | the report of the aged and state views against fresh, with a second simulation of one aged arc by a deck written apart from the templates; `make report-aged` writes it to `reports/aged_tt.md` after `signoff run signoff/aged.toml` |
| `ucal sweep [CELL...]` | truth table and leakage of every kit cell, or of some, in `.op` runs; one line a cell: pass, refused or failed |
| `ucal report sweep` | the report of the last whole sweep, for `reports/kit_sweep.md` |
| `ucal downstream --stress stress/eol.toml CASE...` | map each design onto the common subset of the fresh, aged and state views and onto every library written, time the one netlist on every view and on fresh with the derate SDC, and write `build/downstream/run.tt_eol.json`; each broken derate bound, stage at or under the 2 ps floor and view not timed must stand on `signoff/pending` exactly as printed, and `--renew` writes them there |
| `ucal report downstream tt --stress stress/eol.toml` | the report of the last downstream check; `make downstream` writes it to `reports/downstream_tt.md` |
| `ucal pending` | print `signoff/pending`; fail if an accuracy gate stands on it |
| `ucal pending --renew --stress stress/eol.toml` | renew the rows that the build decides (the ageing misses of the aged, state and scaled files, and the row of each cell left out of a view) and keep every other row and comment; print each row added, removed or renewed. The downstream rows are renewed by `ucal downstream --renew` |
