# Results

## Coupled nets: SPEF, pi and Elmore

Each case net is written as SPEF at tt, ss and ff (`samples/nets/`), read back by our reader and by OpenSTA, and reduced, with its coupling grounded, to a driving-point pi and the Elmore delay at each receiver. The figures below come from the tests named with them and from `.venv/bin/python doc/probes/issue19/pi_playback.py`, which writes `doc/probes/issue19/pi_playback.md`, all run on this machine on 2026-12-20 with ngspice-45 and OpenSTA 3.1.0.

### Pi playback

Each net of every case record (19 nets) is driven in ngspice by a 0 to 1 V ramp of 50 ps (10 to 90%) through a driver resistance of 200 ohm or 2 kohm, once into its full grounded RC and once into its pi. The table gives the worst error of the pi's driving-point 50% delay and 10 to 90% transition against the full RC. The bound is 5% or 0.1 ps, whichever is larger, and `tests/test_proof_pi_playback.py` holds it at every corner.

| corner | worst delay error | net, driver | worst slew error | net, driver |
|---|---|---|---|---|
| tt | +2.03% (+0.48 ps) | iopadin_m2_2mm pad_in, 200 ohm | -0.14% (-0.48 ps) | iopadin_m2_2mm pad_in, 200 ohm |
| ss | +10.10% (+2.05 ps) | iopadin_m2_2mm pad_in, 200 ohm | +0.37% (+1.38 ps) | iopadin_m2_2mm pad_in, 200 ohm |
| ff | -0.71% (-0.16 ps) | iopadin_m2_2mm left, 200 ohm | -0.22% (-0.67 ps) | iopadin_m2_2mm pad_in, 200 ohm |

Behind 2 kohm every net is within 0.08% in delay. The pad-to-core net at ss misses: its 2 mm wire has 1544 ohm against the 200 ohm driver, and three admittance moments do not hold the early part of the driving-point response (20.24 ps full, 22.28 ps pi). It stands on `signoff/pending` as `case:pi:iopadin_m2_2mm:pad_in:ss:rd200`. The same test fails on the `buf8_m2_1mm` victim with C2 doubled or R halved (16.2 and 5.0 times the bound at 200 ohm).

### Hand figures

| figure | hand value | ours | test |
|---|---|---|---|
| pi of a uniform line, C1, R, C2 | C/6, 12R/25, 5C/6 | within 0.01% (2000 segments) | `tests/test_nets_reduce.py` |
| Elmore delay at the end of a uniform line | RC/2 | within 1e-6 | `tests/test_nets_reduce.py` |
| coupling of the 2 mm Metal2 hand net read back from its SPEF, per side | 115.6 aF/um times 2000 um, 231.2 fF | within 2% | `tests/test_nets_spef_hand.py` |
| resistance of the same net read back | 950.3 ohm | within 0.5% | `tests/test_nets_spef_hand.py` |

The same file written in `1 PF` reads back to the same capacitances within 1e-12.

### OpenSTA and the flow's SPEF

OpenSTA reads the SPEF of all six case nets at tt, ss and ff with a Verilog netlist of their cells and our Liberty, with no warning or error, and annotates every net (`tests/test_proof_spef_opensta.py`, `dmp_ceff_elmore` set, 18 reads in about 2 s). sg13g2_dfrbp_1 comes from a cut of the kit's Liberty, as the README says.

A SPEF that OpenRCX wrote on this machine for four sg13g2_buf_1 placed and routed on Metal2 to Metal5 (`tests/cases/nets/openrcx/`, 1 PF and 1 NS units, a name map, ports and coupling listed by both nets) reads and reduces, and the Elmore delay of its net n1 equals the tree's sum of R times downstream C (`tests/test_nets_flow_spef.py`).

On the flow-style SPEF of `three_aggressors_m2` (coupling beyond the minimum spacing moved into ground, 0.44 ohm/um for every width), the victim's resistance is 458.0 ohm against our 493.2 ohm at tt, and its total coupling 185.1 fF against our 206.5 fF. The aggressor at 0.62 um has 23.0 fF of coupling in the flow's file against our 50.3 fF (`ufxtalk net tests/cases/nets/three_aggressors_m2.toml --flow-spef tests/cases/nets/flow/three_aggressors_m2_flow.spef`).

