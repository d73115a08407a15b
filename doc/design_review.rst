Design review
=============

The architecture plan went through seven rounds of design review. The first
came before any design work. It looked for failures in ordinary operation, in
limits and mode changes, and in the budgets, and left eleven findings (R1 to
R11). The second round covered the move from a Thevenin driver to
current-source driver models and left four more (R12 to R15). The third round
came from a reading of the plan and the specification, and its six cases (R16
to R21) are the ones we ran for issue 7. The fourth round covered the plan's
changes after those cases and left five findings (R22 to R26). The fifth and
sixth rounds (R27 to R36) covered wire RC from the field solution, the printed
width and the wire temperature, and came in with issue 18, which built that
part. The seventh (R37 to R41) covered a draft of the network solver and came
in with issue 24. This file holds all seven rounds, 41 rows in all (R1 to
R41), and every fix in them is in the plan.

Each row gives the failing case with its figures, its severity, the fix that
the plan took, and the test or run that covers it. The figures of R16 to R21
come from our issue 7 runs, and those of every other row from the design
review's own runs. R1, R3, R5, R7, R10, R27 to R36 and R40 have their tests.
Every other row stands on ``signoff/pending`` under the key in its last
column, so each signoff run prints it until its test is built.

The later sections hold the six issue 7 cases and the reviews of the changes
made for issues 9, 3, 4, 18, 19 and 24 (rows D1 to D4, rows F1 to F11, the
cases of issue 4, rows V1 to V5, rows W1 to W9 and rows X1 to X11).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - sg13g2_IOPadIn at tt with 48 fF on p2c. A 0.6 ns (10/90) rising pad
       slew aborts at 1.23 ns and 1.2 ns aborts at 1.40 ns, while 0.24 and
       2.4 ns crawl. A diode model override placed after the kit's ``.lib``
       lines is ignored ("redefinition of .subckt dantenna, ignored"), which
       is where signoff's ``spice.include`` puts it.
     - high
     - A generated IOPadIn netlist with ``.global sub!`` and renamed diode
       subcircuits without ``tt``, used by every IO deck, every ngspice
       comparison and signoff's ``[[cell]] netlist`` key. The watchdog turns
       a crawl into a failed run.
     - ``tests/test_netlists.py::test_pad_edge_finishes`` (the 0.6 ns
       rising and 0.12 ns falling pad edges finish on the generated netlist),
       ``tests/test_runner.py::test_watchdog_fails_stalled_deck``, and
       signoff's arcs on IOPadIn at tt, ss and ff through the ``[[cell]]
       netlist`` key.
   * - R2
     - sg13g2_buf_8 into 1 mm of Metal2 (0.1 fF/um) gives 25.8 ps by Elmore,
       23.8 ps in OpenSTA and 26.6 ps in ngspice, and at 3 mm 209, 184 and
       203 ps. With neighbours at 0.21 um, Elmore misses ngspice by 5.9% on
       1 mm from buf_8 and by 7.7% on 2 mm from IOPadIn.
     - high
     - The base delay (Ceff, ramp through one pole) is held to OpenSTA on
       arrival and slew at each receiver pin. The delay compared with ngspice
       comes from the network solve.
     - Test not built yet (OpenSTA comparison at 1 and 3 mm, long nets in
       the CI sample). Pending as ``plan:review:R2``.
   * - R3
     - sg13g2_a21oi_1 B1 cell_rise between slews 1.26 and 2.51 ns and loads
       1 and 23.4 fF. Every edge midpoint passes and the cell centre errs by
       7.1% (1.42 times the bound). The IOPadIn max_capacitance is 0.51 to
       1.28 pF, while Ceff reaches 297 fF at 1.5 mm and the kit index stops
       at 0.24 pF.
     - high
     - Refine at edge midpoints and at cell centres to 1.5% or 0.6 ps.
       IOPadIn's load axis reaches the written max_capacitance, and a load
       past the table is an error.
     - ``tests/test_table.py::test_refine_adds_point_for_failing_cell_centre``,
       ``tests/test_table.py::test_bilinear_refuses_points_beyond_the_table``,
       ``tests/test_drivers.py::test_pad_swings_to_iovdd_and_its_load_axis_reaches_max_capacitance``,
       ``tests/test_liberty_writer.py::test_load_index_short_of_max_capacitance_fails``
       and signoff's between-point arcs on every driver at every corner.
   * - R4
     - A victim held low by IOPadIn's pull-down on 1 mm of Metal2 with both
       neighbours rising (236 fF coupling, 150 ps ramps). The nonlinear peak
       is 345 mV against 426 mV, still rising after five chord iterations
       (with an assumed I-V).
     - high
     - The held driver is a nonlinear one-node element from its I-V table,
       solved by Newton inside each time step. The glitch is one transient
       with all aggressors.
     - Test not built yet (a held-low net with a peak of at least 0.45 V in
       the CI sample). Pending as ``plan:review:R4``.
   * - R5
     - sg13g2_ebufn_2 at tt, 5.5 fF, TE_B slew 18.6 ps. The disable arc never
       crosses 50% and its ``.meas`` fails. Enable with A=1 rests at 1.098 V
       and never crosses, and enable with A=0 starts at mid-rail.
     - high
     - The enable deck holds Z at the opposite rail until 100 ps before the
       edge. The disable deck measures a 10% change against a pull resistor,
       and our own playback covers the disable arcs.
     - ``tests/test_three_state.py`` (enable from the held rail against a
       switch closing into the load, disable against a switch opening into
       the pull resistor and the load, and an output that never turns off),
       ``tests/test_drivers.py::test_three_state_sides_have_one_edge_each``,
       signoff's enable arcs, and the ``disable_playback`` row of
       ``signoff/ufxtalk.toml`` at every corner.
   * - R6
     - Pad slew 0.5 ns at tt, 300 um to RESET_B and sg13g2_buf_1. OpenSTA
       gives 0.0943 ns at p2c and 0.0737 ns at buf_1/A. Left in 10/90 terms
       the slew is 28% high and moves buf_1 A to X from 70 to about 81 ps.
     - high
     - Slews travel as waveforms and are expressed in each pin's library
       thresholds.
     - Test not built yet (IOPadIn into buf_1 against
       ``report_checks -fields slew``). Pending as ``plan:review:R6``.
   * - R7
     - ss, 3 mm of Metal2. The single 88 mohm/sq gives 1320 ohm against
       1545 ohm in the high-R style, coupling is 10.6% higher in the high-C
       style, and the pattern rules have a nominal style only.
     - high
     - Scale the pattern rules by the Magic rules' hrhc/nominal and
       lrlc/nominal ratios for sheet R, via R and each capacitance kind, and
       write one SPEF per corner.
     - The plan later took resistance from the ITF and the specification
       instead of the pattern rules (rows R27 to R36). ss and ff take the
       specification's maximum and minimum sheet resistance with the
       temperature term, and Magic's hrhc and lrlc ratios for vias and for
       each capacitance kind. ``tests/test_nets_hand.py`` holds the ss and ff
       totals of a Metal2 and a TopMetal2 net against tt by exactly those
       factors, and ``tests/test_tech_corners.py`` the factors against the
       Magic file and the specification.
   * - R8
     - sg13g2_dfrbp_1 at tt with RESET_B high. D swept from 0 to 1.2 V and
       back leaves Q fixed with CLK low or high, so the D pin has no transfer
       curve.
     - medium
     - A flop's data-pin threshold is found by capture, bisecting the D
       level at which one clock pulse flips the stored state.
     - Test not built yet (D threshold of dfrbp_1 in both stored states).
       Pending as ``plan:review:R8``.
   * - R9
     - OpenSTA with the SDF and no SPEF times the p2c rise at 71.1 ps instead
       of 95.8 ps. buf_1 A to X is 70 ps into 0 fF and 139 ps into 23.4 fF,
       and the net record does not know that load.
     - medium
     - Every driver's IOPATH is written. A receiver's IOPATH is written only
       when its output load is given.
     - Test not built yet (OpenSTA read-back with and without the SPEF).
       Pending as ``plan:review:R9``.
   * - R10
     - A three-aggressor deck with the kit's diode cards crept at about 1 fs
       per progress line after 0.29 ns and was stopped at 120 s.
     - medium
     - A per-run watchdog at twenty times its deck family's median makes a
       failed run that names the deck and point. Every CI step has a budget
       row, each to be measured once.
     - ``tests/test_runner.py::test_watchdog_fails_stalled_deck``. The
       characterisation times are measured in ``doc/results.md``, and the
       other budget rows are measured as their steps are built.
   * - R11
     - 304 nodes, 0.5 ps step, 1 ns window and at least 12 solves take at
       least 0.33 s for the smallest net and about 2.6 s for this one, at
       13.6 to 108 us per numpy step. The 50 ms claim cannot hold.
     - medium
     - A budget of one second per search, measured by a benchmark and
       reported as a ratio to the ngspice run of the same net. The linear
       part is reduced before it is integrated.
     - Benchmark not built yet. Pending as ``plan:review:R11``.

