# ufxtalk

ufxtalk is a crosstalk delay and glitch calculator for the core-side nets of IO macros on IHP sg13g2 (sg13g2_io and the stdcells). It characterises its driver and receiver models in ngspice on the kit's own transistor netlists, writes them as Liberty that OpenSTA and Yosys read, and holds every figure to ngspice and to the kit's tables.

This first release characterises NLDM timing for sg13g2_buf_8 and sg13g2_a21oi_1 at the tt corner. The rest of the plan stands, a row per part, in `signoff/pending`.

## Set-up

Install and run the main job (characterise the sample and write `build/lib/tt/ufxtalk_stdcell_tt.lib`):

```sh
python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/ufxtalk characterise --corner tt
```

Run the tests:

```sh
.venv/bin/python -m pytest -q
```

The kit is found under `$PDK_ROOT` and ngspice must be on `PATH`. The main job runs 7,328 transients and takes about 12 minutes on two cores (747 s in the two-worker run of "Rebuild after the run-control change" in doc/results.md). It prints a line per finished arc, or a status line that it rewrites when it runs in a terminal. `ufxtalk characterise --help` lists every option.

## Tools

| tool | used for |
|---|---|
| the IHP sg13g2 kit under `$PDK_ROOT/ihp-sg13g2` | models, stdcell SPICE, LEF and Liberty header facts |
| ngspice 45 | every measurement |
| OpenSTA (`sta`) and Yosys | reading the written Liberty |
| `signoff` | the project's sign-off |

The sign-off is `signoff run signoff/ufxtalk.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every open item stands in `signoff/pending`, which holds the parts of the plan not built yet.

## Layout

| path | contents |
|---|---|
| `src/ufxtalk/kit.py` | kit paths, corners, Liberty header facts, cell functions, LEF area |
| `src/ufxtalk/errors.py` | one error class for each kind of known failure, under one base class |
| `src/ufxtalk/files.py` | output folders, atomic writes and the run lock |
| `src/ufxtalk/function/expr.py` | Liberty function strings and side states by boolean difference |
| `src/ufxtalk/decks/` | ngspice bench template and the analysis blocks of each deck kind |
| `src/ufxtalk/characterise/` | runner with watchdog and reuse, deck fields, edge windows, grid refinement, NLDM arcs, pin capacitance, the cell loop and progress |
| `src/ufxtalk/liberty/` | Liberty as a tree of groups and attributes, and the library writer |
| `libraries/` | committed Liberty samples, each naming the command that wrote it |
| `signoff/` | signoff configuration, its limits file and the pending list |
| `doc/` | review table, results and probe runs |

## Method notes

- Each deck runs in its own folder with `PDK=ihp-sg13g2` and the kit's `.spiceinit`, to which `set num_threads=1` is appended.
- The input is a straight ramp whose 0-100% time is the table slew divided by the kit header's slew threshold span (0.6 for the stdcells). Delays and slews are measured by the header's thresholds.
- Each input edge is its own transient from the DC state, because an internal node of a stack that has not settled moves the next edge's delay (doc/results.md gives the case).
- The grid starts from the kit's index for each cell and gains points until bilinear interpolation is within 1.5% or 0.6 ps of a simulation at every edge midpoint and cell centre.
- The side state with the largest delay is the default arc and the others are `when` arcs. A side state that is slower than the default at any grid point by more than the interpolation bound leaves the cell out of the library.
- Pin capacitance is the charge drawn from the input source over each edge divided by the swing, with the output loaded at the middle of the kit's index.

## Runs

- Every deck runs in `build/runs/CORNER/FAMILY/...` and keeps its deck, `.spiceinit`, log and `result.json`.
- A later run reuses a deck's `result.json` when the deck text, the `.spiceinit`, every kit file that the deck or the `.spiceinit` includes, and the ngspice executable are all unchanged. A reused result holds that ngspice run's own measures. `--fresh` removes every stored result before the first deck.
- Ctrl-C or SIGTERM kills the ngspice runs in flight, removes their folders and exits with 130 or 143. The Liberty file and `summary.json` are written to a temporary name and renamed, so they are never half-written.
- One run at a time may use the output folder of a corner. A second one fails at once and names the first one's process.
- A run never replaces a library that holds a cell that the run does not write, whether the cell was not asked for or was left out because its model misses.
- Every known failure ends in one line on stderr and exit status 1, and a usage error in exit status 2.
