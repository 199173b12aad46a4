# Limits of the hold amplifier on SKY130 for the sizing tests, as sizing_limits.toml
# but lacking the phase_margin row.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
cap = "high"

[[spec]]
name = "supply_current"
max = 10
unit = "uA"

[[spec]]
name = "dc_gain"
min = 60
unit = "dB"

[[spec]]
name = "gbw"
min = 1
unit = "MHz"
