# a cell list whose last cell has a negative width; the cells before it are those of the shipped list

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
name = "rpoly"
generator = "rpoly"
w = 0.35
l = 5.0

[[cell]]
name = "mos_negative"
generator = "mos"
kind = "nfet"
w = -1
l = 2.0
fingers = 4
