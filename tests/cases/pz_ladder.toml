# Two-pole RC ladder for the scaling of the .pz netlist: R1 from vs to n1, C1 at n1, R2 from n1 to n2, C2 at n2.
# With 1 kOhm and 1 uF each, 1 + 3e-3 s + 1e-6 s^2 has its roots at (-3 +- sqrt(5)) / 2 * 1000 rad/s,
# -381.966011250105 and -2618.03398874989 rad/s.
name = "ladder"
output = "n2"

[values]
R1 = 1e3
C1 = 1e-6
R2 = 1e3
C2 = 1e-6

[[element]]
name = "R1"
kind = "resistor"
nodes = ["vs", "n1"]
value = "R1"

[[element]]
name = "C1"
kind = "capacitor"
nodes = ["n1", "0"]
value = "C1"

[[element]]
name = "R2"
kind = "resistor"
nodes = ["n1", "n2"]
value = "R2"

[[element]]
name = "C2"
kind = "capacitor"
nodes = ["n2", "0"]
value = "C2"
