# ufxtalk

ufxtalk is a crosstalk delay and glitch calculator for the core-side nets of IO macros on IHP sg13g2 (sg13g2_io and the stdcells). It characterises its driver and receiver models in ngspice on the kit's own transistor netlists, writes them as Liberty that OpenSTA and Yosys read, and holds every figure to ngspice and to the kit's tables.

This release characterises NLDM timing for sg13g2_buf_8 and sg13g2_a21oi_1 at the tt corner, and reads cell functions from Liberty and ALF into pin roles, arcs with every side state, and holding states. The rest of the plan stands, a row per part, in `signoff/pending`.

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
| `src/ufxtalk/function/` | function strings, the internal form of a cell, the Liberty and ALF readers, arcs, holding states and the `function` report |
| `src/ufxtalk/decks/` | ngspice bench template and the analysis blocks of each deck kind |
| `src/ufxtalk/characterise/` | runner with watchdog and reuse, deck fields, edge windows, grid refinement, NLDM arcs, pin capacitance, the cell loop and progress |
| `src/ufxtalk/liberty/` | Liberty as a tree of groups and attributes, and the library writer |
| `libraries/` | committed Liberty samples, each naming the command that wrote it |
| `tests/cases/` | inputs that we wrote: hand circuits, a quick deck, and the function-reader cases in Liberty and ALF |
| `tests/fixtures/` | files copied from elsewhere by `tests/fixtures/copy.sh` (the ALF test library) |
| `tests/faults/` | planted bugs for signoff's faults check, each a patch that says so in its first lines |
| `signoff/` | signoff configuration, its limits file and the pending list |
| `doc/` | review table, results and probe runs |

## Method notes

- Each deck runs in its own folder with `PDK=ihp-sg13g2` and the kit's `.spiceinit`, to which `set num_threads=1` is appended.
- The input is a straight ramp whose 0-100% time is the table slew divided by the kit header's slew threshold span (0.6 for the stdcells). Delays and slews are measured by the header's thresholds.
- Each input edge is its own transient from the DC state, because an internal node of a stack that has not settled moves the next edge's delay (doc/results.md gives the case).
- The grid starts from the kit's index for each cell and gains points until bilinear interpolation is within 1.5% or 0.6 ps of a simulation at every edge midpoint and cell centre.
- The side state with the largest delay is the default arc and the others are `when` arcs. A side state that is slower than the default at any grid point by more than the interpolation bound leaves the cell out of the library.
- Pin capacitance is the charge drawn from the input source over each edge divided by the swing, with the output loaded at the middle of the kit's index.

## Function reader

`ufxtalk function FILE [--cell NAME]` reads a Liberty (`.lib`) or ALF (`.alf`) file and prints, for each cell, three tables:

| table | contents |
|---|---|
| pins | direction, role (data, clock, async set, async clear, scan enable, scan data, enable, three-state control, output), active level, and the glitch direction that can upset the pin when it is held high and when it is held low |
| arcs | related pin, output, Liberty's timing_type and timing_sense, and one row per side state with the input edge and the output table it fills |
| holding states | every input and stored state (named by the first state variable, such as IQ) that holds each output high or low, and the states in which a three-state output floats |

- Both readers give the same internal form: the cell kind, the pins, the output functions with their three-state conditions, and the ff or latch state with clock or enable, next state or data, clear, preset and the value of both state variables with clear and preset active.
- Roles come from the state group. A 2:1 mux of pins in next_state is a scan mux when the file marks it so, because its function alone cannot tell a scan mux from a data mux, nor which input is the scan data. Liberty marks it with `nextstate_type` (scan_in, scan_enable, data) and with the `signal_type` of the test_cell group (test_scan_in, test_scan_enable, test_scan_enable_inverted), and ALF with SIGNALTYPE and POLARITY. The scan enable's active level follows from the input that it picks as scan data, or from its own mark. An unmarked mux is read as data pins, and marks that contradict the mux or each other refuse the cell.
- ALF's SIGNALTYPE, POLARITY and ACTION must agree with the roles found in the BEHAVIOR block.
- Arcs and holding states come from one model of the cell's behaviour over every input and stored state, so a side state lists every other input, and the stored value where it matters. An arc from an async set or clear is typed clear where the output falls and preset where it rises, as the kit's libraries type them (RESET_B of sg13g2_dfrbp_1 has a clear arc to Q and a preset arc to Q_N). A release that moves an output (through an open latch, or out of clear and preset both active) is typed the same way, as sg13g2_dllrq_1 types its RESET_B release.
- An async set or clear and a latch enable are upset by a glitch away from their held level. Every other input is upset both ways and is judged against its DC thresholds.
- A cell with a construct outside what the readers handle is refused by name, with the file, line and construct, and asking for it is an error. The Liberty reader refuses statetable, bus and bundle groups, inout pins, and a clocked_on, enable, clear, preset or three_state that is not a single pin. The ALF reader refuses everything outside its subset, such as master_clock, slave_clock, double_edge and `~>`.
- The ALF test library (the "Opensource ALF test file") reached us without line breaks, so by ALF's rules all of it after the first `//` is comment. `tests/fixtures/copy.sh` keeps that copy and writes a second one with the line breaks after its comments put back, and the reader reports the first copy as a file that is all comment.

## Runs

- Every deck runs in `build/runs/CORNER/FAMILY/...` and keeps its deck, `.spiceinit`, log and `result.json`.
- A later run reuses a deck's `result.json` when the deck text, the `.spiceinit`, every kit file that the deck or the `.spiceinit` includes, and the ngspice executable are all unchanged. A reused result holds that ngspice run's own measures. `--fresh` removes every stored result before the first deck.
- Ctrl-C or SIGTERM kills the ngspice runs in flight, removes their folders and exits with 130 or 143. The Liberty file and `summary.json` are written to a temporary name and renamed, so they are never half-written.
- One run at a time may use the output folder of a corner. A second one fails at once and names the first one's process.
- A run never replaces a library that holds a cell that the run does not write, whether the cell was not asked for or was left out because its model misses.
- Every known failure ends in one line on stderr and exit status 1, and a usage error in exit status 2.
