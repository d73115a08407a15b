# sg13g2_buf_8 on 500 um of Metal2 over the Metal1 of the cell rows, taken as a grounded plane

[victim]
name = "victim"
layer = "Metal2"
width = 0.2
length = 500.0
below = "Metal1"
driver = { cell = "sg13g2_buf_8", pin = "X", vias = ["Via1"] }
receivers = [ { cell = "sg13g2_a21oi_1", pin = "B1", position = 500.0, vias = ["Via1"] } ]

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
