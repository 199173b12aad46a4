# the output node is on no element
name = "missing_element"
output = "vout"

[[element]]
name = "G1"
kind = "vccs"
nodes = ["v1", "0"]
control = ["vs", "0"]
value = "gm1"

[[element]]
name = "R1"
kind = "resistor"
nodes = ["v1", "0"]
value = "R1"
