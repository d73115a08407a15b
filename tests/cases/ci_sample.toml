# Fixed CI sample of the committed libraries. CI simulates these arcs at these points, and
# these pin capacitances, afresh with `ufxtalk characterise --sample`, and signoff's rebuilt
# check holds the results to libraries/. Every driver is sampled at every corner. Points are
# [input slew, load] in the library's units and lie on the kit's own index, which every
# committed grid contains.

# TT
[[arc]]
corner = "tt"
cell = "sg13g2_IOPadIn"
related_pin = "pad"
timing_type = "combinational"
points = [[0.6, 1.3], [0.12, 0.048]]

[[arc]]
corner = "tt"
cell = "sg13g2_buf_8"
related_pin = "A"
timing_type = "combinational"
points = [[0.0966, 2.4], [1.263, 0.001]]

[[arc]]
corner = "tt"
cell = "sg13g2_a21oi_1"
related_pin = "B1"
timing_type = "combinational"
points = [[0.174, 0.0234], [2.5074, 0.3]]

[[arc]]
corner = "tt"
cell = "sg13g2_mux2_1"
related_pin = "S"
timing_type = "combinational"
points = [[0.0966, 0.039], [1.263, 0.18]]

[[arc]]
corner = "tt"
cell = "sg13g2_ebufn_2"
related_pin = "TE_B"
timing_type = "three_state_enable"
points = [[0.3294, 0.0054993], [1.263, 0.134099]]

[[pin]]
corner = "tt"
cell = "sg13g2_IOPadIn"
pin = "pad"

[[pin]]
corner = "tt"
cell = "sg13g2_buf_8"
pin = "A"

[[pin]]
corner = "tt"
cell = "sg13g2_a21oi_1"
pin = "B1"

[[pin]]
corner = "tt"
cell = "sg13g2_mux2_1"
pin = "S"

[[pin]]
corner = "tt"
cell = "sg13g2_ebufn_2"
pin = "TE_B"

[[pin]]
corner = "tt"
cell = "sg13g2_ebufn_2"
pin = "Z"

# SS
[[arc]]
corner = "ss"
cell = "sg13g2_IOPadIn"
related_pin = "pad"
timing_type = "combinational"
points = [[1.2, 0.8], [3.5, 0.024]]

[[arc]]
corner = "ss"
cell = "sg13g2_buf_8"
related_pin = "A"
timing_type = "combinational"
points = [[0.3294, 0.312], [2.5074, 1.44]]

[[arc]]
corner = "ss"
cell = "sg13g2_a21oi_1"
related_pin = "A1"
timing_type = "combinational"
points = [[0.0186, 0.001], [0.6408, 0.108]]

[[arc]]
corner = "ss"
cell = "sg13g2_mux2_1"
related_pin = "A0"
timing_type = "combinational"
points = [[0.174, 0.3], [2.5074, 0.0234]]

[[arc]]
corner = "ss"
cell = "sg13g2_ebufn_2"
related_pin = "TE_B"
timing_type = "three_state_disable"
points = [[0.0966, 0.0506647], [0.6408, 0.363865]]

[[pin]]
corner = "ss"
cell = "sg13g2_IOPadIn"
pin = "pad"

[[pin]]
corner = "ss"
cell = "sg13g2_buf_8"
pin = "A"

[[pin]]
corner = "ss"
cell = "sg13g2_a21oi_1"
pin = "A1"

[[pin]]
corner = "ss"
cell = "sg13g2_mux2_1"
pin = "A0"

[[pin]]
corner = "ss"
cell = "sg13g2_ebufn_2"
pin = "A"

# FF
[[arc]]
corner = "ff"
cell = "sg13g2_IOPadIn"
related_pin = "pad"
timing_type = "combinational"
points = [[0.24, 0.48], [2.4, 0.192]]

[[arc]]
corner = "ff"
cell = "sg13g2_buf_8"
related_pin = "A"
timing_type = "combinational"
points = [[0.0186, 0.5184], [0.6408, 0.864]]

[[arc]]
corner = "ff"
cell = "sg13g2_a21oi_1"
related_pin = "A2"
timing_type = "combinational"
points = [[0.3294, 0.0648], [1.263, 0.001]]

[[arc]]
corner = "ff"
cell = "sg13g2_mux2_1"
related_pin = "A1"
timing_type = "combinational"
points = [[0.6408, 0.108], [0.0186, 0.3]]

[[arc]]
corner = "ff"
cell = "sg13g2_ebufn_2"
related_pin = "A"
timing_type = "combinational"
points = [[0.174, 0.0829423], [2.5074, 0.604942]]

[[pin]]
corner = "ff"
cell = "sg13g2_IOPadIn"
pin = "pad"

[[pin]]
corner = "ff"
cell = "sg13g2_buf_8"
pin = "A"

[[pin]]
corner = "ff"
cell = "sg13g2_a21oi_1"
pin = "A2"

[[pin]]
corner = "ff"
cell = "sg13g2_mux2_1"
pin = "A1"

[[pin]]
corner = "ff"
cell = "sg13g2_ebufn_2"
pin = "Z"