Second round
------------

After the first round, a Thevenin driver model missed the delay with
crosstalk by 20 to 24% at the worst alignment (sg13g2_buf_1, sg13g2_buf_2 and
sg13g2_buf_8 victims beside a sg13g2_buf_8 aggressor at tt, from the design
review's second round). The calculator moved to current-source driver models
with nonlinear transients, and the changed parts were reviewed once more.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R12
     - Three aggressors, 192 coarse alignments per batch at 0.53 ms per step
       over 2,000 steps, then 36 sequential golden-section transients per
       search. That is about 60 s per net against 1 s.
     - high
     - Every search stage is a batch (coarse grid, then two batched fine
       grids of 16 points). The time loop moves to compiled code if the
       benchmark still misses.
     - Benchmark not built yet. Pending as ``plan:review:R12``.
   * - R13
     - sg13g2_buf_8 held low on 1 mm between two falling buf_8 neighbours
       reaches -0.135 V at the driver and -0.416 V at the receiver. Its
       pull-down carries 2.58 mA at -0.3 V against 1.59 mA at +0.3 V, and the
       holding I-V stopped at the rail.
     - medium
     - Every current table spans -vdd/2 to 1.5 vdd, and a voltage outside it
       is an error.
     - Test not built yet (a held-low net with an undershoot, and a voltage
       outside a table must fail). Pending as ``plan:review:R13``.
   * - R14
     - sg13g2_a21oi_1 at tt with Y forced to 0.6 V. The pull-down sinks
       140 uA through A1 and A2 and 253 uA through B1, and the pull-up
       sources 130 uA with A1 and A2 low and 97 uA with one of them high.
       One current table per driver cannot hold both. We ran this again for
       issue 7 case 3 (below) and got the same currents.
     - medium
     - The model is keyed by arc and side state and sits in the timing group
       with its ``when``.
     - Test not built yet (each a21oi_1 arc and side state gets its own
       table). Pending as ``plan:review:R14``.
   * - R15
     - sg13g2_buf_1 on 1 mm. Half a percent of 1.33 ns allows 6.7 ps, while
       the delta is under 40 ps with a 0.2 ps share.
     - medium
     - Reduced and full networks agree within 0.25% or 0.1 ps on the base
       delay and on the delta at the worst coarse alignment. The reduction
       step has its own share of the budget.
     - Test not built yet (a net whose reduced order must be raised).
       Pending as ``plan:review:R15``.

Third round
-----------

The third round read the plan and the specification and simulated nothing.
Its six cases are the issue 7 cases below, which we ran in the shortest
computation that would show each one (case 1 is R16, case 2 is R17 and so on
to case 6, which is R21). The runs and their full figures stand there and are
not repeated here. Five cases held. R21 did not hold at tt, but the plan keeps
its fix, because ss and ff were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R16
     - Three aggressors whose dips each hold the victim's crossing only while
       the others hold it too. Coordinate ascent, which moves one aggressor
       at a time, ends 29.8% short of the joint optimum, and 48.0% short on
       the plan's grids (issue 7 case 1).
     - high
     - The first batch adds a joint grid of 64 common offsets that moves all
       aggressors together with their noise peaks lined up. The fine grids
       start from the better of the joint and single points.
     - Test not built yet (the max and min delta of three-aggressor nets
       against a joint alignment sweep in ngspice). Pending as
       ``plan:calc:joint-alignment``.
   * - R17
     - No rule said which 50% crossing counts when noise makes several. With
       one 200 mV dip the first crossing gives a max delta of 133.3 ps and
       the last 199.7 ps (issue 7 case 2).
     - high
     - The max delay is the last crossing at the receiver and the min delay
       the first, in the calculator and in every ngspice deck.
     - Test not built yet (a test net that crosses 50% more than once).
       Pending as ``plan:calc:last-crossing``.
   * - R18
     - The aggressor's arc and side state were not chosen, and the default
       arc is the weakest. A sg13g2_a21oi_1 aggressor's current at Y = 0.6 V
       differs 1.81 times between arcs and 1.34 times between side states
       (issue 7 case 3).
     - high
     - Unless the net record names them, each aggressor takes the arc and
       side state that give the largest delta or glitch.
     - Test not built yet (a sg13g2_a21oi_1 aggressor against ngspice in all
       its states). Pending as ``plan:calc:strongest-aggressor``.
   * - R19
     - The SDF min started from the slowest side state. Y of sg13g2_a21oi_1
       rises 154.5 ps after B1 falls in the fastest side state and 203.9 ps
       after it in the slowest, into 23.4 fF (issue 7 case 4).
     - high
     - The IOPATH min is the gate delay of the fastest allowed side state
       and the max that of the slowest. Each receiver's INTERCONNECT takes
       its min and max delta from the same side states (R20).
     - Test not built yet (the SDF min is the fastest state's base plus its
       min delta). Pending as ``plan:output:sdf-min-side-state``.
   * - R20
     - The delta went into both IOPATH and INTERCONNECT, and OpenSTA 3.1.0
       adds the two. A 100 ps delta written in both gave 450 ps where
       350 ps is right (issue 7 case 5).
     - high
     - IOPATH holds the gate delay alone, and each receiver's INTERCONNECT
       holds its wire delay plus that receiver's own delta.
     - Test not built yet (OpenSTA's min and max stage sums read back on a
       net with two receivers). Pending as ``plan:output:sdf-delta-once``.
   * - R21
     - The async threshold was measured at one clock level. RESET_B of
       sg13g2_dfrbp_1 flips at 0.5870 V with CLK low and 0.5864 V with CLK
       high at tt, so the case did not hold there. ss and ff were not run
       (issue 7 case 6).
     - low
     - The flip level is measured at both clock levels and both D values,
       and the level nearest the inactive rail is written. The RESET_B
       verdict is played back at both clock levels.
     - Test not built yet (the sg13g2_dfrbp_1 threshold test at each
       corner). Pending as ``plan:noise:thresholds:dfrbp_1``.

Fourth round
------------

After the third round the plan changed in five places:

- the joint alignment grid and the last and first crossings (R16, R17)
- the strongest aggressor state (R18)
- the SDF split between IOPATH and INTERCONNECT (R19, R20)
- async thresholds at both clock levels (R21)
- the driver model, after a probe of sg13g2_a21oi_1, sg13g2_buf_8 and
  sg13g2_IOPadIn on a coupled 1 mm Metal2 net

In the driver model the stage that drives a weak stage input is modelled too,
the switching tables span -V to 2V of their own supply, and a settled victim
pulled back across 50% is a noise failure. A reviewer who had no part in the
changes got the requirements and the whole plan, ran short ngspice, numpy and
OpenSTA cases, and reported five faults. The figures below are the reviewer's,
and ``doc/probes`` holds no run of them.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R22
     - sg13g2_a21oi_1 rising beside sg13g2_buf_8 at tt. The last-crossing
       delta is 1.32, 1.48, 1.82 and 1.87 ns at alignments from 0.8 ns to
       the window edge at 2.07 ns, and 2.31 ns at 2.6 ns, so the window edge
       sets the reported figure. The glitch on the victim held low reaches
       0.776 V and on the victim held high dips to 0.361 V, and both cross
       50%.
     - high
     - Before the search, the glitch is computed on the victim held at its
       initial and at its final level. A 50% crossing at the receiver makes
       that net's max or min delta a noise failure, never a number bounded
       by the window.
     - Test not built yet (a weak-victim case net reported as a noise
       failure by the calculator and by ngspice). Pending as
       ``plan:review:R22``.
   * - R23
     - A triangular 200 mV dip on a victim rising at 1 mV/ps. Centred at
       199 ps the last crossing is at 199.3 ps, and centred at 201 ps the dip
       no longer reaches 50% and the delta is 0. One ngspice run at the
       reported alignment can therefore read 0 against 199 ps.
     - medium
     - A reported max or min is compared with the max or min of an ngspice
       sweep. An unseen alignment within the model's error band of a change
       in crossing count is listed with its reason instead of being compared
       point against point.
     - Not built yet (the max and min delta proof rows, and the listed
       alignments in the report). Pending as ``plan:review:R23``.
   * - R24
     - A numpy step took 0.33 ms with 192 alignments, four current tables
       and a reduced order of 16, and 0.69 ms with 256 alignments, eight
       tables and order 20. Batching five aggressor states through the
       search took 3.17 ms, so the one-second budget no longer held.
     - medium
     - The aggressor state is chosen in one batch before the search and
       confirmed after it. The budget is measured again once the two-stage
       models exist.
     - Benchmark not built yet (the calculator benchmark and its recorded
       ratio). Pending as ``plan:review:R24``.
   * - R25
     - One 4 ns transient of a victim and three sg13g2_buf_8 aggressors on
       1 mm took 3.86 s. The joint sweep at 8 points per axis is 1,024
       transients per net and corner, or 33 min on two cores.
     - medium
     - The full joint sweep runs by command. CI runs the neighbourhood of
       the calculator's optimum and the joint diagonal on one net at one
       corner, budgeted by its measured transient count.
     - Not built yet (the CI budget table with the measured count). Pending
       as ``plan:review:R25``.
   * - R26
     - A sg13g2_a21oi_1 aggressor rising beside a held-low sg13g2_buf_1
       victim. The peaks range from 143.4 mV (B1 with A1 and A2 low) down
       to 102.4 mV (A2, and B1 with A1 high), 41 mV apart and inside the
       50 mV glitch bound, so the proof could not tell the strongest state
       from the weakest.
     - medium
     - The chosen state must be ngspice's largest wherever the top two
       differ by more than the model's glitch error, on a net whose spread
       between states exceeds twice the glitch bound. A planted patch that
       chooses the weakest state must fail.
     - Not built yet (the aggressor-state check and its planted patch).
       Pending as ``plan:review:R26`` and
       ``plan:fault:weakest-aggressor-state``.

The reviewer also found that the thick-oxide first stage of the IO cell swings
to iovdd (3.3 V at tt, 3.6 V at ff), beyond twice the core vdd, so the span of
a switching table is given in its stage's own supply. OpenSTA 3.1.0 read a
negative INTERCONNECT minimum of -0.8 ns with no warning and used the min and
max values apart, as the SDF split needs.

Fifth round
-----------

The flow's OpenRCX rules and Magic's three styles were run on the same
parallel wires, and a 2D field solution of the kit's ITF stack was computed
beside them. The OpenRCX rules hold Metal2 to Metal5 coupling only at the
minimum spacing (118 aF/um at 0.21 um, none from 0.42 um on, all of it moved
into ground), and Magic's nominal rules give 1.85 times the field solution's
coupling at the minimum spacing (228 against 123.6 aF/um). The plan therefore
took wire capacitance from a field solution of the ITF stack and resistance
from the ITF's sheet and via resistances. A reviewer who had no part in the
change got the requirements and the whole plan, ran the field solver and
short variants of it, and reported five faults. The figures are the
reviewer's, at drawn width. Our own solver's values for the same cases are in
``doc/results.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R27
     - The cache key held one neighbour per side on the victim's layer. A
       Metal3 aggressor at 0.42 um beside a Metal2 victim read the Metal2
       entry (78.1 against 43.2 aF/um), and a second Metal2 neighbour at
       0.62 um behind one at 0.21 um couples 14.2 aF/um, alone 58.0.
     - high
     - The victim is cut into spans, and each span's cross-section holds
       every conductor beside it (layer, width and signed offset) in one
       solve. An aggressor on another layer gives an offset.
     - ``tests/test_nets_section.py::test_metal3_and_metal2_aggressors_at_one_offset_differ``,
       ``test_shielded_second_neighbour_couples_less_than_alone`` and
       ``test_drawn_width_figures_match_the_design_review_solution`` (43.2,
       78.1 and 14.2 within 1%), and the three-aggressor case net in
       ``tests/test_nets_cli.py::test_three_aggressor_spans_show_the_shielded_neighbour``
       and ``tests/test_nets_spans.py``.
   * - R28
     - Grid lines from the ITF's thickness sums and the layer heights
       differed by rounding, so the grid held cells of 1e-15 um. Metal3 at
       0.2 um width and 0.21 um spacing moved its ground by 5.6% on halving
       and its left and right coupling differed (124.61 against 124.39), and
       TopMetal2 coupling came out 25.89 and 24.41 against 20.01 with the
       lines snapped.
     - medium
     - Key grid lines are rounded to 1 nm before they are merged, and a
       solution must be symmetric within 0.1%.
     - ``tests/test_nets_section.py::test_every_layer_converges_and_is_symmetric``
       (Metal1 to TopMetal2), and in ``tests/test_nets_field.py`` the
       rounding of two heights that differ by rounding alone, the mirrored
       grid, and the symmetry checks with unequal values.
   * - R29
     - The proof's closed forms could not see fringing or the domain edges.
       A plate that fills the domain is a 1D case, and widening the domain
       moved TopMetal2 ground at 2 um width and spacing by 7.5% while
       halving the grid moved it 0.01%.
     - medium
     - An exact stripline case with fringing (conformal mapping), the
       difference of two wide plates, and a domain-doubling check at 0.5%,
       count-limited like the grid halving.
     - ``tests/test_nets_field.py::test_stripline_matches_conformal_mapping``,
       ``tests/test_nets_section.py::test_difference_of_two_wide_plates_is_the_layered_parallel_plate``,
       and the refinement tests just inside and just past 0.5% and past
       their count in ``tests/test_nets_field.py``.
   * - R30
     - A flow SPEF written with the OpenRCX rules has no coupling beyond the
       minimum spacing. At 0.42 um it has no coupling and 169 aF/um to
       ground, where the field solution puts 71.6 aF/um per side (87% of
       the victim's capacitance) into coupling, so a crosstalk figure from
       it is zero and a reset verdict passes.
     - high
     - A flow SPEF gives a crosstalk figure only with a geometry record of
       the net, whose coupled spans take the field solution. Without one the
       report gives no verdict, never a pass.
     - ``tests/test_nets_flow_spef.py``: a flow-style SPEF of
       ``three_aggressors_m2`` (coupling beyond the minimum spacing moved
       into ground, written by ``tests/cases/nets/flow/make_flow_spef.py``)
       has no coupling from the victim to the aggressor at 0.62 um, where
       ours has more than 20 fF. ``--flow-net`` without a record prints the
       flow's pi and one line that no crosstalk figure or verdict is given,
       and with the record the values are ours. ``ufxtalk net --compare``
       prints the rule values beside ours.
   * - R31
     - The cross-section always had bare substrate below. A lone Metal1 wire
       0.16 um wide has 79.7 aF/um to ground over substrate and 107.0 over
       grounded poly, a lone Metal2 wire 71.2 and 116.0 over a grounded
       Metal1 plane, and with two neighbours at 0.21 um its coupling falls
       from 123.6 to 115.9.
     - medium
     - The record says what lies below (substrate by default, or a layer as
       a grounded plane), it is part of the cache key, and the report names
       it.
     - ``tests/test_nets_section.py::test_a_metal1_plane_below_raises_ground_and_keys_the_cache``
       and the 116.0 figure in
       ``test_drawn_width_figures_match_the_design_review_solution``, the
       case net ``tests/cases/nets/over_metal1_m2.toml`` in
       ``tests/test_nets_cli.py``, and the plane checks of
       ``tests/test_nets_record.py``.

The reviewer also found that Magic's ground ratio between styles varies with
spacing (1.095 to 1.151 in the high style), so one ground ratio per layer and
width is off by up to about 3% at ss and ff. This is low and is kept, with the
figure in ``doc/results.md``.

Sixth round
-----------

A reading of the kit's SG13G2 Process Specification (section 2.13 and
Attachment A) after the fifth round showed two facts that the plan ignored.
Its sheet resistance is defined on the printed width, the drawn width plus a
target line-width delta (-16 nm for Metal2), and wire resistance rises by
3500 ppm/K on Metal2 about 300 K. A reviewer who had no part in the change got
the requirements, the whole plan, the specification and the field solver, and
reported five faults. The figures are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R32
     - A flow SPEF read with its record still gave the net's resistance,
       untouched by printed width or temperature. For 2 mm of Metal2 at
       0.5 um the flow SPEF holds 880 ohm, where ours is 361.2 ohm at tt
       (2.42 times) and 231.1 ohm at ff (3.8 times).
     - high
     - With a record, every resistance and capacitance comes from the
       record, and the flow's values are printed beside.
     - ``tests/test_nets_flow_spef.py``: with the record, the resistance,
       pi and Elmore delays printed are ours, and the flow's resistance
       (0.44 ohm/um for every width, 458 ohm on the 1 mm victim with its
       vias) stands beside ours (493.16 ohm). ``--compare`` prints the
       rules' resistance per um beside ours.
   * - R33
     - Nothing held the SPEF's resistance or the width mapping to an
       independent figure, and ngspice and OpenSTA read the same SPEF. A
       patch that adds the width delta instead of subtracting it gives
       814.8 instead of 956.5 ohm and 132.6 instead of 115.6 aF/um, and no
       check failed.
     - medium
     - The tt values of fixed nets are held to hand figures, and the flipped
       sign is a planted fault of our own.
     - ``tests/test_nets_hand.py`` (950.3, 361.2 and 11.75 ohm within 0.5%,
       115.6 aF/um within 2%) on the nets of ``tests/cases/nets/hand/``,
       and the ``width_delta_sign`` fault of ``signoff/ufxtalk.toml``
       (``tests/faults/width_delta_sign.patch``), which those tests catch.
   * - R34
     - The temperature term was applied at ss and ff only. tt is 25 C, so
       2 mm of Metal2 at 0.2 um is 950.3 ohm, not the 300 K value of
       956.5 ohm.
     - low
     - The term applies at every corner (0.9935 at 25 C), and ss and ff are
       held against tt by the ratio of the factors.
     - ``tests/test_nets_hand.py::test_wire_resistance_matches_the_hand_figure``
       and ``test_corner_resistance_is_sheet_times_temperature``, and the
       temperature factors in ``tests/test_tech_corners.py``.
   * - R35
     - Magic's hrhc and lrlc styles hold TopMetal2 at 15 and 7 mohm/sq
       where the specification gives 14.5 and 7.5, so ss was 3.4% high and
       ff 6.7% low with the temperature term.
     - low
     - Corner sheet resistance comes from the specification's maximum and
       minimum.
     - ``tests/test_nets_hand.py::test_corner_resistance_is_sheet_times_temperature``
       on TopMetal2, and ``tests/test_tech_spec.py``, which finds every
       figure of ``src/ufxtalk/tech/process_spec.toml`` in the kit's PDF.
   * - R36
     - The plan's field figures were drawn-width values. At the printed width
       the field gives 115.6, 69.0 and 36.0 aF/um at 0.21, 0.42 and 1.0 um,
       not 123.6, 71.6 and 36.8.
     - low
     - The figures are labelled as drawn-width ones and the printed values
       are given beside them.
     - ``tests/test_nets_hand.py::test_metal2_coupling_at_minimum_spacing_matches_an_independent_field_solution``
       takes 115.6 at the printed width, and ``doc/results.md`` gives both.

The reviewer also noted that the ss corner keeps the target width delta,
while the specification's minimum (-56 nm) with its maximum sheet resistance
at 125 C would give 1922 ohm for 2 mm of Metal2 at 0.2 um against our
1504 ohm. Our RC corners follow the kit's own corners and the
specification's sheet-resistance limits, and a separate worst-width corner
is left for the next release.

Seventh round
-------------

A draft of the network-solver issue went to a reviewer who had no part in
it, with the requirements, the plan and transistor-level ngspice runs of two
case nets at tt from their committed SPEF. Five faults came back. The figures
are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R37
     - The delta was taken against a network base with the aggressors quiet,
       but added to a Ceff base with the coupling grounded. On buf8_m2_1mm
       at tt with 100 ps ramps, OpenSTA's grounded arrival at B1 is
       198.5 ps rising and the direct run with quiet aggressors 165.5 ps,
       so the min sum is 198.5 - 193 = 5.5 ps against -27.5 ps at
       transistor level, 33 ps optimistic for hold.
     - high
     - The network base and the direct reference's base are taken with
       every coupling grounded. Reports and SDF carry the network base plus
       the delta, and the Ceff base is held to OpenSTA and printed beside.
     - ``plan:review:R37`` until the direct-reference bench holds the
       grounded base against a direct run.
   * - R38
     - The accuracy shares were percentages of the delay, while a delta is
       judged by its own size. A +70 ps delta on a 235.5 ps delay has a
       bound of 3.5 ps, but the shares allowed 14.0 ps of delta error. The
       IOPadIn falling probe missed by 21 ps where the smallest delta of
       its case net allows 9.4 ps.
     - high
     - Every share is a fraction of the judged figure's own bound, and a
       driver model is accepted on its delta error too.
     - ``plan:review:R38`` until the bench prints the delay and delta
       ratios apart.
   * - R39
     - Halving the time step per batch cannot converge next to a change in
       crossing count. A 200 mV dip on a victim rising at 1 mV/ps gives a
       last crossing of 199.3 ps at one alignment and none two ps later,
       and a 0.1 mV change moves that jump by 0.1 ps, so a point near it
       moves about 200 ps between any two steps. Halving every batch also
       costs three times the 1 s search budget.
     - medium
     - The step is chosen once per net and corner on the receiver
       waveforms (1 mV), and crossing times are compared only where both
       steps count the same crossings.
     - ``plan:review:R39`` until the network solver's step test.
   * - R40
     - A repair asked for a default transition within the bound at every
       point, which no continuous table can give at a side-state crossover.
       sg13g2_mux2_1 A0 fall at ff, 2.1429 ns and 9.63 fF: the transitions
       are 83.57 and 72.04 ps across a line where the delays differ by
       0.57 ps, so one side needs at least 79.39 ps and the other at most
       75.64 ps.
     - medium
     - Refinement splits the cells where the default transition jumps, the
       band around each crossover is measured with our own decks and listed
       by cell, arc, table and corner, and README says how a default arc is
       defined there.
     - ``tests/test_crossover.py`` (the listed case at that point),
       ``tests/test_table.py`` (the crossover splits) and
       ``doc/probes/issue24/crossover_bands.md`` (every band).
   * - R41
     - The direct-reference bench could not run as drafted. Three of six
       case nets end at sg13g2_dfrbp_1, which our Liberty does not hold
       yet, and a signoff bench runs at every corner while the sample was
       for tt only, so its spec row would fail at ss and ff.
     - medium
     - The network issue follows the one that adds sg13g2_dfrbp_1, and its
       sample runs at all three corners (about 64 transients per corner,
       10 minutes on two cores in all).
     - ``plan:review:R41`` until the bench runs at every corner.

The reviewer also noted that a held sg13g2_a21oi_1 can be pushed beyond the
holding I-V's planned range of -vdd/2 to 1.5 vdd (a switching one reached
-0.67 and 1.82 V at tt), so a quiet driver could stop on a table error. The
network issue widens that sweep where a case meets it.

