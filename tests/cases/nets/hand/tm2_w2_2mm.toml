# Hand figures: 2 mm of TopMetal2 at 2 um with one neighbour at 2 um, no vias

[victim]
name = "victim"
layer = "TopMetal2"
width = 2.0
length = 2000.0
driver = { cell = "sg13g2_buf_8", pin = "X" }
receivers = [ { cell = "sg13g2_buf_8", pin = "A", position = 2000.0 } ]

[[aggressor]]
name = "right"
layer = "TopMetal2"
width = 2.0
spacing = 2.0
side = "right"
span = [0.0, 2000.0]
length = 2000.0
driver = { cell = "sg13g2_buf_8", pin = "X" }
receiver = { cell = "sg13g2_buf_8", pin = "A" }
