[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