Issue 7 cases
-------------

Issue 7 brought six more cases, found by reading the plan and the
specification. They are the third round of the design review (R16 to R21). We
ran the shortest computation that would show each one. The decks, scripts and
printed results are kept in ``doc/probes/issue7``, one folder per case. The
parts they concern are not built yet. Each case is therefore a rule for its
part, written into its row of ``signoff/pending``, and the rule must be met
when that part is built. The severities are the ones we gave at the time. The
design review rates case 4 (R19) high and case 6 (R21) low.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - case
     - what the run showed
     - severity
     - rule
     - status
   * - 1
     - A numpy model of three 100 mV triangular dips on a victim rising at
       1 mV/ps (``case1/dips.py``). With the peaks together the last 50%
       crossing reaches 299.9 ps. Coordinate ascent from peaks at 0 reaches
       100.0, 166.5 and 210.5 ps in its three stages, 29.8% short, even with
       each aggressor placed at its own optimum. With the plan's grids (64
       coarse points, then two fine grids of 16 points over one coarse step
       either side) it stops at 156.0 ps, 48.0% short.
     - high
     - The first batch also sweeps all aggressors together with their noise
       peaks lined up, and the fine grids start from the better of the joint
       and single points. The max and min delta of three-aggressor nets are
       held to a joint alignment sweep in ngspice.
     - Not built yet. Pending as ``plan:calc:joint-alignment``.
   * - 2
     - A numpy model of one 200 mV dip (``case2/crossings.py``). With the
       peak at 180 ps the victim crosses 50% at 0, 160.0 and 186.7 ps.
       Maximised over the peak position, the first rising crossing reaches
       133.3 ps and the last 199.7 ps, a third short. ngspice ``.meas`` on
       the same waveform as a PWL source (``case2/meas.sp``, 600 ps offset)
       gives 600.0 ps with ``rise=1`` and 786.7 ps with ``rise=last``.
     - high
     - The max delay is the last 50% crossing at the receiver and the min
       delay the first, in the calculator and in every ngspice deck. A test
       net crosses 50% more than once.
     - Not built yet. Pending as ``plan:calc:last-crossing``.
   * - 3
     - ngspice DC at tt, sg13g2_a21oi_1 with Y forced to 0.6 V
       (``case3/deck.sp``). The pull-down sinks 253.3 uA through B1 in all
       three of its side states and 139.8 uA through A1 and A2 (1.81 times).
       The pull-up sources 129.6 uA with A1 and A2 low and 96.7 uA with
       either one high (1.34 times). The glitch itself was not simulated.
     - high
     - Unless the net record names one, each aggressor takes the arc and side
       state that gives the largest delta or glitch at the victim. A
       sg13g2_a21oi_1 aggressor is compared with ngspice in all its states.
     - Not built yet. Pending as ``plan:calc:strongest-aggressor``.
   * - 4
     - ngspice transient at tt, sg13g2_a21oi_1 B1 falling with a 0.0966 ns
       (20/80) ramp into 23.4 fF (``case4/deck.sp``). Y rises after 154.5 ps
       with A1 and A2 low, 192.9 ps with A2 high and 203.9 ps with A1 high.
       An SDF min built on the slowest state starts 49.3 ps (24%) above the
       fastest switching. Y falling is 105.4 to 105.9 ps in all three.
     - medium
     - The SDF min comes from the fastest allowed side state with its own
       min delta and the max from the slowest with its own max delta, or one
       IOPATH with COND is written per side state.
     - Not built yet. Pending as ``plan:output:sdf-min-side-state``.
   * - 5
     - OpenSTA 3.1.0 on sg13g2_buf_8 driving two sg13g2_buf_1
       (``case5/run.tcl``). The SDF holds a 200 ps IOPATH, 50 ps
       INTERCONNECTs and zero receiver IOPATHs, with deltas of +100 and
       -10 ps at u2 and +20 and -4 ps at u3. With the delta in both entries,
       report_checks gives max 450 and 370 ps and min 230 and 236 ps, where
       350, 270, 240 and 246 ps are right. With IOPATH at the base and each
       delta in its own INTERCONNECT it gives the right four. Neither read
       gave a warning.
     - high
     - IOPATH carries the base in all three values, and each receiver's
       INTERCONNECT carries that receiver's whole delta. A read-back test
       holds OpenSTA's min and max stage sums on a net with two receivers.
     - Not built yet. Pending as ``plan:output:sdf-delta-once``.
   * - 6
     - ngspice at tt, sg13g2_dfrbp_1 storing 1 with RESET_B ramped from
       1.2 V to 0 over 1 us (``case6/deck_clk*_d*.sp``). Q flips at
       RESET_B = 0.5870 V with CLK low and 0.5864 V with CLK high, for D=1
       and D=0 alike. The levels differ by 0.6 mV and the CLK-low level is
       the higher one, nearer the inactive rail.
     - none
     - A deck with CLK low already gives the level nearest the inactive rail
       at tt. Because ss and ff were not run, the plan still measures at both
       clock levels and both D values, writes the level nearest the inactive
       rail, and plays the verdict back at both clock levels (R21).
     - Did not hold at tt. Not built yet. Pending as
       ``plan:noise:thresholds:dfrbp_1``.

