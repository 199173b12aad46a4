# node vz hangs on a current source alone
name = "floating"
output = "vout"

[[element]]
name = "G1"
kind = "vccs"
nodes = ["vout", "0"]
control = ["vs", "0"]
value = "gm1"

[[element]]
name = "R1"
kind = "resistor"
nodes = ["vout", "0"]
value = "R1"

[[element]]
name = "G2"
kind = "vccs"
nodes = ["vz", "0"]
control = ["vout", "0"]
value = "gm2"
