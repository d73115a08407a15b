Written by `python doc/probes/issue24/crossover_bands.py --libraries build/old_libraries --out build/bands_old --jobs 3 --source 'those of commit c92bd30, before the crossover splits (git show c92bd30:libraries/ufxtalk_stdcell_CORNER.lib)' --report doc/probes/issue24/crossover_bands_c92bd30.md` (44208 transients). The libraries are those of commit c92bd30, before the crossover splits (git show c92bd30:libraries/ufxtalk_stdcell_CORNER.lib). Each band is the default transition table of one arc and edge at one corner. Cells are the grid cells whose corners do not share one slowest side state. Each such cell is crossed along the axis where the state changes by 3 lines, at 0, 0.5, 1 of the other axis's interval, each with its two ends and 9 even points. Every step between neighbours whose slowest states differ was halved 7 times, and then every step between a miss and a pass in one state 5 times, with every side state simulated at every point. The width is the length of one line from its first to its last point whose error exceeds the specification's 5% or 2 ps, widened by half the step to the next point on each side, the widest on any slew or load line, with its share of that interval. The worst is the largest error of any point.

| corner | cell | arc | table | cells | width in slew | width in load | share of its interval | worst error | at (ns, fF) | ratio to bound |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 8 | 0.3869 ns | 1.986 fF | 62% | +42.34 ps (+20.87%) | 1.8852, 1.4025 | 4.17 |
| tt | sg13g2_mux2_1 | A0 -> X | rise_transition | 6 | 0 ns | 1.2 fF | 8% | -10.33 ps (-5.96%) | 2.5074, 29.299 | 1.19 |
| tt | sg13g2_mux2_1 | A0 -> X | fall_transition | 12 | 0.1871 ns | 6.602 fF | 74% | +15.03 ps (+20.68%) | 0.9519, 11.885 | 4.14 |
| tt | sg13g2_mux2_1 | A1 -> X | rise_transition | 6 | 0 ns | 1.371 fF | 9% | -10.53 ps (-6.09%) | 2.5074, 29.128 | 1.22 |
| tt | sg13g2_mux2_1 | A1 -> X | fall_transition | 12 | 0.1862 ns | 6.567 fF | 74% | +15.03 ps (+20.68%) | 0.9519, 11.889 | 4.14 |
| tt | sg13g2_mux2_1 | S -> X | rise_transition | 10 | 0.2469 ns | 2.192 fF | 79% | +13.29 ps (+43.34%) | 0.861487, 3.8 | 6.65 |
| tt | sg13g2_mux2_1 | S -> X | fall_transition | 11 | 0.5571 ns | 7.088 fF | 90% | +24.68 ps (+61.32%) | 2.5074, 5.5369 | 12.26 |
| ss | sg13g2_mux2_1 | A0 -> X | rise_transition | 7 | 0 ns | 0.2163 fF | 1% | -12.45 ps (-5.15%) | 2.5074, 28.982 | 1.03 |
| ss | sg13g2_mux2_1 | A0 -> X | fall_transition | 10 | 0 ns | 4.093 fF | 73% | +30.86 ps (+22.24%) | 2.5074, 11.417 | 4.45 |
| ss | sg13g2_mux2_1 | A1 -> X | rise_transition | 7 | 0 ns | 0.518 fF | 3% | -12.92 ps (-5.37%) | 2.5074, 28.702 | 1.07 |
| ss | sg13g2_mux2_1 | A1 -> X | fall_transition | 10 | 0 ns | 4.075 fF | 73% | +30.67 ps (+22.12%) | 2.5074, 11.391 | 4.42 |
| ss | sg13g2_mux2_1 | S -> X | rise_transition | 10 | 0.2436 ns | 2.144 fF | 78% | +22.04 ps (+68.46%) | 1.22022, 1 | 11.02 |
| ss | sg13g2_mux2_1 | S -> X | fall_transition | 9 | 0.4793 ns | 4.419 fF | 79% | -43.10 ps (-37.05%) | 2.5074, 7.16 | 7.41 |
| ff | sg13g2_a21oi_1 | B1 -> Y | fall_transition | 15 | 0.4032 ns | 0.9991 fF | 71% | +29.80 ps (+20.79%) | 1.263, 2.5498 | 4.16 |
| ff | sg13g2_mux2_1 | A0 -> X | rise_transition | 7 | 0 ns | 1.444 fF | 9% | +6.55 ps (+5.58%) | 1.8852, 33.881 | 1.12 |
| ff | sg13g2_mux2_1 | A0 -> X | fall_transition | 13 | 0.1483 ns | 6.042 fF | 69% | +9.32 ps (+16.84%) | 0.9519, 11.902 | 3.37 |
| ff | sg13g2_mux2_1 | A1 -> X | rise_transition | 7 | 0 ns | 1.115 fF | 7% | +6.36 ps (+5.45%) | 1.8852, 33.552 | 1.09 |
| ff | sg13g2_mux2_1 | A1 -> X | fall_transition | 14 | 0.1483 ns | 5.963 fF | 69% | +9.38 ps (+16.93%) | 0.9519, 11.942 | 3.39 |
| ff | sg13g2_mux2_1 | S -> X | rise_transition | 10 | 0.2536 ns | 4.355 fF | 82% | +14.06 ps (+92.53%) | 0.918603, 1 | 7.03 |
| ff | sg13g2_mux2_1 | S -> X | fall_transition | 10 | 0.5493 ns | 8.715 fF | 89% | +31.73 ps (+77.71%) | 2.5074, 11.898 | 15.54 |
