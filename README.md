# ufxtalk

ufxtalk is a crosstalk delay and glitch calculator for the core-side nets of IO macros on IHP sg13g2 (sg13g2_io and the stdcells). It characterises its driver and receiver models in ngspice on the kit's own transistor netlists, writes them as Liberty that OpenSTA and Yosys read, and holds every figure to ngspice and to the kit's tables.

This release characterises NLDM timing and pin capacitances of the five drivers (sg13g2_IOPadIn p2c, sg13g2_buf_8, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_ebufn_2 with its three-state arcs) at the tt, ss and ff corners, reads cell functions from Liberty and ALF into pin roles, arcs with every side state, and holding states, and builds the coupled RC of a net from its geometry record with wire capacitance from its own field solution of the kit's ITF stack. The rest of the plan stands, a row per part, in `signoff/pending`.

## Set-up

Install and run the main job, which simulates the fixed CI sample of the committed libraries afresh and writes it to `build/sample/`:

```sh
python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/ufxtalk characterise --sample tests/cases/ci_sample.toml
```

Run the tests:

```sh
.venv/bin/python -m pytest -q
```

The kit is found under `$PDK_ROOT` and ngspice must be on `PATH`. The main job also writes the generated IOPadIn netlist to `build/netlists/`, which signoff simulates. It runs 112 transients and takes under a minute on two workers (50 s in the run of doc/results.md).

The committed libraries in `libraries/` are the full characterisation, one run per corner:

```
ufxtalk characterise --corner tt        # then ss and ff
cp build/lib/*/ufxtalk_*.lib libraries/
```

A corner runs about 18,000 transients. The fresh ff run took 887 s on seven workers and 5,772 s of ngspice time in all, so about 50 minutes on two cores. Each run prints a line per finished arc, or a status line that it rewrites when it runs in a terminal. `ufxtalk characterise --help` lists every option.

## Tools

| tool | used for |
|---|---|
| the IHP sg13g2 kit under `$PDK_ROOT/ihp-sg13g2` | models, stdcell and IO SPICE, LEF and Liberty header facts |
| ngspice 45 | every measurement |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, and OpenSTA reading every SPEF we write |
| `signoff` | the project's sign-off |
| scipy | the sparse LU solver of the field solution |
| `pdftotext` (poppler-utils, installed by `.ci/run`) | a test that finds our figures of the kit's process specification in its PDF |
| the flow's `rcx_patterns.rules` under `$FLOW_HOME/platforms/ihp-sg13g2` | OpenRCX rule values printed by `ufxtalk net --compare`, and the flow-style SPEF of a test (`tests/cases/nets/flow/make_flow_spef.py`), nothing else |

The sign-off is `signoff run signoff/ufxtalk.toml`, run from the project's root after the main job. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every open item stands in `signoff/pending`, which holds the parts of the plan not built yet. signoff re-simulates the committed libraries at every corner, holds the CI sample to them (its rebuilt check) and runs our playback of the three-state disable arcs, which it does not simulate itself (`ufxtalk playback`).

## Layout

