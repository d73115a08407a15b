# SPEF reader cost against OpenSTA

Written by `taskset -c 4,5 .venv/bin/python doc/probes/issue24/spef_bench.py` with OpenSTA 3.1.0 and Python 3.11.7, 3 timed runs of each tool, of which the median is given.

The SPEF holds 700 renamed copies of `samples/nets/tt/three_aggressors_m2.spef` (990,516 lines, 33.3 MB, 2800 nets) and is written to `build/spef_bench/spef_bench.spef` with its Verilog netlist. We time `ufxtalk net --flow-spef build/spef_bench/spef_bench.spef --flow-net victim_c5`, which keeps victim_c5 and its coupled nets, and OpenSTA reading the whole file with `sta/spef_read.tcl`, linked to our tt Liberty and sg13g2_dfrbp_1 cut from the kit's. Both are whole processes under `/usr/bin/time -v`.

| run | wall s | max RSS MB |
|---|---|---|
| ufxtalk net, one net, run 1 | 2.95 | 68 |
| ufxtalk net, one net, run 2 | 3.11 | 67 |
| ufxtalk net, one net, run 3 | 3.47 | 68 |
| OpenSTA, whole file, run 1 | 3.81 | 151 |
| OpenSTA, whole file, run 2 | 4.35 | 151 |
| OpenSTA, whole file, run 3 | 4.01 | 150 |

| | ufxtalk | OpenSTA | ratio |
|---|---|---|---|
| wall s | 3.11 | 4.01 | 0.78 |
| max RSS MB | 68 | 151 | 0.45 |

The bound is 2 for each ratio. Both are within it.
