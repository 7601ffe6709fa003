# Downstream timing at tt_eol

Yosys with ABC mapped each design of tests/cases/downstream onto the common subset of the fresh, aged and state views, and OpenSTA timed that one netlist on every view. Every input arrives at 0 ps with the case's slew, and every output drives 2.46 fF, four inputs of INVx1_ASAP7_75t_R as the fresh library gives them. Slack lost is the view's latest arrival minus fresh, and hold lost is fresh's earliest arrival minus the view's, over every output.

Made by `ucal report downstream tt --stress stress/eol.toml -o build/reports/downstream_tt.md` from the record of `ucal downstream` at commit f7e8d4d, with Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0) and OpenSTA 3.1.0, in 5 s.

## Common subset

Cells: AOI22xp5_ASAP7_75t_R, OAI211xp5_ASAP7_75t_R, XNOR2xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_SL, BUFx8_ASAP7_75t_SL, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R.

Left out: none.

Cells of the subset with no derate in the SDC: none.

## Slack and hold lost

| Design | View | Latest arrival (ps) | Slack lost (ps) | Earliest arrival (ps) | Hold lost (ps) |
|---|---|---:|---:|---:|---:|
| adder8 | fresh | 152 at sum[7] | 0 | 19.82 at sum[0] | 0 |
| adder8 | aged | 160.8 at sum[7] | 8.765 | 19.78 at sum[0] | 0.0373 |
| adder8 | state | 160.9 at sum[7] | 8.866 | 19.78 at sum[0] | 0.0373 |
| adder8 | scaled | 162 at sum[7] | 9.97 | 19.77 at sum[0] | 0.05 |
| adder8 | fresh with the derate SDC | 213.2 at sum[7] | 61.17 | 5.71 at sum[0] | 14.11 |
| hold_aoi22 | fresh | 70.56 at y | 0 | 24.81 at y | 0 |
| hold_aoi22 | aged | 80.04 at y | 9.481 | 24.71 at y | 0.1017 |
| hold_aoi22 | state | 80.26 at y | 9.706 | 24.71 at y | 0.1017 |
| hold_aoi22 | scaled | 80.23 at y | 9.675 | 24.72 at y | 0.0876 |
| hold_aoi22 | fresh with the derate SDC | 108.9 at y | 38.34 | 20.4 at y | 4.406 |
| slow_maji | fresh | 83.42 at y | 0 | 33.39 at y | 0 |
| slow_maji | aged | 94.96 at y | 11.54 | 28.48 at y | 4.915 |
| slow_maji | state | 94.96 at y | 11.54 | 28.48 at y | 4.915 |
| slow_maji | scaled | 94.99 at y | 11.58 | 28.53 at y | 4.861 |
| slow_maji | fresh with the derate SDC | 123.9 at y | 40.49 | 39.48 at y | -6.087 |

## Derate bound

The late-derated fresh arrival must be at least the aged one and the early-derated arrival at most the aged one, at every output and edge. The looseness is how far the derated arrival lies beyond the aged one, as a share of it.

| Design | Bounds | Broken | Late looseness | Early looseness |
|---|---:|---:|---|---|
| adder8 | 36 | 0 | +25.9% to +40.8% | +17.9% to +73.6% |
| hold_aoi22 | 4 | 0 | +21.2% to +36.1% | +8.2% to +17.4% |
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
- `ucal:miss:downstream/tt_eol/slow_maji/_1_/B-rise.Y-fall/min` MAJIxp5_ASAP7_75t_SL B rise to Y fall on the min rise path to y: -0.962 ps fresh, -9.438 ps aged, at or under the 2 ps floor, where the derates do not hold