| path | contents |
|---|---|
| `src/ufxtalk/kit.py` | kit paths, corners, Liberty header facts, cell indexes, pin supplies, LEF area |
| `src/ufxtalk/netlists.py` | the generated sg13g2_IOPadIn netlist |
| `src/ufxtalk/errors.py` | one error class for each kind of known failure, under one base class |
| `src/ufxtalk/files.py` | output folders, atomic writes and the run lock |
| `src/ufxtalk/function/` | function strings, the internal form of a cell, the Liberty and ALF readers, arcs, holding states and the `function` report |
| `src/ufxtalk/decks/` | ngspice bench template and the analysis blocks of each deck kind |
| `src/ufxtalk/characterise/` | runner with watchdog and reuse, deck fields, edge windows, grid refinement, NLDM and three-state arcs, pin capacitance, the driver table and cell loop, the CI sample, the disable playback and progress |
| `src/ufxtalk/liberty/` | Liberty as a tree of groups and attributes, and the library writer |
| `src/ufxtalk/tech/` | the kit's RC technology: readers of the ITF stack, the tech LEF, Magic's extraction styles and the OpenRCX rules, our table of process specification figures, and the RC corner factors |
| `src/ufxtalk/nets/` | geometry records, spans, cross-sections and the field solver with its store, the segmented network, the SPEF writer and reader, the Verilog netlist of a net, the pi and Elmore reduction and the `net` report |
| `src/ufxtalk/proof/` | checks against other tools: our tables against the kit's where signoff compares none, the pi played back in ngspice, and OpenSTA's read of our SPEF |
| `sta/` | OpenSTA scripts (`spef_read.tcl`) |
| `samples/nets/` | the SPEF of every case net at tt, ss and ff, each naming the command that wrote it |
| `libraries/` | the committed libraries, stdcell and IO at tt, ss and ff, each naming the command that wrote it |
| `tests/cases/` | inputs that we wrote: hand circuits, a quick deck, the CI sample, the function-reader cases in Liberty and ALF, the net geometry records (`nets/`), the hand-written SPEF cases of the reader (`nets/spef/`), a flow-style SPEF with its generator (`nets/flow/`) and a SPEF that OpenRCX wrote for a small routed design, with its script and netlist (`nets/openrcx/`, `openroad -exit run.tcl` in that folder) |
| `tests/fixtures/` | files copied from elsewhere by `tests/fixtures/copy.sh` (the ALF test library) |
| `tests/faults/` | planted bugs for signoff's faults check, each a patch that says so in its first lines |
| `signoff/` | signoff configuration, its limits file and the pending list |
| `doc/` | review table, results and probe runs |

## Method notes

- Each deck runs in its own folder with `PDK=ihp-sg13g2` and the kit's `.spiceinit`, to which `set num_threads=1` is appended.
- Corners follow the kit's corner sections and its Liberty conditions: tt (mos_tt, res_typ, 1.2 V, 3.3 V iovdd, 25 C), ss (mos_ss, res_wcs, 1.08 V, 3.0 V, 125 C) and ff (mos_ff, res_bcs, 1.32 V, 3.6 V, -40 C).
- Arcs and side states come from the function reader on the kit's Liberty of the same corner.
- The input is a straight ramp whose 0-100% time is the table slew divided by the kit header's slew threshold span (0.6 for the stdcells, 0.8 for the IO library). Delays and slews are measured by the header's thresholds, as a share of each pin's own swing (iovdd for the pad, vdd elsewhere).
- Each input edge is its own transient from the DC state, because an internal node of a stack that has not settled moves the next edge's delay (doc/results.md gives the case).
- The grid starts from the kit's index for each cell and gains points until bilinear interpolation is within 1.5% or 0.6 ps of a simulation at every edge midpoint and cell centre. sg13g2_IOPadIn adds loads of 0.48, 0.8 and 1.3 pF to the kit's index, which stops at 0.24 pF, because its written max_capacitance of 1.3 pF is set by the longest route we support (2 mm of Metal2 between two neighbours).
- Where several side states make an output edge, every side state has its own `when` arc, and the default arc takes at each grid point the delay of the slowest of them with that side state's transition. The side states of sg13g2_mux2_1 A0 cross over (at tt and 1 fF the state with A1 high is 7 ps slower, and from 23 fF on the one with A1 low is), so no single side state could be the default. Refinement holds the default delays to the interpolation bound as well.
- Near a crossover the default transition jumps from one side state's to the other's, where the delays cross, and no continuous table can follow a jump. Once every table meets the interpolation bound, up to two more refinement rounds split each cell whose corners or check points do not share one slowest side state and whose default transition misses the bound at a check point, across the axis along which the state changes, within the 24-point index. That narrows the band around each crossover but never closes it. `doc/probes/issue24/crossover_bands.md` lists every band of the committed libraries by cell, arc, table and corner with its width and worst error against our own decks, and each band that misses the specification's bound stands on `signoff/pending`. The probe traces each crossing between its sample points, so it finds a band much narrower than a tenth of its interval. Within a band the default transition can be off by up to 61.17 ps (29%, sg13g2_a21oi_1 B1 fall at tt) or 74% (29.92 ps, sg13g2_mux2_1 S fall at ff), and the splits narrowed thirteen of the twenty bands in load by 1.6 to 5.1 times (doc/results.md). The `when` arcs carry each side state's own transition with no jump, so a timer that knows the side state should use them. The S arc of sg13g2_mux2_1 is non_unate by default and has a positive and a negative `when` arc.
- An enable arc of sg13g2_ebufn_2 holds Z at the opposite rail through a 1 ohm switch that opens 100 ps before the TE_B ramp. A disable arc loads Z with the table's capacitor and 50 kohm to the opposite rail, and its delay ends when Z has moved 10% of vdd from its level before the edge. The delay is negative for slow TE_B ramps, because the driver weakens before TE_B reaches 50%.
- Pin capacitance is the charge drawn from the input source over each edge divided by the swing, with the output loaded at the middle of the kit's index, under the first side state of the pin's first arc (the other inputs as low as the arc allows). The capacitance of Z is measured the same way with the driver off (TE_B high, A low). signoff does not simulate it, so a test holds it within 3% of the mean small-signal capacitance of AC runs over the swing (4.65 against 4.69 fF at tt).
- Negative IOPadIn delays at slow rising pad ramps are expected, because the input stage switches near 0.59 V (tt) while the delay is measured from 50% of iovdd. Liberty and OpenSTA take them as they are.

