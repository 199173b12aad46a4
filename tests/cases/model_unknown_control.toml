# G2 is controlled by a node that no element touches
name = "unknown_control"
output = "vout"

[[element]]
name = "G1"
kind = "vccs"
nodes = ["vout", "0"]
control = ["vq", "0"]
value = "gm1"

[[element]]
name = "R1"
kind = "resistor"
nodes = ["vout", "0"]
value = "R1"

[[element]]
name = "C1"
kind = "capacitor"
nodes = ["vout", "vs"]
value = "C1"