Run control and layout
----------------------

Issue 9 added reuse of finished decks, a lock on each corner's run folders,
clean ends on Ctrl-C and SIGTERM, and refusals to replace a fuller library.
It also moved the Liberty writer into its own package and gave every deck one
bench template. The change went to a reviewer who had no part in it, with the
issue's requirements and the design text. The reviewer ran short scripts and
ngspice decks against it and reported four faults. Each is fixed in the code.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - The reuse key held the first line of ``ngspice -v``, which is
       ``******``. The whole banner names the release (ngspice-45) but not
       the build, and its creation date reads 1970. After ngspice is
       replaced, every one of the 1,007 decks of the tt run of that time
       would be reused.
     - high
     - The key holds the whole banner and the sha256 of the ngspice
       executable.
     - ``tests/test_reuse.py::test_key_follows_the_ngspice_executable``
   * - D2
     - With ``characterise_cell`` raising ``RefinementError`` and the
       committed two-cell library in place, a full run passed the check on
       ``--cells`` and wrote a library of 0 cells with exit status 0.
     - medium
     - The check runs again on the cells written, just before the rename.
       The old library stays, the summary names the cells left out, and the
       exit status is 1.
     - ``tests/test_cli.py::test_left_out_cell_keeps_a_fuller_library``
   * - D3
     - A second run that reads the lock file between the holder's
       ``flock`` and its write printed "in use by process  ()" (1,221 of
       39,837 tries in the reviewer's loop).
     - low
     - An empty lock file is reported as a process that has not written its
       name yet. The holder also empties the file before it lets the lock go.
     - ``tests/test_files.py::test_lock_taken_before_its_holder_writes``
   * - D4
     - A full run, then ``--fresh`` interrupted during sg13g2_a21oi_1, then a
       plain run. The sg13g2_buf_8 folders were never reached by the fresh
       run, so the plain run reuses their results from before it.
     - medium
     - ``--fresh`` removes every ``result.json`` under the corner's run
       folder once the lock is taken and before the first deck.
     - ``tests/test_runner.py::test_fresh_run_forgets_results_it_does_not_reach``

The reviewer also rendered the sg13g2_a21oi_1 A1 pin-capacitance deck with
the old and the new templates. They differ only in comments and blank lines,
and both gave the same four measures to every printed digit.

Function reader
---------------

Issue 3 added the internal form of a cell, the Liberty and ALF readers, and the
arcs, holding states and sensitive polarities that later steps ask for. The
code went to a reviewer who had no part in it, with the issue's requirements.
The reviewer worked small Liberty and ALF cells of its own and the kit's cells
through the readers and reported eleven faults, each with a failing case. All
are fixed in the code except F10, where the reviewer's case led to the kit's
own convention.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - A flop with ``next_state : "(D & SE_B) | (SI & !SE_B)"`` was read as
       SE_B scan enable active high with D as scan data, also when the file
       marked SE_B with ``test_scan_enable_inverted`` or D with
       ``nextstate_type : data``. A plain mux flop was read as a scan flop.
     - high
     - A 2:1 mux in next_state is a scan mux only when the file marks it
       (nextstate_type, test_cell signal_type, ALF SIGNALTYPE and POLARITY).
       The active level follows from the scan data input, from the input
       marked data, or from the enable's own mark. An unmarked mux is read as
       data pins, and contradicting marks refuse the cell.
     - ``tests/test_function_liberty.py::test_test_cell_gives_the_level_of_an_active_low_scan_enable``,
       ``::test_scan_data_is_the_input_not_marked_data``,
       ``::test_mux_without_scan_marks_is_a_data_mux``
   * - F2
     - An ALF flop with SE_N declared ``SIGNALTYPE = scan_enable ; POLARITY
       = low`` was refused because of F1.
     - medium
     - Fixed with F1. The ALF marks go to the same role derivation.
     - ``tests/test_function_alf.py::test_active_low_scan_enable_reads_as_declared``
   * - F3
     - A Liberty file with a missing or extra ``}`` on line 3 of 6 failed
       with "line 7: Liberty does not parse (UnexpectedToken ...)".
     - medium
     - Braces are counted before parsing. The first closing brace indented
       differently from its group's opening line names the group and both
       lines. A parser error never names a line past the end of the file.
     - ``tests/test_function_liberty.py::test_brace_missing_or_extra_inside_a_cell_names_its_group``
   * - F4
     - A function using an undeclared pin on line 7 was reported at the cell
       header on line 3, and a cell header split over two lines gave no line.
     - medium
     - Role errors carry the attribute and pin that they concern, and the
       Liberty reader points at that attribute's line. Cell lines are found
       in the whole text.
     - ``tests/test_function_liberty.py::test_pin_used_but_not_declared``,
       ``::test_cell_header_over_two_lines_keeps_its_line``
   * - F5
     - ``function : "A & \`` continued with ``B";`` on the next line was
       refused with "unknown character '\\'".
     - medium
     - A backslash before a line break is read as Liberty's line
       continuation.
     - ``tests/test_function_liberty.py::test_pin_group_with_two_names_and_a_continued_function``
   * - F6
     - Two ``function`` attributes in one pin, two ``next_state`` in one ff,
       or two cells of one name were read, keeping one of each. In ALF a
       second POLARITY in a pin replaced the first.
     - medium
     - Each of these refuses the cell with the line of the second one.
     - ``tests/test_function_liberty.py::test_attribute_given_twice_is_refused``,
       ``::test_cell_declared_twice_is_refused_at_the_second``,
       ``tests/test_function_alf.py::test_setting_given_twice_refuses_the_cell``
   * - F7
     - ``pin (A, B) { direction : input; }`` refused the cell.
     - medium
     - A pin group with several names declares each of them.
     - ``tests/test_function_liberty.py::test_pin_group_with_two_names_and_a_continued_function``
   * - F8
     - ``Y = A B ;`` in one ALF cell failed the whole file with "missing ';'
       after 'Y = A'".
     - medium
     - A missing ``;`` or operator inside a cell refuses that cell only, and
       a name after an operand is reported as a missing operator.
     - ``tests/test_function_alf.py::test_missing_operator_refuses_only_its_cell``
   * - F9
     - A missing ``}`` of an ALF PIN on line 4 was reported at the LIBRARY
       on line 1.
     - medium
     - CELL, PIN and FUNCTION must stand at their own brace depth, so the
       first one that does not names the group left open.
     - ``tests/test_function_alf.py::test_missing_brace_is_named_at_the_next_keyword``,
       ``::test_extra_brace_is_named_at_the_next_keyword``
   * - F10
     - The release of RESET_B through the open latch of sg13g2_dllrq_1 was
       typed combinational, where the kit types it preset.
     - low
     - Every arc from an async pin is typed by the output's direction, clear
       where it falls and preset where it rises, as the kit does. Every kit
       cell at tt, ss and ff now has exactly the kit's arcs, apart from the
       releases that the kit leaves out in four cells.
     - ``tests/test_function_kit.py::test_every_kit_cell_has_the_kit_arcs``
   * - F11
     - ``Y = A & B ;`` in ALF was called an unknown operator.
     - low
     - ALF operators outside the subset are named as such, and only a
       character that is no ALF operator is unknown.
     - ``tests/test_function_alf.py::test_alf_operator_outside_the_subset_refuses_the_cell``

Drivers, three-state arcs and the CI sample
-------------------------------------------

Issue 4 added the enable and disable decks of sg13g2_ebufn_2, side states
with one output edge, the generated IOPadIn netlist and its IO decks, the
fixed CI sample that signoff's rebuilt check holds to the committed
libraries, and our playback of the disable arcs. One reviewer who had no part
in them got the issue, the plan and these changes, and worked cases through
them with ngspice, OpenSTA and Yosys runs. The reviewer reported no fault.

The cases that held:

- signoff's own enable decks, rebuilt from its run folder, against our
  enable deck at tt, ss and ff. The worst gap was 0.7% at ss (259.16 against
  258.30 ps, Z rising at 1.107 ns and 9.08 fF), and 0.74 ps at ff, where the
  delay is near zero.
- The hold switch closes at 10 ps and opens 100 ps before the TE_B ramp,
  after a 2 ns hold.
- The negative disable delay at slow TE_B ramps follows from the netlist.
  The disable deck at the time of the review pulled Z with 10 kohm, and the
  reviewer's run with it gave -785 ps at tt, 2.51 ns and 5.5 fF, 1 to Z. The
  PMOS gated by TE_B cannot carry the current that the 10 kohm pull draws
  through 0.12 V once it starts to turn off. In the same runs the 1 to Z
  transition followed the TE_B ramp rather than the pull resistor (269 ps at
  0.33 ns and 1428 ps at 2.5 ns). The decks now pull with 50 kohm, because
  10 kohm left the enabled Z at ss at 75% of vdd (``doc/results.md``). The
  figures in this item were taken with the earlier 10 kohm pull.
