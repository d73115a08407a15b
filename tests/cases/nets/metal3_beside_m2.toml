# Metal2 victim with a Metal3 aggressor at 0.42 um edge to edge on one side and a Metal2 one at 0.42 um on the other

[victim]
name = "victim"
layer = "Metal2"
width = 0.2
length = 500.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receivers = [ { cell = "sg13g2_a21oi_1", pin = "B1", position = 500.0, vias = ["Via1"] } ]

[[aggressor]]
name = "upper"
layer = "Metal3"
width = 0.2
offset = 0.42
span = [0.0, 500.0]
length = 500.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1", "Via2"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1", "Via2"] }

[[aggressor]]
name = "beside"
layer = "Metal2"
width = 0.2
spacing = 0.42
side = "left"
span = [0.0, 500.0]
length = 500.0
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receiver = { cell = "sg13g2_buf_8", pin = "A", vias = ["Via1"] }
