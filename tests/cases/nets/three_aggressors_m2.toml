# Three aggressors on 1 mm of Metal2, with far shielded by near where their spans overlap (400 to 600 um)

[victim]
name = "victim"
layer = "Metal2"
width = 0.2
length = 1000.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receivers = [ { cell = "sg13g2_dfrbp_1", pin = "D", position = 1000.0, vias = ["Via1"] } ]

[[aggressor]]
name = "near"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "left"
span = [0.0, 600.0]
length = 600.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }

[[aggressor]]
name = "far"
layer = "Metal2"
width = 0.2
offset = -0.62
span = [400.0, 1000.0]
length = 600.0
driver = { cell = "sg13g2_a21oi_1", pin = "Y", vias = ["Via1"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }

[[aggressor]]
name = "right"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "right"
span = [0.0, 1000.0]
length = 1000.0
driver = { cell = "sg13g2_mux2_1", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_ebufn_2", pin = "A", vias = ["Via1"] }