- The ebufn_2 enable and disable arcs have one output edge per side state
  and no ``when`` groups, while the S arc of sg13g2_mux2_1 keeps one
  ``when`` group per sense.
- All 30 points of ``tests/cases/ci_sample.toml`` lie on the kit's own index
  or on IOPadIn's added loads, at their corner.
- A library written with the IO header reads in OpenSTA 3.1.0 and Yosys with
  no warning, and the IO and stdcell thresholds come from the kit's headers
  at every corner.

The review did not run the sample against committed libraries, which did
not exist yet, nor time the CI run. Both are in ``doc/results.md``. The
default arcs that take the slowest side state at each point came after the
review, when the side states of sg13g2_mux2_1 A0 were found to cross over,
and were not reviewed. The 50 kohm pull also came after the review.

Coupled nets, part one
----------------------

Issue 18 built the wire RC of the fifth and sixth rounds: readers of the ITF
stack, the tech LEF, Magic's extraction styles and the OpenRCX rules, the
process specification figures, the RC corner factors, the field solver,
geometry records, spans, the segmented network and ``ufxtalk net``. Several
choices were left open by the plan: the capacitance corner factors, equal
segments within each piece between cut points, a domain with no normal field
at its sides and top that doubles its margins and its air, the refinement's
measure of change, the grid grading and the cache key. A reviewer who had no
part in the work got the issue, the plan's section on coupled nets, rows R27
to R36 and the code, ran the command and the solver on cases of its own, and
reported five faults, each with a failing case. It also found the resistance
and specification figures, the field solution at minimum spacing (within
0.2% of a solution on a wider domain and grids up to eight times finer),
``runs = "against"``, receivers off a segment boundary, stacked wires, planes
below and the cache key in order. Every fault is fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - A TopMetal2 victim 2 um wide between two neighbours at 10 um failed
       with "moved 1.82% at the last of 5 domain doublings", and so did
       TopMetal2 at 4 um (0.59%), TopMetal1 at 10 um (0.92%) and Metal5 at
       20 um (1.06%). The entry that moved was the coupling between the two
       neighbours across the victim (36.8, 21.5, 1.6, 3.8 and 1.8% over the
       doublings), while the victim had settled.
     - high
     - The limit is nine doublings, and cells grow with their distance from
       the conductors without a practical cap, so a wide domain costs few
       cells. The 10 um TopMetal2 case settles after seven doublings (a
       margin of 3.7 mm).
     - ``tests/test_nets_section.py::test_wide_spacings_converge`` (the
       other three cases) and ``test_wide_spacing_settles_to_a_wider_domain``
       (the 10 um case against two more doublings, within 0.5%).
   * - V2
     - A TopMetal2 victim 2 um wide with one neighbour at 10 um gave 19.53 fF
       of coupling at tt, 19.09 fF at ss and 19.16 fF at ff. Magic's
       TopMetal2 sidewall fits have unlike offsets in the three styles
       (1.893, 0.885 and 2.237 um), so their ratio crosses 1 at 7.7 um and
       the high style gave less coupling than nominal.
     - medium
     - Coupling on one layer takes Magic's ratio at the layer's minimum
       spacing in the ITF for every pair of that layer, and every factor
       on the wrong side of 1 fails the run. TopMetal2 then takes 1.207 at
       ss and 0.928 at ff, which stands above its other kinds (1.055 for
       ground) and is Magic's own figure at the spacing that couples most.
     - ``tests/test_tech_corners.py::test_every_factor_lies_on_its_side_of_one``
       and ``test_a_factor_on_the_wrong_side_of_one_fails``.
   * - V3
     - A 2 mm Metal2 victim with an aggressor 1 um long gave 20,012 nodes,
       and one 10 nm long gave 2,000,012 nodes in 957 MB, because one
       segment bound, a tenth of the shortest wire, applied to every wire.
     - medium
     - Each wire takes its own bound (10 um or a tenth of its length), a
       coupled piece the finest bound of its wires, and a network of more
       than 100,000 nodes fails before it is built. The 1 um case now gives
       the victim 210 segments and the aggressor 10.
     - ``tests/test_nets_builder.py::test_short_stub_leaves_the_victim_at_ten_micrometres``,
       ``test_stub_lead_and_tail_take_the_stub_bound``, ``test_node_limit``
       (100,000 nodes build, 100,001 fail) and
       ``test_node_limit_is_checked_before_any_solve``.
   * - V4
     - A driver pin sg13g2_a21oi_1 A1 (an input in the kit's LEF), a
       receiver pin sg13g2_dfrbp_1 Q (an output) and a receiver pin
       sg13g2_dfrbp_1 VDD (a power pin) were all accepted, and a network
       was built.
     - medium
     - The LEF reader keeps each pin's DIRECTION and USE. A driver must be
       an output, a receiver an input (INOUT allowed at both), and either
       must be USE SIGNAL or CLOCK.
     - ``tests/test_nets_record.py::test_kit_pin_directions`` (the three
       pins of the case fail, sg13g2_IOPadIn p2c, sg13g2_ebufn_2 Z and
       sg13g2_dfrbp_1 CLK pass) and the pin tests of
       ``tests/test_tech_lef.py``.
   * - V5
     - ``below = "Activ"`` passed the record check and failed after the
       field solve with a message that named neither the record nor its
       field. A Metal1 victim over GatPoly with ``--compare`` ended the
       whole command at the missing OpenRCX table, so our own values were
       not printed either.
     - low
     - ``below`` must be the substrate, GatPoly or a metal layer, checked
       when the record is read. A missing OpenRCX table is said in one line
       and our values are printed.
     - ``tests/test_nets_record.py::test_planes_the_extraction_lacks`` and
       ``test_kit_planes``, and
       ``tests/test_nets_cli.py::test_compare_without_a_rule_table_prints_our_values_and_one_line``.

Coupled nets, part two
----------------------

Issue 19 built the SPEF writer and reader, the Verilog netlist of a net and
OpenSTA's read of both, the driving-point pi and Elmore reduction with its
ngspice playback, and a user's flow SPEF with and without its record. Every
terminal of a record now has an instance name, given or made from its wire
and role, because SPEF names a pin after its instance. A reviewer who had no
part in the work got the issue, the plan's section on coupled nets, rows R30
and R32 and the code, and reported nine faults, each with a failing case. It
also checked the moments, the pi and the Elmore delays of a two-segment
ladder by hand (exact), a resistor loop against a dense solve, our own SPEF
read back and reduced against the built network, KOHM, NS and PF files
against the 1 FF file, a coupling listed by one net only, and a SPEF that
OpenROAD's OpenRCX wrote for a small routed design here, which reads
cleanly. That run is kept as ``tests/cases/nets/openrcx/`` (its script, its
netlist and the SPEF it wrote). Every fault is fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - A victim receiver given ``instance = "left"`` beside an aggressor
       ``left`` (or an aggressor renamed ``victim_driver``, the victim
       driver's own instance name) gave a SPEF and ``ufxtalk net`` exited
       0, but OpenSTA read ``left:k`` as pins of instance ``left`` and
       printed 707 warnings.
     - medium
     - An instance, given or made, may not take a wire's name, checked when
       the record is read.
     - ``tests/test_nets_record.py::test_an_instance_may_not_take_a_wire_name``.
   * - W2
     - An aggressor named ``n[`` passed the record check, and OpenSTA
       failed on its SPEF with a syntax error.
     - medium
     - Names are letters, digits and ``_`` with an optional bus index at
       the end (``n[3]``).
     - ``tests/test_nets_record.py::test_names_take_a_bus_index_at_the_end_only``.
   * - W3
     - ``*DESIGN_FLOW "PIN_CAP INPUT_OUTPUT"`` and ``"PIN_CAP BOGUS"
       "NO_SUCH_FLAG"`` were read and ignored, and the pi was printed under
       the heading "receiver pins not included".
     - medium
     - The reader knows the standard's settings, refuses ``PIN_CAP
       INPUT_OUTPUT`` and ``INPUT_ONLY`` (the calculator adds pin
       capacitance from the Liberty, so it would count twice) and any
       setting it does not know.
     - ``tests/test_nets_spef_reader.py::test_design_flow_settings_that_change_the_values_fail``
       and ``test_design_flow_settings_that_leave_the_values_read``.
   * - W4
     - Two victim receivers without vias at 1000 um were accepted by the
       record reader, solved, and then refused by the SPEF writer, whose
       message asked for vias.
     - medium
     - The record reader refuses them before any solve. Giving the second
       pin a node of its own would need a resistor that the wire does not
       have.
     - ``tests/test_nets_record.py::test_receivers_without_vias_sit_apart``.
   * - W5
     - A victim receiver sg13g2_buf_8 A given ``instance = "left_driver"``
       became the aggressor driver's instance (``sg13g2_buf_8 left_driver
       (.A(victim), .X(left))``) with no message.
     - medium
     - A given name may not be the name made for another pin that names
       none.
     - ``tests/test_nets_record.py::test_a_given_instance_may_not_take_a_name_made_for_another_pin``.
   * - W6
     - ``--flow-net 'data\[3\]'`` did not find the net ``data\[3\]`` of a
       name-mapped SPEF.
     - low
     - The argument is unescaped as the reader unescapes names.
     - ``tests/test_nets_flow_spef.py::test_flow_net_names_may_be_escaped_and_repeated``.
   * - W7
     - ``--flow-net clk --flow-net clk`` printed the net twice.
     - low
     - Each net is printed once.
     - The same test.
   * - W8
     - The pi and Elmore tables named a pin ``victim_receiver1/D``, and
       the SPEF and the flow tables ``victim_receiver1:D``.
     - low
     - Every table names pins as SPEF does.
     - ``tests/test_nets_flow_spef.py::test_flow_spef_with_its_record_takes_every_value_from_the_record``.
   * - W9
     - A coupling capacitor to ``u9:A``, a pin that no ``*CONN`` lists,
       was reported as a capacitor "to net u9".
     - low
     - Only ``NET:k`` is reported as a net the file does not hold, and any
       other node as a node on no net of the file.
     - ``tests/test_nets_spef_reader.py`` (the ``u9:A`` case).


Repairs of issue 24
-------------------

Issue 24 moved the kit's RC technology into ``src/ufxtalk/tech/`` and the
checks against other tools into ``src/ufxtalk/proof/``, taught the SPEF
reader to keep only the nets asked for and the nets coupled to them, set a
flow net beside ours only when its pins are the record's, added crossover
rounds to NLDM refinement with a measurement of the band that remains, and
gave every known failure of ``ufxtalk net`` one line. A reviewer who had no
part in the work got the issue's requirements and the changed code, worked
hand-written SPEF files, synthetic refinement cases, bad inputs and signals
through it, and reported eleven faults, each with a failing case. It also
ran 400 random SPEF files with four wanted sets each against a full read
(kept nets, values, couplings and totals all equal) and found none there.
Every fault is fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - Two side states on the ff mux2 slew index, the second slowest only
       near 1.5741 ns, inside one cell (324.80 against 324.20 ps, its
       transition 6 ps slower). ``refine`` returned with no crossover
       round, and the default transition missed at five of its own check
       points by -6.0 ps (-6.7%).
     - high
     - A cell is a crossover cell when the slowest state differs between
       its corners or at one of its check points. It is split across the
       axis where the check point differs, or across both where only its
       centre does. Once split, the crossing lies on the grid, where the
       band measurement finds it. A crossing first seen after the last
       crossover round is not split, and the band measurement, which reads
       the written grid only, does not see it.
     - ``tests/test_table.py::test_a_state_slowest_only_between_the_corners_splits_the_axis_it_crosses``
       and ``test_a_state_slowest_only_at_the_cell_centre_splits_both_axes``.
       At tt the stdcell run with this rule gave every grid of the run
       without it.
   * - X2
     - A stored cross-section with its ``names`` list reversed was taken
       as it was: the victim's ground read 37.98 instead of 17.63 aF/um
       and its coupling to ``near`` 27.51 instead of 68.09 fF.
     - high
     - The names must equal the section's wires in order, or the file is
       set aside and solved afresh.
     - ``tests/test_nets_section.py::test_unreadable_store_file_is_set_aside_and_solved_afresh``
       (names reversed).
   * - X3
     - ``--flow-spef /proc/self/mem`` or a SPEF file that may not be read
       ended in an OSError traceback.
     - medium
     - The reader's read and re-reads end in one line that names the file
       and the system's reason.
     - ``tests/test_cli_failures.py::test_a_flow_spef_that_cannot_be_read_fails_in_one_line``.
   * - X4
     - A ``--rules`` file with a byte that is not UTF-8 ended in a
       UnicodeDecodeError traceback, as would the ITF, Magic, tech LEF and
       specification readers.
     - medium
     - Every one of those readers takes its text through one function
       that names the file, or the line and byte offset of the bad byte.
     - ``tests/test_cli_failures.py::test_a_tech_file_that_is_not_utf8_fails_with_its_line_and_offset``
       and ``test_a_rules_file_that_is_not_utf8_fails_in_one_line``.
   * - X5
     - SIGINT in the first 0.3 s, while the command's modules load, gave a
       KeyboardInterrupt traceback, and SIGTERM ended the process with no
       line.
     - medium
     - The console entry takes SIGTERM and Ctrl-C before it loads the
       command, and says in one line that nothing was written.
     - ``tests/test_cli_failures.py::test_a_signal_while_the_command_loads_ends_in_one_line``.
   * - X6
     - A store file whose key was edited failed every later run with
       "belongs to another cross-section", and one with a negated diagonal
       gave "a node has negative capacitance", naming neither the file nor
       the store.
     - medium
     - The file is named by its key's hash, so a key that differs means
       damage. Both are set aside and solved afresh, as is a Maxwell
       matrix with a cross term above zero.
     - ``tests/test_nets_section.py::test_cache_file_whose_key_is_not_its_name_is_set_aside``
       and the Maxwell cases of ``test_unreadable_store_file_is_set_aside_and_solved_afresh``.
   * - X7
     - A net z, early in the file, coupled to ``uc:X`` (the driver of a
       later net y) was counted as a lister of net b, whose receiver is
       ``uc:A`` on the same instance, so b's total (0.8012 against 0.8 fF)
       was listed as not made where a full read fails it.
     - medium
     - Coupling nodes of the nets passed over are resolved to their nets
       once every pin is known, and only a real lister makes a check not
       made.
     - ``tests/test_nets_spef_keep.py::test_a_capacitor_to_another_net_on_the_same_instance_or_to_a_port_is_not_one_to_the_kept_net``.
   * - X8
     - A flow SPEF with ``*DELIMITER |`` had every net reported as a pin
       mismatch.
     - low
     - Pins are compared as instance, pin and role, whatever the file's
       delimiter.
     - ``tests/test_nets_report.py::test_pins_match_whatever_the_flow_delimiter``.
   * - X9
     - A node ``n1:2`` named only by a resistor, with no capacitor, was
       refused, where the earlier reader and OpenSTA read the file.
     - low
     - A node of the net's own name is defined by being named. A resistor
       to another net's node or to an instance pin outside the net's
       ``*CONN`` fails on the resistor's line.
     - ``tests/test_nets_spef_reader.py::test_internal_node_named_only_by_a_resistor_reads``
       and ``test_resistor_to_a_node_the_net_does_not_define_fails_on_its_own_line``.
   * - X10
     - Two records of one file name, or ``--flow-net`` naming a net that
       has a record, exited 1 without the usage line.
     - low
     - Both are usage errors (exit 2).
     - ``tests/test_nets_cli.py::test_two_records_of_one_name_are_a_usage_error``
       and ``tests/test_nets_flow_spef.py::test_a_flow_net_that_has_a_record_is_a_usage_error``.
   * - X11
     - Interrupting a run of flow nets only named a store folder that was
       never made.
     - low
     - Without a record the line says that nothing was written.
     - ``tests/test_cli_failures.py::test_every_subcommand_has_its_own_interrupt_message``.
