# a model file cut off inside an element
name = "garbled"
output = "vout"
[[element]
name = "G1"
