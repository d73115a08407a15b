# Results

## NLDM at tt, sg13g2_buf_8 and sg13g2_a21oi_1

Every figure below comes from one CI run: `bash .ci/run` in a fresh clone of commit 20fa2cd with an empty HOME, pinned to two cores of the build machine (`taskset -c 0,1`), so the characterisation ran on 2 workers. Its characterisation summary is `build/characterise/tt/summary.json` and its signoff report `build/signoff/ufxtalk/report.json`. The library it wrote is equal to `libraries/ufxtalk_stdcell_tt.lib`, and signoff's `rebuilt` item found no entry that differs.

| figure | value |
|---|---|
| ngspice runs (decks) | 1007 |
| transient analyses | 7328 |
| characterisation time, wall | 777 s on 2 workers |
| time per transient | 0.21 s of one core |
| median deck, nldm (6 loads of one slew, two edges each) | 1.11 s |
| median deck, pincap (two edges) | 0.66 s |
| slowest deck | 4.64 s |
| whole CI run (install, characterise, tests, signoff) | 14 min 23 s |

The watchdogs in `src/ufxtalk/characterise/runner.py` are twenty times the medians of an earlier two-worker run of the same decks (1.25 s and 0.61 s), which gives 25 s and 12 s.

### Grids

Each arc starts from the kit's 7 by 7 index for the cell. Points are added until bilinear interpolation is within 1.5% or 0.6 ps of a simulation at every edge midpoint and cell centre, for every side state and all four tables.

| arc | side states | slews added | loads added | final grid | rounds | check points simulated |
|---|---|---|---|---|---|---|
| sg13g2_buf_8 A to X | 1 | 6 | 3 | 13 by 10 | 4 | 345 |
| sg13g2_a21oi_1 A1 to Y | 1 | 8 | 4 | 15 by 11 | 4 | 444 |
| sg13g2_a21oi_1 A2 to Y | 1 | 5 | 3 | 12 by 10 | 4 | 317 |
| sg13g2_a21oi_1 B1 to Y | 3 | 9 | 5 | 16 by 12 | 4 | 521 |

The slew points go in at the fast end, where a small load's output slew has a knee (sg13g2_buf_8's rise_transition at 1 fF stays at 11.4 ps up to a 48 ps input slew and then rises), and at the slow end, where the delay bends over. The load points go in near zero load, where the delay is most curved. For B1 the slowest side state is A1&!A2 for both edges, and it is the default arc. The two others are `when` arcs.

### Signoff

| item | result |
|---|---|
| arcs, worst at a grid point | 0.64% (sg13g2_a21oi_1 B1 to Y fall slew, when !A1&!A2) |
| arcs, worst between points | 1.59%, 3.9 ps (sg13g2_a21oi_1 B1 to Y fall slew, when !A1&A2) |
| sg13g2_buf_8, worst between points | 0.66%, 2.6 ps (fall delay at 2196 ps slew and 140.7 fF) |
| kit median error (plain netlist) | 4.60%, against a bound of 25% |
| pin capacitance | within signoff's factor of 1.35 on every pin |

The between-point errors are larger than the refinement bound of 1.5% in places, because signoff simulates with its own settings (gear integration and its own step), while the refinement compares our tables with our own runs.

## Edges from the DC state

The first version of `nldm.sp` ran the rising and the falling input edge one after the other in one transient, with a settle time between them and a check that the output was within 1 mV of its rail. The output had settled, but an internal node of the series stack had not. At 290.6 ps input slew and 2.4 fF, sg13g2_a21oi_1 A2 falling (Y rising) measured 132.4 ps in that deck, and 137.9 ps in a deck whose only edge starts from the DC state (ngspice at tt, with a step limit of 0.1 ps and of 1 ps, trapezoidal and gear). Signoff's between-point item on the same point gave 137.8 ps against our table's 131.5 ps, 4.6% off. Every edge now runs as its own analysis from the DC state.

## Rebuild after the run-control change

The run-control change (reuse of finished decks, the run lock, clean interruption, the Liberty tree and the shared bench template) must not move a measured number. The runs below were made on commit 22df646.

| run | decks run | decks reused | wall time | library |
|---|---|---|---|---|
| `bash .ci/run` in a fresh clone with an empty HOME, 8 workers (the machine's 8 cores, not pinned) | 1007 | 0 | 208 s | equal to `libraries/ufxtalk_stdcell_tt.lib` (signoff's `rebuilt` item), SIGNOFF PASS |
| `ufxtalk characterise --corner tt --jobs 6 --fresh`, stopped by SIGTERM 75 s in | 222 | 0 | 75 s | none written |
| `ufxtalk characterise --corner tt --jobs 6` after it | 785 | 222 | 213 s | byte-identical to the committed file (sha256 fa116f69...) |
| `taskset -c 0,1 ufxtalk characterise --corner tt` into an empty folder, 2 workers | 1007 | 0 | 747 s | byte-identical to the committed file |

The interrupted run had finished sg13g2_a21oi_1 A1 (155 decks) and 67 decks of A2. It printed one line on stderr, left no ngspice process running and kept exactly the 222 folders that held a `result.json`, which the next run reused. The whole CI run took 4 min 54 s, with 265 s for the install and characterisation, 24 s for the 196 tests and about 5 s for signoff.
