# Limits of the hold amplifier on SKY130 for the sizing tests, as sizing_limits.toml
# but with no corner.

kind = "analog"
kit = "sky130"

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

[[spec]]
name = "phase_margin"
min = 55
unit = "deg"
