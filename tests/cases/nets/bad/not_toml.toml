[victim]
name = "victim"
layer = Metal2