### CI time

The new tests of the SPEF writer and reader, the reduction, the flow SPEF, the samples, the OpenSTA read and the pi playback (266 tests) take 16 s on two cores (`taskset -c 0,1`), with the field solutions already in `build/nets/sections`. The whole test suite took 136 s on this machine.

## SPEF reader cost

`ufxtalk net --flow-spef` reads from the flow SPEF only the nets that the records and `--flow-net` name, and the nets coupled to them. The others are passed over for their names, pins and couplings. On a SPEF of 700 renamed copies of `three_aggressors_m2` (990,516 lines, 2800 nets), `ufxtalk net --flow-spef build/spef_bench/spef_bench.spef --flow-net victim_c5` took 3.11 s with a maximum resident set of 68 MB. OpenSTA took 4.01 s and 151 MB to read the whole file linked to the same cells. The ratios are 0.78 in time and 0.45 in memory, against a bound of 2. These are medians of three runs of `taskset -c 4,5 .venv/bin/python doc/probes/issue24/spef_bench.py`, which writes `doc/probes/issue24/spef_bench.md`. Before the reader passed over the other nets, the same command took 26.84 s and 798 MB in one run on this machine.

## Coupled nets: wire RC from the field solution

Wire capacitance comes from our own 2D field solution of each cross-section in the kit's ITF stack, and resistance from the ITF sheet resistance at the printed width with each corner's temperature. The figures below come from `.venv/bin/python doc/probes/issue18/per_um.py`, which writes `doc/probes/issue18/per_um.md`, and from the tests named with them, all run on this machine on 2026-12-20.

### Solver against exact cases

| case | exact | field solution | error | test |
|---|---|---|---|---|
| zero-thickness strip 1 um wide, centred between ground planes 2 um apart, air | 33.213 aF/um | 33.254 | +0.12% | `tests/test_nets_field.py` |
| strip 0.2 um wide, planes 1 um apart, permittivity 4.1 | 89.369 aF/um | 89.714 | +0.39% | `tests/test_nets_field.py` |
| 300 um less 200 um Metal2 plate over the substrate, per um of width | 16.609 aF/um2 | 16.609 | below 0.01% | `tests/test_nets_section.py` |

The exact values are the conformal-mapping result for the strip and the layered parallel-plate formula for the plates. Each solution halves its grid and doubles its domain until neither moves any ground or coupling capacitance by more than 0.5%. On every layer from Metal1 to TopMetal2, a wire between two neighbours at minimum width and spacing converged within one halving and three to five doublings, and its left and right coupling agreed within 0.1% (`tests/test_nets_section.py`). Wide spacings need more doublings, because the coupling between the two neighbours across the victim reaches far: TopMetal2 at 2 um width and 10 um spacing took seven (a margin of 3.7 mm), and its victim moved by less than 0.5% with two doublings more. The limit is nine doublings and two halvings.

### Against the design review's own field solution

The design review solved some cross-sections with a field solver of its own, at drawn width. Ours agrees within 0.4% at every one of them, and four are held to 1% by `tests/test_nets_section.py`.

| case (drawn widths and edge spacings in um) | figure | ours, printed width | ours, drawn width | design review, drawn (printed) |
|---|---|---|---|---|
| Metal2 0.2 between two at 0.21 | coupling per side | 115.5 | 123.5 | 123.6 (115.6) |
| Metal2 0.2 between two at 0.42 | coupling per side | 68.9 | 71.6 | 71.6 (69.0) |
| Metal2 0.2 between two at 1.0 | coupling per side | 35.9 | 36.8 | 36.8 (36.0) |
| Metal2 0.2 with a Metal3 0.2 at 0.42 | coupling | 42.1 | 43.1 | 43.2 |
| Metal2 0.2 with a Metal2 0.2 at 0.42 | coupling | 75.2 | 78.0 | 78.1 |
| Metal2 0.2, a neighbour at 0.21 and a second at 0.62 | coupling to the second | 14.1 | 14.2 | 14.2 |
| Metal2 0.2 with one at 0.62 alone | coupling | 56.3 | 57.9 | 58.0 |
| lone Metal2 0.2 | ground | 70.7 | 71.3 | 71.2 |
| lone Metal2 0.2 over a Metal1 plane | ground | 114.4 | 115.9 | 116.0 |
| lone Metal1 0.16 | ground | 78.4 | 79.8 | 79.7 |
| lone Metal1 0.16 over a GatPoly plane | ground | 104.3 | 106.8 | 107.0 |

