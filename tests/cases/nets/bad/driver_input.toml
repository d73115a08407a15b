# The victim is driven from A1 of sg13g2_a21oi_1, an input
[victim]
name = "victim"
layer = "Metal2"
width = 0.2
length = 1000.0
driver = { cell = "sg13g2_a21oi_1", pin = "A1", vias = ["Via1"] }
receivers = [ { cell = "sg13g2_buf_8", pin = "A", position = 1000.0, vias = ["Via1"] } ]

[[aggressor]]
name = "left"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "left"
span = [0.0, 1000.0]
length = 1000.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }
