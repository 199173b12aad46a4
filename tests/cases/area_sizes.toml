# Sizes of the central cells of designs/cells/sky130/cells.toml in the form of sizes.toml, for the area estimate's
# tests: the devices at the sizes of mos_nfet and mos_pfet, Cc at the size of mim and Rc at the size of rpoly.

[device.M7]
kind = "nfet"
fingers = 4
w = 1.0
l = 2.0

[device.M3]
kind = "pfet"
fingers = 2
w = 2.0
l = 2.0

[cc]
units = 2
w = 22.2
l = 22.2

[rc]
units = 1
w = 0.35
l = 5.0
