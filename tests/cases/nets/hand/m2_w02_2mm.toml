# Hand figures: 2 mm of Metal2 at 0.2 um between two neighbours at 0.21 um, no vias

[victim]
name = "victim"
layer = "Metal2"
width = 0.2
length = 2000.0
driver = { cell = "sg13g2_buf_8", pin = "X" }
receivers = [ { cell = "sg13g2_buf_8", pin = "A", position = 2000.0 } ]

[[aggressor]]
name = "left"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "left"
span = [0.0, 2000.0]
length = 2000.0
driver = { cell = "sg13g2_buf_8", pin = "X" }
receiver = { cell = "sg13g2_buf_8", pin = "A" }

[[aggressor]]
name = "right"
layer = "Metal2"
width = 0.2
spacing = 0.21
side = "right"
span = [0.0, 2000.0]
length = 2000.0
driver = { cell = "sg13g2_buf_8", pin = "X" }
receiver = { cell = "sg13g2_buf_8", pin = "A" }
