# a kit file cut off in the middle of a table
name = "sky130"
pdk = "sky130A"
grid = 0.005
[layers
nwell = [64, 20
