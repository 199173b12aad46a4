# vout and vy form a loop of two current sources with no conductance at either node
name = "singular"
output = "vout"

[[element]]
name = "G1"
kind = "vccs"
nodes = ["vout", "vy"]
control = ["vout", "vy"]
value = "gm1"

[[element]]
name = "G2"
kind = "vccs"
nodes = ["vy", "vout"]
control = ["vout", "vy"]
value = "gm1"

[[element]]
name = "GIN"
kind = "vccs"
nodes = ["vy", "0"]
control = ["vs", "0"]
value = "gm2"

[[element]]
name = "RY"
kind = "resistor"
nodes = ["vy", "0"]
value = "R1"