All values are in aF/um.

### Case nets against the extraction rules

The case nets hold five distinct kinds of cross-section. At the minimum spacing of 0.21 um the flow's OpenRCX rules are close to the field solution (117.6 against 115.5 aF/um per side), but beyond it they hold no coupling at all and move it into ground, while Magic's nominal sidewall rule is about twice the field solution.

| cross-section (Metal2, 0.2 um) | figure | field, printed | field, drawn | OpenRCX rule | Magic nominal rule |
|---|---|---|---|---|---|
| two neighbours at 0.21, over substrate | coupling per side | 115.5 | 123.5 | 117.6 | 231.5 |
| | victim ground | 17.6 | 17.5 | 32.5 (both sides' fringe) | 73.2 (lone wire) |
| two neighbours at 0.21, over a Metal1 plane | coupling per side | 108.0 | 115.9 | 117.1 | 231.5 |
| | victim ground | 38.9 | 39.0 | | 112.5 (lone wire) |
| a Metal2 at 0.42 and a Metal3 at 0.42 | Metal2 coupling | 69.4 | 72.1 | 0 | 105.9 |
| | Metal3 coupling | 34.1 | 34.8 | none | |
| a Metal2 at 0.62, shielded by one at 0.21 | coupling to the second | 9.6 | 9.6 | 0 | 69.8 |
| a Metal2 at 0.62 alone on its side | coupling | 48.8 | 50.3 | 0 | 69.8 |

The OpenRCX rules are the flow's `rcx_patterns.rules`, read per side and linearly between DIST rows. Magic's figures are its nominal style's rules for one edge (sidewall value over the spacing plus its offset, and area plus two perimeters for a lone wire), without the shielding that Magic's extraction applies. Every row of every span, with the ss and ff factors, is in `doc/probes/issue18/per_um.md`.

### Corner factors

Resistance at ss and ff takes the specification's maximum and minimum sheet resistance and the corner's temperature, and tt takes the ITF's sheet resistance at 25 C. Capacitance takes the ratio of Magic's high (hrhc) and low (lrlc) styles to its nominal one. Vias take Magic's contact ratios and keep their process corner, because the specification gives no via temperature coefficient.

| figure | ss / tt | ff / tt |
|---|---|---|
| Metal2 to Metal5 wire resistance (103 and 73 against 88 mohm/sq, 125 C and -40 C against 25 C) | 1.5828 | 0.6396 |
| TopMetal2 wire resistance (14.5 and 7.5 against 11 mohm/sq) | 1.8226 | 0.5122 |
| Metal1 coupling (at 0.18 um) | 1.1018 | 0.8984 |
| Metal2 coupling (at 0.21 um) | 1.0994 | 0.8992 |
| Metal3, Metal4, Metal5 coupling (at 0.21 um) | 1.1012, 1.0999, 1.1041 | 0.9006, 0.9000, 0.9032 |
| TopMetal1 coupling (at 1.5 um) | 1.0838 | 0.8981 |
| TopMetal2 coupling (at 2 um) | 1.2074 | 0.9278 |
| Metal2 to Metal3 coupling | 1.1000 | 0.9000 |
| Metal2 ground, 0.2 um over substrate | 1.0923 | 0.9065 |
| Metal2 ground, 0.2 um over a Metal1 plane | 1.0999 | 0.9001 |
| TopMetal2 ground, 2 um over substrate | 1.0552 | 0.9436 |
| Via1 resistance | 2.222 | 0.556 |

Coupling on one layer takes the ratio of Magic's sidewall rules at that layer's minimum spacing in the ITF, for every pair on the layer. Magic's TopMetal2 fits of the three styles have unlike offsets (1.893, 0.885 and 2.237 um), so their ratio falls from 1.207 at 2 um to 0.978 at 10 um, and a ratio taken at the pair's own spacing would give less coupling at ss than at tt beyond 7.7 um (the design review of issue 18, row V2). At the minimum spacing every layer's high style lies above 1 and its low style below, and a factor on the wrong side of 1 fails the run. TopMetal2's 1.207 stands well above its other kinds (1.055 for ground, 1.100 for overlap), which we take as Magic's own figure at the spacing that couples most.

One ground factor per layer and width is kept, although Magic's ground ratio between styles varies with spacing (1.095 to 1.151 in the high style, by the design review), so ss and ff ground may be off by up to about 3%. `tests/test_nets_hand.py` holds the ss and ff totals of a Metal2 and a TopMetal2 net against tt by exactly these factors, and the tt resistance of 2 mm of Metal2 at 0.2 and 0.5 um and of TopMetal2 at 2 um to 950.3, 361.2 and 11.75 ohm.

### CI time

The coupled-net tests (`tests/test_nets_*.py`, 364 tests, every field solution from an empty cache) took 46 s on two cores (`taskset -c 0,1`) in a fresh clone of commit 3f60f0c, against the plan's minute for field solutions. `bash .ci/run` in that clone with an empty HOME, on all eight cores, ended in `SIGNOFF PASS` after 3 min 34 s, with 948 tests in 107 s.

## Five drivers at tt, ss and ff

The committed libraries hold sg13g2_IOPadIn (in `ufxtalk_io_CORNER.lib`) and sg13g2_buf_8, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_ebufn_2 (in `ufxtalk_stdcell_CORNER.lib`) at tt, ss and ff. Each was first written by `ufxtalk characterise --corner CORNER --jobs 7` on this machine's eight cores, and its summary is `build/characterise/CORNER/summary.json` of that run. The tt and ss runs reused the decks of earlier runs of the same deck text, so only the ff run gives a time. Issue 24 wrote the stdcell libraries again with the crossover splits (Grids, below), and the kit medians are signoff's on those. No cell, arc or corner was left out.

| corner | transients | decks run | decks reused | wall time | kit median error (signoff, issue 24 libraries) |
|---|---|---|---|---|---|
| tt | 17,782 | 0 | 2,866 | 13 s | 3.23% |
| ss | 17,458 | 1,148 | 1,601 | 400 s | 2.55% |
| ff | 19,422 | 2,863 | 85 | 887 s (5,772 s of ngspice time) | 3.81% |

The kit median is signoff's `reference` item over every delay and slew table of the stdcells that the kit ships at that corner. signoff compares no IOPadIn table with the kit's, because the kit ships none with our load range. Our own comparison of those tables stands in (below).

### Grids

Each arc starts from the kit's index at its corner (7 by 7 for the stdcells, 7 by 6 for IOPadIn, to which we add loads of 0.48, 0.8 and 1.3 pF). Points are added until bilinear interpolation is within 1.5% or 0.6 ps of a simulation at every edge midpoint and cell centre, for every side state and, where several side states make an edge, for the default delays. Then up to two crossover rounds split the cells where the default transition jumps between side states (below). Each entry gives the final grid, the slews and loads added, and the refinement rounds with the crossover rounds among them. The stdcell entries come from the issue 24 runs, `ufxtalk characterise --corner CORNER --cells sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_ebufn_2 sg13g2_mux2_1 --out build/xover` on two or three workers per corner (tt 33,974 transients, ss 22,878, ff 41,846 from empty run folders). Their sg13g2_buf_8 and sg13g2_ebufn_2 came out identical to the earlier libraries, text for text.

| arc | tt | ss | ff |
|---|---|---|---|
| sg13g2_IOPadIn pad to p2c | 16x11 (+9, +2), 3 rounds | 19x11 (+12, +2), 3 rounds | 15x9 (+8, +0), 2 rounds |
| sg13g2_a21oi_1 A1 to Y | 15x11 (+8, +4), 4 rounds | 13x11 (+6, +4), 4 rounds | 14x12 (+7, +5), 4 rounds |
| sg13g2_a21oi_1 A2 to Y | 12x10 (+5, +3), 4 rounds | 12x10 (+5, +3), 3 rounds | 13x10 (+6, +3), 3 rounds |
| sg13g2_a21oi_1 B1 to Y | 21x19 (+14, +12), 6 rounds (2 crossover) | 15x13 (+8, +6), 4 rounds | 24x24 (+17, +17), 6 rounds (2 crossover) |
| sg13g2_buf_8 A to X | 13x10 (+6, +3), 4 rounds | 12x11 (+5, +4), 4 rounds | 12x11 (+5, +4), 5 rounds |
| sg13g2_ebufn_2 A to Z | 10x10 (+3, +3), 4 rounds | 9x10 (+2, +3), 3 rounds | 11x9 (+4, +2), 3 rounds |
| sg13g2_ebufn_2 TE_B to Z, enable | 18x17 (+11, +10), 6 rounds | 13x14 (+6, +7), 5 rounds | 24x23 (+17, +16), 6 rounds |
| sg13g2_ebufn_2 TE_B to Z, disable | 14x11 (+7, +4), 6 rounds | 16x14 (+9, +7), 4 rounds | 10x10 (+3, +3), 3 rounds |
| sg13g2_mux2_1 A0 to X | 19x19 (+12, +12), 7 rounds (2 crossover) | 15x17 (+8, +10), 7 rounds (2 crossover) | 21x19 (+14, +12), 6 rounds (2 crossover) |
| sg13g2_mux2_1 A1 to X | 20x19 (+13, +12), 7 rounds (2 crossover) | 15x17 (+8, +10), 7 rounds (2 crossover) | 23x19 (+16, +12), 6 rounds (2 crossover) |
| sg13g2_mux2_1 S to X | 20x21 (+13, +14), 6 rounds (2 crossover) | 19x15 (+12, +8), 5 rounds (2 crossover) | 23x20 (+16, +13), 8 rounds (2 crossover) |

The enable arc at ff reached 24 by 23, one point short of the index limit of 24 per axis. Its delay bends where the enabled driver turns on during slow TE_B ramps. sg13g2_a21oi_1 B1 at ff reached 24 by 24 in its crossover rounds, which stop at that limit without an error.

### Side-state crossovers

Where the delays of two side states cross, the default arc's transition jumps from one state's to the other's, and a bilinear table blends the two (design review R40). The refinement rounds test edge midpoints and cell centres, and none of those had lain near the crossover line of sg13g2_mux2_1 A0 at ff, where a check with a new seed had found the default fall_transition at 2.1429 ns and 9.63 fF 6.76% under ngspice (78.30 against 83.98 ps, the delays 322.49 and 321.92 ps). After every table meets the interpolation bound, up to two crossover rounds now split each cell whose corners or check points do not share one slowest side state, where the default transition misses the bound at a check point. `tests/test_crossover.py` runs that point against the new ff library. It gives 83.73 against 83.98 ps (-0.29%), so the case is no longer on `signoff/pending`. The same test runs two points in the A1 rise bands of sg13g2_mux2_1, where the rise delays of !A0&S and A0&S differ by under 0.1 ps and their transitions by 9 to 15 ps. At ff, 1.75 ns and 34 fF, the default rise_transition is 122.01 against 115.57 ps (+5.58%, 1.12 of the bound), and the point stands on `signoff/pending`. At tt, 2.355 ns and 29.3 fF, it is 162.40 against 154.81 ps (+4.91%, 0.98 of the bound), which passes.

`doc/probes/issue24/crossover_bands.py` finds every grid cell of a default arc whose corners have different slowest side states, at every corner. It crosses each such cell along the axis where the state changes by three lines, at both edges and the centre of the other axis, each with its two ends and nine even points, and simulates every side state at every point. Each step between neighbours whose slowest states differ is then halved seven times, which brackets the crossing to 1/1280 of the interval, and each step between a miss and a pass in one state five times, which places the band's edges. It ran on the libraries of commit c92bd30, before the crossover splits (`crossover_bands_c92bd30.md`, 44,208 transients), and on the committed ones (`crossover_bands.md`, 107,038 transients). Every band lies on sg13g2_mux2_1 (A0, A1 and S) or sg13g2_a21oi_1 B1, and every one misses the specification's 5% or 2 ps. The width is the length of one line from its first to its last miss, the widest of any line across the crossed axis.

| corner | arc | table | width before (slew, load) | width after | worst before | worst after |
|---|---|---|---|---|---|---|
| tt | a21oi_1 B1 | fall_transition | 0.3869 ns, 1.986 fF | 0.1122 ns, 1.107 fF | +42.34 ps (+20.87%) | +61.17 ps (+28.68%) |
| tt | mux2_1 A0 | rise_transition | 0 ns, 1.2 fF | 0.00705 ns, 0.6871 fF | -10.33 ps (-5.96%) | +10.06 ps (+6.49%) |
| tt | mux2_1 A0 | fall_transition | 0.1871 ns, 6.602 fF | 0.191 ns, 1.911 fF | +15.03 ps (+20.68%) | +20.79 ps (+21.91%) |
| tt | mux2_1 A1 | rise_transition | 0 ns, 1.371 fF | 0.04971 ns, 0.806 fF | -10.53 ps (-6.09%) | -10.91 ps (-6.55%) |
| tt | mux2_1 A1 | fall_transition | 0.1862 ns, 6.567 fF | 0.1901 ns, 1.889 fF | +15.03 ps (+20.68%) | +20.88 ps (+22.00%) |
| tt | mux2_1 S | rise_transition | 0.2469 ns, 2.192 fF | 0.06426 ns, 1.981 fF | +13.29 ps (+43.34%) | +16.87 ps (+64.95%) |
| tt | mux2_1 S | fall_transition | 0.5571 ns, 7.088 fF | 0.2805 ns, 5.369 fF | +24.68 ps (+61.32%) | +26.60 ps (+54.57%) |
| ss | mux2_1 A0 | rise_transition | 0 ns, 0.2163 fF | 0.05092 ns, 0.745 fF | -12.45 ps (-5.15%) | +14.00 ps (+6.12%) |
| ss | mux2_1 A0 | fall_transition | 0 ns, 4.093 fF | 0.04604 ns, 0.8263 fF | +30.86 ps (+22.24%) | +17.68 ps (+15.34%) |
| ss | mux2_1 A1 | rise_transition | 0 ns, 0.518 fF | 0.01228 ns, 0.3915 fF | -12.92 ps (-5.37%) | +12.73 ps (+5.62%) |
| ss | mux2_1 A1 | fall_transition | 0 ns, 4.075 fF | 0.06331 ns, 0.7968 fF | +30.67 ps (+22.12%) | +17.06 ps (+15.28%) |
| ss | mux2_1 S | rise_transition | 0.2436 ns, 2.144 fF | 0.06553 ns, 1.973 fF | +22.04 ps (+68.46%) | -21.88 ps (-35.32%) |
| ss | mux2_1 S | fall_transition | 0.4793 ns, 4.419 fF | 0.2669 ns, 4.102 fF | -43.10 ps (-37.05%) | +27.03 ps (+32.14%) |
| ff | a21oi_1 B1 | fall_transition | 0.4032 ns, 0.9991 fF | 0.1074 ns, 1.349 fF | +29.80 ps (+20.79%) | -33.59 ps (-17.78%) |
| ff | mux2_1 A0 | rise_transition | 0 ns, 1.444 fF | 0 ns, 0.9155 fF | +6.55 ps (+5.58%) | +7.83 ps (+6.72%) |
| ff | mux2_1 A0 | fall_transition | 0.1483 ns, 6.042 fF | 0.2304 ns, 1.725 fF | +9.32 ps (+16.84%) | +8.97 ps (+16.58%) |
| ff | mux2_1 A1 | rise_transition | 0 ns, 1.115 fF | 0.0195 ns, 0.6993 fF | +6.36 ps (+5.45%) | -8.93 ps (-6.57%) |
| ff | mux2_1 A1 | fall_transition | 0.1483 ns, 5.963 fF | 0.2285 ns, 1.674 fF | +9.38 ps (+16.93%) | +9.22 ps (+17.03%) |
| ff | mux2_1 S | rise_transition | 0.2536 ns, 4.355 fF | 0.0631 ns, 2.101 fF | +14.06 ps (+92.53%) | -13.00 ps (-39.09%) |
| ff | mux2_1 S | fall_transition | 0.5493 ns, 8.715 fF | 0.262 ns, 4.156 fF | +31.73 ps (+77.71%) | +29.92 ps (+73.53%) |

Of the twenty bands, thirteen narrowed in load by 1.6 to 5.1 times and five by less (1.08 to 1.32 times), and two grew: sg13g2_mux2_1 A0 rise at ss (0.2163 to 0.745 fF) and sg13g2_a21oi_1 B1 at ff (0.9991 to 1.349 fF). Every S band narrowed in slew by 1.8 to 4 times. A band never closes, because its worst error is the jump between two side states' transitions at one point, up to 61.17 ps (29%) on sg13g2_a21oi_1 B1 at tt and 74% (29.92 ps) on sg13g2_mux2_1 S fall at ff. The second run also measures the cells that the splits made, so some worst errors grew where a new cell held a larger jump. Each band stands on `signoff/pending`. The `when` arcs carry each state's own transition and have no jump.

### Signoff

`signoff run signoff/ufxtalk.toml` on the committed libraries, after the main job, ended in `SIGNOFF PASS`: 492 arc items, 57 liberty items, 15 logic items, 6 rebuilt items and the faults item passed (the issue 24 run, on the libraries with the crossover splits). The worst between-point error of each cell, as signoff reports it against its own ngspice run, is below. signoff holds a default arc to the range of its side states' values at the point, so the crossover bands of the next section do not show in it.

| cell | tt | ss | ff |
|---|---|---|---|
| sg13g2_IOPadIn | 1.24%, 1.4 ps (rise delay at 2675 ps, 640 fF) | 0.35%, 0.4 ps | 0.33%, 0.2 ps |
| sg13g2_a21oi_1 | 1.29%, 5.7 ps (B1 fall slew, when !A1&A2) | 1.51%, 13.3 ps (B1 rise slew, when !A1&!A2) | 1.12%, 6.2 ps (A1 fall delay) |
| sg13g2_buf_8 | 0.67%, 2.6 ps | 0.56%, 5.1 ps | 0.49%, 1.0 ps |
| sg13g2_ebufn_2 | 1.31%, 1.8 ps (TE_B enable, Z rising) | 1.15%, 3.4 ps (A fall delay) | 1.24%, 0.84 ps (TE_B enable, Z rising) |
| sg13g2_mux2_1 | 0.75%, 0.44 ps | 0.79%, 0.62 ps | 1.19%, 0.44 ps (A0 rise slew, when !A1&!S) |

Every one lies within the specification's 5% or 2 ps. Our playback of the three_state_disable tables (`ufxtalk playback`, signoff's `disable_playback` row) gave a worst error of 0.128 of that bound over the three corners.