## Deviations from the kit

| item | our model | reason and measured effect |
|---|---|---|
| sg13g2_IOPadIn netlist | generated at build time from the kit's `sg13g2_io.spi` (`src/ufxtalk/netlists.py`): `.global sub!` tied to 0 V, and the pad and secondary protection diodes call renamed copies of `dantenna` and `dpantenna` whose models lack `tt` | With the kit's diode cards ngspice 45 aborted ("timestep too small") 15 of 16 tt pad edges at 48 and 240 fF. The one case where both ran (0.6 ns rising into 1.3 pF) differs by 0.011 ps, and up to the kit runs' abort the delays agree within 0.34 ps (0.075%). A model override after the kit's `.lib` lines is ignored by ngspice, so signoff gets this netlist through its `[[cell]] netlist` key. |
| sg13g2_IOPadIn load axis | up to 1.3 pF, past the kit's 0.24 pF | The longest supported route. signoff's reference check compares no IOPadIn table with the kit's, for want of a shipped table of the same range, so `tests/test_kit_tables.py` compares them at the kit's own index points and holds the median error to the specification's 25%. It is 6.16% (tt), 5.14% (ss) and 6.52% (ff). The rise delay alone is further off (67.7% at tt), because the kit's hardly moves with the pad slew while ours turns negative at slow ramps. |
| sg13g2_IOPadIn pad capacitance | 0.111 pF at tt, against the kit's 0.221 pF | Charge over swing on the generated netlist, where signoff's own run gives the same (111.4 fF). We have not found what the kit's figure holds beyond the pad diodes. |
| wire capacitance | our own field solution of the ITF stack at the printed width | The flow's OpenRCX rules hold Metal2 to Metal5 coupling only at the minimum spacing (117.6 aF/um at 0.21 um, none from 0.42 um on, all of it moved into ground), and Magic's nominal sidewall rule is about twice the field solution at 0.21 um (231.5 against 123.5 aF/um at drawn width). Either would misstate crosstalk, so neither is used for capacitance (doc/results.md). |
| wire resistance | ITF sheet resistance over the printed width, with the specification's temperature term at every corner | The specification defines sheet resistance on the printed width. The flow's OpenRCX rules give one width per layer, and Magic rounds TopMetal2's corner sheet resistance (15 and 7 against 14.5 and 7.5 mohm/sq). Vias keep their process corner at every temperature, for want of a coefficient in the specification. |
| sg13g2_dfrbp_1 in the SPEF read check | the kit's Liberty cell, cut out at run time | Our stdcell Liberty does not hold sg13g2_dfrbp_1 yet, so the OpenSTA check that reads the SPEF of a net with a flop receiver links that one cell from the kit's Liberty of the same corner. The check computes no delay. |
| three_state_disable transitions | the slew of Z under the 50 kohm pull resistor | A disabled output drives nothing, but OpenSTA warns on a disable arc without transition tables. |
| three_state_enable history | Z floats at the operating point and is held for 2 ns before the switch opens | A stack node of sg13g2_ebufn_2 between two off transistors keeps the level it had while Z floated and leaks away slowly, so the enable delay grows with the hold. At tt, 1.107 ns TE_B slew and 9.08 fF, Z rises after 130.8 ps following a 0.1 ns hold, 136.7 ps after 2 ns, 137.7 ps after 4 ns and 144.3 ps with Z held through the operating point (`doc/probes/issue4/enable_hold.sp`). signoff's own enable runs start from a floating operating point and hold Z for about 1.5 ns (136.1 ps at that point), so a table of the fully held case missed them by 5.1%. A bus held at the opposite rail for much longer enables later than the written tables. `tests/test_enable_history.py` runs the enable deck with Z held through the operating point at that point and lists the miss on `signoff/pending`: Z rises after 144.3 ps against the table's 135.4 ps (+6.5%, 1.23 of the arc bound), while Z falling and both transitions stay within the bound. |

