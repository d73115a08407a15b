# Pad-to-core net: sg13g2_IOPadIn p2c on 2 mm of Metal2 to a flop reset and a buffer, with a neighbour on each side

[victim]
name = "pad_in"
layer = "Metal2"
width = 0.2
length = 2000.0
driver = { cell = "sg13g2_IOPadIn", pin = "p2c" }
receivers = [
    { cell = "sg13g2_buf_8", pin = "A", position = 1500.0, vias = ["Via1"] },
    { cell = "sg13g2_dfrbp_1", pin = "RESET_B", position = 2000.0, vias = ["Via1"] },
]

[[aggressor]]
name = "left"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "left"
span = [0.0, 2000.0]
length = 2000.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }

[[aggressor]]
name = "right"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "right"
span = [0.0, 2000.0]
length = 2000.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_mux2_1", pin = "A0", vias = ["Via1"] }