### Three-state decks

- **Enable history.** The enable delay of sg13g2_ebufn_2 depends on how long Z was held before the edge. A node of its pull-down stack between two off transistors keeps the level it had while Z floated and leaks away slowly. `doc/probes/issue4/enable_hold.sp` (results in `enable_hold.txt`) holds Z low from a floating operating point for 0.1 to 4 ns and then through the operating point, at tt with A high, a 1.107 ns TE_B slew and 9.08 fF. Z rises after 130.8, 134.5, 135.7, 136.7 and 137.7 ps, and after 144.3 ps when held through the operating point. signoff's own enable runs start from a floating operating point and hold Z for about 1.5 ns, and gave 136.1 ps at that point. Our first enable deck held Z through the operating point, and signoff failed its table there by 5.1%. The deck now holds Z for 2 ns from a floating operating point.
- **Pull resistor.** With 10 kohm to the opposite rail, the enabled Z of sg13g2_ebufn_2 at ss sat at 0.812 V (75% of vdd) before the disable edge, below the upper slew threshold, so the transition of the 1 to Z edge could not be measured. With 50 kohm the level is above 90% of vdd at every corner. The disable delays are negative for slow TE_B ramps, because the PMOS that TE_B gates weakens before TE_B reaches 50%.
- **Crossing side states.** The two side states of sg13g2_mux2_1 A0 cross over. At tt the state with A1 high is about 7 ps slower into 1 fF, and from 23 fF the state with A1 low is 3 to 20 ps slower. The first tt run, which took one whole side state as the default, therefore left the cell out. The default now takes the slowest side state at each point, with its transition, and signoff's arc items pass on it at every corner.