## Function reader

`ufxtalk function FILE [--cell NAME]` reads a Liberty (`.lib`) or ALF (`.alf`) file and prints, for each cell, three tables:

| table | contents |
|---|---|
| pins | direction, role (data, clock, async set, async clear, scan enable, scan data, enable, three-state control, output), active level, the glitch direction that can upset the pin when it is held high and when it is held low, and for an async set or clear the level at which it holds each output |
| arcs | related pin, output, Liberty's timing_type and timing_sense, and one row per side state with the input edge and the output table it fills |
| holding states | every input and stored state (named by the first state variable, such as IQ) that holds each output high or low, and the states in which a three-state output floats |

- Both readers give the same internal form: the cell kind, the pins, the output functions with their three-state conditions, and the ff or latch state with clock or enable, next state or data, clear, preset and the value of both state variables with clear and preset active.
- Roles come from the state group. A 2:1 mux of pins in next_state is a scan mux when the file marks it so, because its function alone cannot tell a scan mux from a data mux, nor which input is the scan data. Liberty marks it with `nextstate_type` (scan_in, scan_enable, data) and with the `signal_type` of the test_cell group (test_scan_in, test_scan_enable, test_scan_enable_inverted), and ALF with SIGNALTYPE and POLARITY. The scan enable's active level follows from the input that it picks as scan data, or from its own mark. An unmarked mux is read as data pins, and marks that contradict the mux or each other refuse the cell.
- Liberty's clear resets the first state variable, and some libraries make that the inverted one. In asap7's DFFASRHQNx1 the clear is SETN, because it resets IQN and QN is IQN. We keep Liberty's role and add the level that each async pin forces on each output, taken from the behaviour model with only that pin active, so SETN reads "async clear" and "QN low". An output that the pin does not hold at one level is listed as not forced, because it follows other inputs or can float.
- ALF's SIGNALTYPE, POLARITY and ACTION must agree with the roles found in the BEHAVIOR block.
- Arcs and holding states come from one model of the cell's behaviour over every input and stored state, so a side state lists every other input, and the stored value where it matters. An arc from an async set or clear is typed clear where the output falls and preset where it rises, as the kit's libraries type them (RESET_B of sg13g2_dfrbp_1 has a clear arc to Q and a preset arc to Q_N). A release that moves an output (through an open latch, or out of clear and preset both active) is typed the same way, as sg13g2_dllrq_1 types its RESET_B release.
- An async set or clear and a latch enable are upset by a glitch away from their held level. Every other input is upset both ways and is judged against its DC thresholds.
- A file must be text. A control byte other than tab, newline, carriage return or form feed fails the file with its offset, as does a GDS stream that was given a `.lib` name. A byte that is not UTF-8 is accepted inside a `/* */` or `//` comment, because vendor files carry latin-1 copyright signs there, and outside a comment it fails the file with its line and offset. A leading UTF-8 byte-order mark is read past, and a file of nothing but whitespace is reported as empty.
- A cell with a construct outside what the readers handle is refused by name, with the file, line and construct, and asking for it is an error. The Liberty reader refuses statetable groups (the clock gates sky130_fd_sc_hd dlclkp and sdlclkp among them), bus and bundle groups, inout pins, and a clocked_on, enable, clear, preset or three_state that is not a single pin. In the ff and latch groups it refuses clocked_on_also and enable_also, and reads past attributes that leave the function alone, such as power_down_function. A next_state that is no 2:1 mux of pins refuses the cell when the file marks scan pins, and the message lists the marks and the inputs that next_state reads. sky130's sedfxtp and sedfxbp are refused this way, because their data enable makes a mux of three inputs. The ALF reader refuses everything outside its subset, such as master_clock, slave_clock, double_edge and `~>`.
- The ALF test library (the "Opensource ALF test file") reached us without line breaks, so by ALF's rules all of it after the first `//` is comment. `tests/fixtures/copy.sh` keeps that copy and writes a second one with the line breaks after its comments put back, and the reader reports the first copy as a file that is all comment.

