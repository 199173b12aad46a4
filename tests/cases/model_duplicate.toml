# two elements named R1
name = "duplicate"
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
name = "R1"
kind = "capacitor"
nodes = ["vout", "0"]
value = "C1"