### CI sample

`tests/cases/ci_sample.toml` names, at each corner, one arc of every driver at two points of the kit's index and one pin capacitance of every driver (two for sg13g2_ebufn_2 at tt, TE_B and Z with the driver off). `ufxtalk characterise --sample` on two workers simulated them in 112 transients (44 at tt, 34 at ss and 34 at ff) in 50 s, replacing 80, 56 and 56 table entries and 16 pin capacitances of the committed libraries, and signoff's rebuilt items found no entry that differs from the committed libraries.

### CI run

`bash .ci/run` in a fresh clone of commit 12a659c with an empty HOME, pinned to two cores (`taskset -c 0,1`), ended in `SIGNOFF PASS` after 3 min 34 s:

| step | time |
|---|---|
| install and the main job (the CI sample, 46 s of it) | 95 s |
| tests (464) | 55 s |
| signoff (logic 34 s, arcs 42 s, disable playback 23 s, faults 20 s, all three corners) | about 60 s |

The same run on all eight cores took 3 min 5 s. Both are far inside the specification's 60 minutes.

### IOPadIn against the kit's tables

`tests/test_kit_tables.py` compares our sg13g2_IOPadIn delay and transition tables with the kit's sg13g2_io Liberty of the same corner, at every point of the kit's index (7 slews by 6 loads, all inside our tables). Our table is interpolated there, and the error is a share of the kit's value. The test holds the median over all four tables to the specification's 25% for a plain netlist. The figures below are those of the committed libraries.

