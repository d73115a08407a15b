Written by `python doc/probes/issue24/crossover_bands.py --libraries build/old_libraries --out build/bands_old --jobs 1 --source 'those of commit c92bd30, before the crossover splits (git show c92bd30:libraries/ufxtalk_stdcell_CORNER.lib)' --report doc/probes/issue24/crossover_bands_c92bd30.md` (9670 transients). The libraries are those of commit c92bd30, before the crossover splits (git show c92bd30:libraries/ufxtalk_stdcell_CORNER.lib). Each band is the default transition table of one arc and edge at one corner. Cells are the grid cells whose corners do not share one slowest side state. Nine points across each such cell, along the axis where the state changes and at the centre of the other, were simulated in every side state. The width is the widest run of points whose error exceeds the specification's 5% or 2 ps across one slew or one load interval, with its share of that interval, and the worst is the largest error of any point.

| corner | cell | arc | table | cells | width in slew | width in load | share of its interval | worst error | at (ns, fF) | ratio to bound |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 8 | 0.3111 ns | 1.68 fF | 50% | +30.65 ps (+15.10%) | 1.823, 1.7 | 3.02 |
| tt | sg13g2_mux2_1 | A0 -> X | rise_transition | 6 | 0 ns | 0 fF | 0% | -7.07 ps (-4.11%) | 2.1963, 31.2 | 0.82 |
| tt | sg13g2_mux2_1 | A0 -> X | fall_transition | 12 | 0.1867 ns | 5.6 fF | 70% | +15.36 ps (+20.34%) | 1.1075, 11.64 | 4.07 |
| tt | sg13g2_mux2_1 | A1 -> X | rise_transition | 6 | 0 ns | 0 fF | 0% | -7.08 ps (-4.11%) | 2.1963, 31.2 | 0.82 |
| tt | sg13g2_mux2_1 | A1 -> X | fall_transition | 12 | 0.1555 ns | 5.6 fF | 70% | +15.35 ps (+20.33%) | 1.1075, 11.64 | 4.07 |
| tt | sg13g2_mux2_1 | S -> X | rise_transition | 10 | 0.2178 ns | 1.96 fF | 70% | +9.04 ps (+25.37%) | 0.79635, 5.2 | 4.52 |
| tt | sg13g2_mux2_1 | S -> X | fall_transition | 11 | 0.4978 ns | 6.72 fF | 80% | +17.87 ps (+45.61%) | 2.4452, 5.2 | 8.94 |
| ss | sg13g2_mux2_1 | A0 -> X | rise_transition | 7 | 0 ns | 0 fF | 0% | -7.86 ps (-3.21%) | 2.1963, 31.2 | 0.64 |
| ss | sg13g2_mux2_1 | A0 -> X | fall_transition | 10 | 0 ns | 4.48 fF | 80% | +25.06 ps (+21.14%) | 1.5741, 11.64 | 4.23 |
| ss | sg13g2_mux2_1 | A1 -> X | rise_transition | 7 | 0 ns | 0 fF | 0% | -7.88 ps (-3.22%) | 2.1963, 31.2 | 0.64 |
| ss | sg13g2_mux2_1 | A1 -> X | fall_transition | 10 | 0 ns | 4.48 fF | 80% | +25.04 ps (+21.12%) | 1.5741, 11.64 | 4.22 |
| ss | sg13g2_mux2_1 | S -> X | rise_transition | 10 | 0.2489 ns | 1.68 fF | 80% | +12.63 ps (+31.75%) | 1.1075, 2.4 | 6.31 |
| ss | sg13g2_mux2_1 | S -> X | fall_transition | 9 | 0.4355 ns | 4.48 fF | 80% | -25.71 ps (-21.93%) | 2.1963, 8.84 | 4.39 |
| ff | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 15 | 0.3111 ns | 0.84 fF | 60% | +23.14 ps (+17.23%) | 1.1075, 2.96 | 3.45 |
| ff | sg13g2_mux2_1 | A0 -> X | rise_transition | 7 | 0 ns | 1.56 fF | 10% | +6.41 ps (+5.33%) | 2.1963, 32.76 | 1.07 |
| ff | sg13g2_mux2_1 | A0 -> X | fall_transition | 13 | 0.1244 ns | 5.6 fF | 60% | +8.13 ps (+14.24%) | 1.1075, 11.08 | 2.85 |
| ff | sg13g2_mux2_1 | A1 -> X | rise_transition | 7 | 0 ns | 0 fF | 0% | +5.42 ps (+4.62%) | 2.1963, 31.2 | 0.92 |
| ff | sg13g2_mux2_1 | A1 -> X | fall_transition | 14 | 0.1244 ns | 5.6 fF | 60% | +8.12 ps (+14.23%) | 1.1075, 11.08 | 2.85 |
| ff | sg13g2_mux2_1 | S -> X | rise_transition | 10 | 0.2178 ns | 3.36 fF | 70% | -9.89 ps (-26.19%) | 0.70302, 5.2 | 4.95 |
| ff | sg13g2_mux2_1 | S -> X | fall_transition | 10 | 0.4978 ns | 8.96 fF | 80% | +15.49 ps (+43.24%) | 2.4452, 9.4 | 7.75 |
