# a cell list that names one cell twice
[[cell]]
name = "twice"
generator = "mos"
kind = "nfet"
w = 1.0
l = 1.0
fingers = 2

[[cell]]
name = "twice"
generator = "mos"
kind = "pfet"
w = 1.0
l = 1.0
fingers = 2
