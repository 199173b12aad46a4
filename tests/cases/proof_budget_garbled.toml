# proof_budget.toml with one load given as text

loads = [1e-12, "2.2p"]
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
