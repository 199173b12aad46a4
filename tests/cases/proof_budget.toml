# Fig. 2 and the folded cascode as drawn at the budget point, for the proof's fixed cases.
# COUT is CL plus 50 fF of Cgd9, Cgd10 and wiring.

loads = [1e-12, 1.5e-12, 2.2e-12, 3.3e-12, 5e-12]
wiring = 50e-15
resistances = [0.0, 1e-3]

[two_stage]
gm1 = 15e-6
R1 = 10e6
C1 = 150e-15
gmB = 37.55e-6
Cc = 2e-12
gm2 = 45e-6
ROUT = 5e6

[folded_cascode]
gm1 = 15e-6
gx = 0.1e-6
Cx = 60e-15
gm6 = 30e-6
gmb6 = 7.5e-6
gds6 = 0.05e-6
gm3 = 30e-6
Cm = 100e-15
g1 = 0.1e-6
C1 = 150e-15
gm2 = 45e-6
ROUT = 5e6
Cc = 2e-12
