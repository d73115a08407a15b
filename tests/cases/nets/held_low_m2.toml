# Glitch case: sg13g2_a21oi_1 holds Y low on 500 um of Metal2 while both neighbours switch beside it

[victim]
name = "held"
layer = "Metal2"
width = 0.2
length = 500.0
driver = { cell = "sg13g2_a21oi_1", pin = "Y", vias = ["Via1"] }
receivers = [ { cell = "sg13g2_dfrbp_1", pin = "D", position = 500.0, vias = ["Via1"] } ]

[[aggressor]]
name = "left"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "left"
span = [0.0, 500.0]
length = 500.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }

[[aggressor]]
name = "right"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "right"
span = [0.0, 500.0]
length = 500.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }
