# a cell list whose sizes are positive and on the grid, but whose last cell's generator cannot draw it:
# res_xhigh_po has no body of 0.36 um

[[cell]]
name = "mos_nfet"
generator = "mos"
kind = "nfet"
w = 1.0
l = 2.0
fingers = 4

[[cell]]
name = "mos_pfet"
generator = "mos"
kind = "pfet"
w = 2.0
l = 2.0
fingers = 2

[[cell]]
name = "mim"
generator = "mim"
w = 22.2
l = 22.2
units = 2

[[cell]]
name = "input_pair"
generator = "input_pair"
kind = "pfet_lvt"
w = 20.0
l = 1.0
fingers = 8
rows = ["ABBA", "BAAB"]

[[cell]]
name = "rpoly_narrow"
generator = "rpoly"
w = 0.36
l = 5.0
