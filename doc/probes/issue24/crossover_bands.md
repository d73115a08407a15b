Written by `python doc/probes/issue24/crossover_bands.py --libraries libraries --out build/bands --jobs 4 --report doc/probes/issue24/crossover_bands.md` (107038 transients). Each band is the default transition table of one arc and edge at one corner. Cells are the grid cells whose corners do not share one slowest side state. Each such cell is crossed along the axis where the state changes by 3 lines, at 0, 0.5, 1 of the other axis's interval, each with its two ends and 9 even points. Every step between neighbours whose slowest states differ was halved 7 times, and then every step between a miss and a pass in one state 5 times, with every side state simulated at every point. The width is the length of one line from its first to its last point whose error exceeds the specification's 5% or 2 ps, widened by half the step to the next point on each side, the widest on any slew or load line, with its share of that interval. The worst is the largest error of any point.

| corner | cell | arc | table | cells | width in slew | width in load | share of its interval | worst error | at (ns, fF) | ratio to bound |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 21 | 0.1122 ns | 1.107 fF | 78% | +61.17 ps (+28.68%) | 2.11852, 1.017 | 5.74 |
| tt | sg13g2_mux2_1 | A0 -> X | rise_transition | 13 | 0.00705 ns | 0.6871 fF | 18% | +10.06 ps (+6.49%) | 2.1963, 30.149 | 1.30 |
| tt | sg13g2_mux2_1 | A0 -> X | fall_transition | 23 | 0.191 ns | 1.911 fF | 100% | +20.79 ps (+21.91%) | 2.1963, 10.643 | 4.38 |
| tt | sg13g2_mux2_1 | A1 -> X | rise_transition | 13 | 0.04971 ns | 0.806 fF | 21% | -10.91 ps (-6.55%) | 1.8852, 31.511 | 1.31 |
| tt | sg13g2_mux2_1 | A1 -> X | fall_transition | 25 | 0.1901 ns | 1.889 fF | 70% | +20.88 ps (+22.00%) | 2.1963, 10.65 | 4.40 |
| tt | sg13g2_mux2_1 | S -> X | rise_transition | 25 | 0.06426 ns | 1.981 fF | 83% | +16.87 ps (+64.95%) | 0.944304, 2.4 | 8.43 |
| tt | sg13g2_mux2_1 | S -> X | fall_transition | 27 | 0.2805 ns | 5.369 fF | 91% | +26.60 ps (+54.57%) | 1.5741, 9.365 | 10.91 |
| ss | sg13g2_mux2_1 | A0 -> X | rise_transition | 10 | 0.05092 ns | 0.745 fF | 19% | +14.00 ps (+6.12%) | 2.1963, 30.95 | 1.22 |
| ss | sg13g2_mux2_1 | A0 -> X | fall_transition | 19 | 0.04604 ns | 0.8263 fF | 59% | +17.68 ps (+15.34%) | 1.41855, 11.739 | 3.07 |
| ss | sg13g2_mux2_1 | A1 -> X | rise_transition | 10 | 0.01228 ns | 0.3915 fF | 10% | +12.73 ps (+5.62%) | 2.1963, 30.597 | 1.12 |
| ss | sg13g2_mux2_1 | A1 -> X | fall_transition | 16 | 0.06331 ns | 0.7968 fF | 57% | +17.06 ps (+15.28%) | 1.263, 11.767 | 3.06 |
| ss | sg13g2_mux2_1 | S -> X | rise_transition | 18 | 0.06553 ns | 1.973 fF | 84% | -21.88 ps (-35.32%) | 1.10745, 2.4142 | 7.06 |
| ss | sg13g2_mux2_1 | S -> X | fall_transition | 17 | 0.2669 ns | 4.102 fF | 86% | +27.03 ps (+32.14%) | 1.85154, 10.8 | 6.43 |
| ff | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 39 | 0.1074 ns | 1.349 fF | 69% | -33.59 ps (-17.78%) | 1.40895, 2.4 | 3.56 |
| ff | sg13g2_mux2_1 | A0 -> X | rise_transition | 15 | 0 ns | 0.9155 fF | 23% | +7.83 ps (+6.72%) | 1.72965, 34.619 | 1.34 |
| ff | sg13g2_mux2_1 | A0 -> X | fall_transition | 27 | 0.2304 ns | 1.725 fF | 66% | +8.97 ps (+16.58%) | 0.874125, 12.1 | 3.32 |
| ff | sg13g2_mux2_1 | A1 -> X | rise_transition | 15 | 0.0195 ns | 0.6993 fF | 18% | -8.93 ps (-6.57%) | 2.5074, 32.126 | 1.31 |
| ff | sg13g2_mux2_1 | A1 -> X | fall_transition | 30 | 0.2285 ns | 1.674 fF | 69% | +9.22 ps (+17.03%) | 0.874125, 12.14 | 3.41 |
| ff | sg13g2_mux2_1 | S -> X | rise_transition | 24 | 0.0631 ns | 2.101 fF | 81% | -13.00 ps (-39.09%) | 0.79635, 2.5608 | 6.50 |
| ff | sg13g2_mux2_1 | S -> X | fall_transition | 25 | 0.262 ns | 4.156 fF | 88% | +29.92 ps (+73.53%) | 2.35185, 12.097 | 14.71 |
