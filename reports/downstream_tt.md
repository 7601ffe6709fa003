# Downstream timing at tt_eol

Yosys with ABC mapped each design of tests/cases/downstream onto the common subset of the fresh, aged and state views, and OpenSTA timed that one netlist on every view. Every input arrives at 0 ps with the case's slew, and every output drives 2.46 fF, four inputs of INVx1_ASAP7_75t_R as the fresh library gives them. Slack lost is the view's latest arrival minus fresh, and hold lost is fresh's earliest arrival minus the view's, over every output. Both are OpenSTA's on these views and carry the views' path error, which misses the 10% bound today: STA's arrival on short paths is later than the circuit's, so a hold check on them is optimistic (`ucal:unbuilt:path-replay` on the pending list).

Made by `ucal report downstream tt --stress stress/eol.toml -o reports/downstream_tt.md` from the record of `ucal downstream` at commit 46728c8, with Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0) and OpenSTA 3.1.0, in 7.6 s.

## Common subset

Cells: AOI22xp5_ASAP7_75t_R, OAI211xp5_ASAP7_75t_R, XNOR2xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_SL, BUFx8_ASAP7_75t_SL, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R.

Left out: none.

Cells of the subset with no derate in the SDC: none.

## Slack and hold lost

| Design | View | Latest arrival (ps) | Slack lost (ps) | Earliest arrival (ps) | Hold lost (ps) |
|---|---|---:|---:|---:|---:|
| adder8 | fresh | 152 at sum[7] | 0 | 19.77 at sum[0] | 0 |
| adder8 | aged | 160.7 at sum[7] | 8.719 | 19.73 at sum[0] | 0.0473 |
| adder8 | state | 160.8 at sum[7] | 8.814 | 19.73 at sum[0] | 0.0473 |
| adder8 | scaled | 161.9 at sum[7] | 9.948 | 19.72 at sum[0] | 0.0516 |
| adder8 | fresh with the derate SDC | 213 at sum[7] | 60.98 | 5.92 at sum[0] | 13.85 |
| hold_aoi22 | fresh | 70.45 at y | 0 | 24.74 at y | 0 |
| hold_aoi22 | aged | 79.94 at y | 9.495 | 24.64 at y | 0.0927 |
| hold_aoi22 | state | 80.17 at y | 9.727 | 24.64 at y | 0.0927 |
| hold_aoi22 | scaled | 80.14 at y | 9.695 | 24.64 at y | 0.092 |
| hold_aoi22 | fresh with the derate SDC | 108.7 at y | 38.26 | 20.47 at y | 4.269 |
| slow_maji | fresh | 83.6 at y | 0 | 33.51 at y | 0 |
| slow_maji | aged | 95.1 at y | 11.5 | 28.48 at y | 5.03 |
| slow_maji | state | 95.1 at y | 11.5 | 28.48 at y | 5.03 |
| slow_maji | scaled | 95.14 at y | 11.54 | 28.62 at y | 4.892 |
| slow_maji | fresh with the derate SDC | 124.1 at y | 40.51 | 39.48 at y | -5.967 |

## Derate bound

The late-derated fresh arrival must be at least the aged one and the early-derated arrival at most the aged one, at every output and edge. The looseness is how far the derated arrival lies beyond the aged one, as a share of it.

| Design | Bounds | Broken | Late looseness | Early looseness |
|---|---:|---:|---|---|
| adder8 | 36 | 0 | +25.9% to +40.8% | +17.9% to +72.5% |
| hold_aoi22 | 4 | 0 | +21.1% to +36.0% | +8.1% to +16.9% |
| slow_maji | 4 | 1 | +30.5% to +55.3% | -38.6% to +24.2% |

## Mapping

| Design | Input slew (ps) | Cells | Netlists on the merged libraries |
|---|---:|---|---|
| adder8 | 20 | 16 XNOR2xp5_ASAP7_75t_L, 8 INVx1_ASAP7_75t_R, 8 MAJIxp5_ASAP7_75t_SL | fresh same, aged same, state same, scaled same |
| hold_aoi22 | 20 | 4 XNOR2xp5_ASAP7_75t_L, 1 AOI22xp5_ASAP7_75t_R | fresh same, aged same, state same, scaled same |
| slow_maji | 320 | 1 MAJIxp5_ASAP7_75t_SL, 1 INVx1_ASAP7_75t_R | fresh same, aged same, state same, scaled same |

## Misses

Each stands on the pending list. A path stage at or under the 2 ps floor is listed because OpenSTA multiplies a delay by its factor, so an early factor below 1 moves a negative delay later.

- `ucal:miss:downstream/tt_eol/slow_maji/y/early-rise` early-derated fresh arrival 39.48 ps at y rise is later than the aged 28.48 ps
- `ucal:miss:downstream/tt_eol/slow_maji/_1_/B-rise.Y-fall/min` MAJIxp5_ASAP7_75t_SL B rise to Y fall on the min rise path to y: -0.7774 ps fresh, -9.25 ps aged, at or under the 2 ps floor, where the derates do not hold
