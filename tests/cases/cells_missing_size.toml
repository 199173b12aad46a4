# a MOS cell without its gate length
[[cell]]
name = "short"
generator = "mos"
kind = "nfet"
w = 1.0
fingers = 2