## Coupled nets

`ufxtalk net RECORD... [--corner tt|ss|ff|all] [--compare] [--network] [--flow-spef FILE] [--flow-net NET]...` reads each geometry record, solves the field of every cross-section along the victim, writes the net's SPEF and a Verilog netlist of its cells to `build/nets/CORNER/RECORD.spef` and `.v`, and prints each span's capacitance per um, the totals of resistance, ground and coupling capacitance of every net, each net's driving-point pi and its Elmore delay to each receiver, and with `--network` every resistor, capacitor and pin of the segmented network. With `--compare` it prints the flow's OpenRCX rule values of the victim's layer beside ours (`--rules FILE` names another rules file), and says in one line where there is none. `--corner all` runs tt, ss and ff in that order. Every table names nodes and pins as the SPEF does (`INSTANCE:PIN`, `NET:k`).

For example, on a case record (the field solution of each cross-section is logged on stderr):

```
$ ufxtalk net tests/cases/nets/buf8_m2_1mm.toml
net victim of tests/cases/nets/buf8_m2_1mm.toml at tt, SPEF in build/nets/tt/buf8_m2_1mm.spef
spans (per um at tt, field solution at printed width, over substrate)
span 0 to 1000 um
  wire    layer   width um  centre um  ground aF/um
  victim  Metal2  0.2       +0.000     17.63
  left    Metal2  0.2       -0.410     37.98
  right   Metal2  0.2       +0.410     37.98
  coupling      aF/um
  left-right    14.09
  left-victim   115.55
  right-victim  115.55
  last grid halving moved 0.434%, last domain doubling 0.310%
totals at tt
  net     R ohm   ground fF  coupling fF
  victim  493.16  17.63      left 115.55, right 115.55
  left    493.16  37.98      victim 115.55, right 14.09
  right   493.16  37.98      victim 115.55, left 14.09
driving-point pi at tt (coupling grounded, receiver pins not included)
  net     driver           C1 fF   R ohm   C2 fF    total fF
  victim  victim_driver:X  37.784  232.72  210.935  248.719
...
```

A record (TOML, our cases in `tests/cases/nets/`) gives the victim's layer, drawn width, length, driver pin, receiver pins at their positions and what lies below (`substrate`, or a layer taken as a grounded plane), and one to three aggressors. Each aggressor gives its layer and width, its place beside the victim (`offset` edge to edge and signed, + to the right; `spacing` with `side` on the victim's layer; or `stacked` on another layer, centred over or under the victim), the `span` it runs along the victim, its own `length`, an optional `lead` from its driver to the span, `runs` along or against the victim, and its driver and receiver. A pin may name its `instance` (by default each pin is an instance of its own, named after its wire and role, such as `victim_driver` or `victim_receiver1`) and the `vias` between it and the wire, with their `cuts`. One instance may have pins on several nets, one net per pin.

