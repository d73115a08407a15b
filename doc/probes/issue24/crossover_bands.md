Written by `python doc/probes/issue24/crossover_bands.py --libraries libraries --out build/bands_new --jobs 7 --report doc/probes/issue24/crossover_bands.md` (24152 transients). Each band is the default transition table of one arc and edge at one corner. Cells are the grid cells whose corners do not share one slowest side state. Nine points across each such cell, along the axis where the state changes and at the centre of the other, were simulated in every side state. The width is the widest run of points whose error exceeds the specification's 5% or 2 ps across one slew or one load interval, with its share of that interval, and the worst is the largest error of any point.

| corner | cell | arc | table | cells | width in slew | width in load | share of its interval | worst error | at (ns, fF) | ratio to bound |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 21 | 0.1089 ns | 0.84 fF | 80% | +57.85 ps (+27.08%) | 2.1185, 1.035 | 5.42 |
| tt | sg13g2_mux2_1 | A0 -> X | rise_transition | 13 | 0 ns | 0.39 fF | 10% | +8.86 ps (+5.69%) | 2.3519, 29.64 | 1.14 |
| tt | sg13g2_mux2_1 | A0 -> X | fall_transition | 23 | 0.1867 ns | 1.68 fF | 90% | +12.17 ps (+17.12%) | 0.87413, 11.92 | 3.42 |
| tt | sg13g2_mux2_1 | A1 -> X | rise_transition | 13 | 0 ns | 0 fF | 0% | +7.40 ps (+4.78%) | 2.3519, 29.25 | 0.96 |
| tt | sg13g2_mux2_1 | A1 -> X | fall_transition | 25 | 0.1867 ns | 1.68 fF | 60% | +12.16 ps (+17.10%) | 0.87413, 11.92 | 3.42 |
| tt | sg13g2_mux2_1 | S -> X | rise_transition | 25 | 0.05445 ns | 1.12 fF | 80% | +12.51 ps (+57.93%) | 1.0686, 1.14 | 6.26 |
| tt | sg13g2_mux2_1 | S -> X | fall_transition | 27 | 0.28 ns | 3.12 fF | 90% | +17.86 ps (+44.44%) | 2.4763, 5.55 | 8.89 |
| ss | sg13g2_mux2_1 | A0 -> X | rise_transition | 10 | 0 ns | 0 fF | 0% | +9.82 ps (+4.38%) | 2.3519, 29.64 | 0.88 |
| ss | sg13g2_mux2_1 | A0 -> X | fall_transition | 19 | 0.03114 ns | 0.84 fF | 60% | +15.93 ps (+14.75%) | 1.1075, 11.78 | 2.95 |
| ss | sg13g2_mux2_1 | A1 -> X | rise_transition | 10 | 0 ns | 0 fF | 0% | +8.24 ps (+3.71%) | 2.3519, 29.25 | 0.74 |
| ss | sg13g2_mux2_1 | A1 -> X | fall_transition | 16 | 0.03114 ns | 0.84 fF | 60% | +15.92 ps (+14.74%) | 1.1075, 11.78 | 2.95 |
| ss | sg13g2_mux2_1 | S -> X | rise_transition | 18 | 0.06222 ns | 1.96 fF | 80% | -15.99 ps (-26.70%) | 1.1463, 1.84 | 5.34 |
| ss | sg13g2_mux2_1 | S -> X | fall_transition | 17 | 0.2489 ns | 3.36 fF | 80% | +18.95 ps (+27.38%) | 2.4452, 7.3 | 5.48 |
| ff | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 39 | 0.07778 ns | 1.12 fF | 60% | -31.29 ps (-14.89%) | 1.6519, 2.33 | 2.98 |
| ff | sg13g2_mux2_1 | A0 -> X | rise_transition | 15 | 0 ns | 0.39 fF | 10% | +6.46 ps (+5.55%) | 1.8074, 33.93 | 1.11 |
| ff | sg13g2_mux2_1 | A0 -> X | fall_transition | 27 | 0.1867 ns | 1.4 fF | 60% | +7.81 ps (+14.30%) | 0.91301, 11.92 | 2.86 |
| ff | sg13g2_mux2_1 | A1 -> X | rise_transition | 15 | 0 ns | 0 fF | 0% | -6.56 ps (-5.00%) | 2.1963, 32.76 | 1.00 |
| ff | sg13g2_mux2_1 | A1 -> X | fall_transition | 30 | 0.1867 ns | 1.4 fF | 60% | +7.80 ps (+14.28%) | 0.91301, 11.92 | 2.86 |
| ff | sg13g2_mux2_1 | S -> X | rise_transition | 24 | 0.05444 ns | 1.96 fF | 70% | -9.84 ps (-28.88%) | 0.76524, 3.1 | 4.92 |
| ff | sg13g2_mux2_1 | S -> X | fall_transition | 25 | 0.2489 ns | 3.9 fF | 80% | +26.79 ps (+65.95%) | 2.4685, 11.92 | 13.19 |