| corner | entries | median | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt | 168 | 6.16% | 67.7% | 1.5% | 4.6% | 6.7% |
| ss | 168 | 5.14% | 23.3% | 1.9% | 4.0% | 5.8% |
| ff | 168 | 6.52% | 149.3% | 2.2% | 5.0% | 7.0% |

The rise delay is the outlier. The kit's hardly moves with the pad slew (82.9 ps at 24 fF for every slew from 0.12 to 3.5 ns at tt), while ours falls with it and turns negative at slow ramps, because the input stage switches near 0.59 V while the delay is measured from 50% of iovdd. signoff's own runs on our netlist agree with our tables at every IOPadIn arc item.

### Enable after a long hold

`tests/test_enable_history.py` runs the enable deck of sg13g2_ebufn_2 with Z held at the opposite rail through the operating point, at tt, a 1.107 ns TE_B slew and 9.08 fF (the centre of one cell of the table), and compares it with the committed tables.

| table | held through the operating point | written table | error | share of the arc bound |
|---|---|---|---|---|
| cell_rise | 144.3 ps | 135.4 ps | +6.5% | 1.23 |
| rise_transition | 195.0 ps | 202.6 ps | -3.7% | 0.78 |
| cell_fall | 206.3 ps | 199.8 ps | +3.2% | 0.62 |
| fall_transition | 50.7 ps | 51.8 ps | -2.1% | 0.44 |

The rising delay misses and stands on `signoff/pending` as a listed case. A three-state enable victim must start from this held state.

## First release: NLDM at tt, sg13g2_buf_8 and sg13g2_a21oi_1

Every figure below comes from one CI run: `bash .ci/run` in a fresh clone of commit 20fa2cd with an empty HOME, pinned to two cores of the build machine (`taskset -c 0,1`), so the characterisation ran on 2 workers. Its characterisation summary is `build/characterise/tt/summary.json` and its signoff report `build/signoff/ufxtalk/report.json`. The library it wrote was equal to the `libraries/ufxtalk_stdcell_tt.lib` of that commit, and signoff's `rebuilt` item found no entry that differed. The tables of this section are those of that release, which the five-driver libraries above have replaced.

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

The watchdogs of that release were twenty times the medians of an earlier two-worker run of the same decks (1.25 s and 0.61 s), 25 s and 12 s.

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