- The record is checked against the kit before anything is solved. A width or spacing below the tech LEF's minimum (on drawn values, the spacing from its table for the two widths and their parallel run), a span outside a wire, two wires that overlap, a layer that the ITF lacks, a cell or pin that neither LEF holds, a driver pin that is no output or a receiver pin that is no input (or a pin whose USE is neither SIGNAL nor CLOCK), a `below` other than the substrate, GatPoly or a metal layer, a broken via chain, and a missing, unknown or mistyped field each fail in one line that names the file and the field.
- The victim is cut into spans where the set of wires beside it changes, and each span's cross-section holds all of them in one solve, so a second neighbour behind the first is shielded by it.
- Each wire is placed at its printed width, the drawn width plus the target line-width delta of the kit's SG13G2 Process Specification (section 2.13), with each gap widened to match. Every dielectric of the ITF stack is kept, a conductor sits on the dielectric listed below it and is embedded in those above, and the substrate, or the plane named below, is ground.
- The field solution is a five-point finite-volume solution of Laplace's equation on a graded rectilinear grid, factored once by scipy's sparse LU and solved for each conductor, which gives the Maxwell capacitance matrix per um. Key grid lines are rounded to 1 nm before they are merged. The domain's sides and top carry no normal field. The domain (side margins and the air above) is doubled, and then the grid halved, until neither moves any ground or coupling capacitance by more than 0.5% of its own value (or of 1% of its wire's total, for a coupling smaller than that), within nine doublings and two halvings. The solution must be symmetric within 0.1%, and left equal to right where the cross-section is mirrored. Each distinct cross-section is solved once and kept in `build/nets/sections/`, under a key that holds every wire's layer, drawn width and centre, what lies below, and the problem as solved. A later run says when it reads a cross-section from there, and a stored file that does not read is renamed with the suffix `.unreadable` and solved afresh, with one line on stderr that names it.
- Resistance is the ITF sheet resistance times the length over the printed width, times 1 + TC1 (T - 300 K) at the corner's temperature (tt included), with TC1 from the specification. ss and ff take the specification's maximum and minimum sheet resistance. Via resistance is the ITF's per cut, and ss and ff scale it by Magic's hrhc and lrlc contact ratios.
- At ss and ff, coupling on one layer scales by the ratio of Magic's sidewall rules at the layer's minimum spacing (Magic's TopMetal2 fits cross beyond 7.7 um, so a ratio at the pair's own spacing could fall below 1 at ss), coupling between layers by the ratio of Magic's overlap rules, and ground by the ratio of Magic's lone-wire ground (area and two perimeters, or overlap and side overlap over a plane) at the wire's drawn width. Every ratio is read from the kit's Magic tech file, and one on the wrong side of 1 fails the run.
- Each wire is cut at span ends and receiver positions, and each piece into equal segments of at most 10 um and at most a tenth of that wire. A piece of the victim beside aggressors takes the finest bound of those wires, so coupled segments of the victim and an aggressor pair up one to one. Ground and coupling capacitance of each segment is split over its two nodes. A network of more than 100,000 nodes fails before it is built.
- The specification's figures that we use are kept once in `src/ufxtalk/tech/process_spec.toml`, cited by title and section, and `tests/test_tech_spec.py` finds each of them in the kit's PDF.

The figures of the field solution against exact cases, against the design review's own solver and against the extraction rules are in doc/results.md.

### SPEF

- The SPEF has `*T_UNIT 1 PS`, `*C_UNIT 1 FF`, `*R_UNIT 1 OHM`, one `*D_NET` per wire of the record, and names each pin `INSTANCE:PIN` and each wire node `NET:k` from the driver end. A pin without vias takes the name of its wire node, so two such pins at one node fail in one line. Every coupling capacitor is listed in both nets' `*CAP` sections, each net's own node first, which is how OpenSTA grounds it on each side when it keeps no coupling.
- The reader honours every unit line (`PS` or `NS`, `FF` or `PF`, `OHM` or `KOHM`, `HENRY`, `MH` or `UH`, any positive multiplier), a name map and top-level ports. A unit, section or line it does not understand, a triplet, a dangling node, a capacitor to a net that the file does not hold, a zero resistance, a `*D_NET` total more than 0.1% from its capacitors and a capacitor listed by both nets with values more than 0.1% apart each fail in one line that names the file and line. A capacitor listed by both nets counts once. An internal node `NET:k` of the net's own name needs no capacitor or `*N` line, so a resistor stub to one reads. A resistor to a node of another net's name, or to a pin that the net's `*CONN` does not list, fails on the resistor's line. Where a net falls apart and one resistor names a node that no other line names, the failure is given on that resistor's line, because it is the likeliest mistyped name.
- Each net, with its coupling capacitance grounded, is reduced to a driving-point pi from the first three admittance moments (C1 at the driver, R, C2) and to the Elmore delay at each receiver pin. Receiver pin capacitance is not included, because the calculator adds it from the Liberty of the receiver.
- OpenSTA reads the SPEF of every case net at every corner with its Verilog netlist and our Liberty (`sta/spef_read.tcl`, `tests/test_proof_spef_opensta.py`), with no warning or error, and every net's driver annotated. Cells that our Liberty does not hold yet (sg13g2_dfrbp_1) are read from the header and those cells cut out of the kit's stdcell Liberty of the same corner into the run's folder, and the check names them. Reading the kit's whole Liberty beside ours would make OpenSTA warn on every cell the two share.
- The SPEF of every case net at tt, ss and ff is committed in `samples/nets/CORNER/`. Each file names the command that wrote it, and `tests/test_nets_samples.py` writes them again and finds them equal to the last written digit.

### A flow's SPEF

`--flow-spef FILE` reads a SPEF from a user's flow. For the nets that the records name, every resistance and capacitance still comes from the record, and the flow's totals and pi are printed beside ours. A flow net is set beside ours only when it has the record's net name and exactly the record's pins in their roles. Instance and pin are compared apart, so the flow file's `*DELIMITER` need not be ours, and the flow's pins are printed with the flow file's delimiter. An input port counts as a driver and an output port as a receiver. A net whose name matches and whose pins do not is left out, and one line names the pins on each side. A SPEF names no corner, so the flow's values are set beside ours at every corner as they are, and the report says so. The flow SPEF is read for the nets asked for and the nets coupled to them only, so a file of millions of lines costs no more than OpenSTA's read of it (`doc/probes/issue24/spef_bench.md`). Every check is made on the nets kept, and a check that would need a net not kept (a coupled net's own couplings to a third net, say) is printed on stderr in one line as not made. The flow's OpenRCX rules give each layer one resistance for every width and keep coupling only at the minimum spacing, so neither is used where a record exists. `--flow-net NET` names a net of the flow SPEF without a record. Its pi and Elmore delays are printed from the flow SPEF as it is, and one line says that no crosstalk figure or verdict is given for it.

## Runs

- Every deck runs in `build/runs/CORNER/FAMILY/...` (`build/runs/sample/CORNER/...` for the sample, `build/runs/playback/CORNER/...` for the playback) and keeps its deck, `.spiceinit`, log and `result.json`.
- A later run reuses a deck's `result.json` when the deck text, the `.spiceinit`, every file that the deck or the `.spiceinit` includes (the generated netlist among them), and the ngspice executable are all unchanged. The playback never reuses a result. A reused result holds that ngspice run's own measures. `--fresh` removes every stored result before the first deck.
- Ctrl-C or SIGTERM kills the ngspice runs in flight, removes their folders and exits with 130 or 143. Every Liberty file, the generated netlist and `summary.json` are written to a temporary name and renamed, so they are never half-written.
- One run at a time may use the output folder of a corner. A second one fails at once and names the first one's process.
- A run never replaces a library that holds a cell that the run does not write, whether the cell was not asked for or was left out because its model misses.
- Every known failure ends in one line on stderr and exit status 1, and a usage error in exit status 2 after argparse's usage line. Arguments that cannot work together are a usage error, as is `ufxtalk net` with neither a record nor `--flow-net`.
- Ctrl-C or SIGTERM ends `ufxtalk net` with 130 or 143 and a line that says what it was doing. The cross-sections it finished stay in the store, and every SPEF and Verilog file is written to a temporary name and renamed. Before it solves any field, `ufxtalk net` makes the store and every corner folder it will write, and a folder it cannot make ends the run in one line that names it.
