# Design choices of the hold amplifier on SKY130 for the sizing tests, as sizing_design.toml
# but with a device M12 that the amplifier does not have.

kit = "sky130"
limits = "tests/cases/sizing_limits.toml"
tables = "tests/cases/gmid_slice"
vcm = 0.4
inputs = [0.2, 0.6]
headroom_corners = ["tt"]
loads_pf = [1.0, 5.0]
currents = { reference = 0.25, tail = 1.5, branch = 1.5, second = 3.0 }
margins = { gbw = 1.2, pm_spread_deg = 10.0, pm_extraction_deg = 5.0, ratio = 1.3, saturation_mv = 50.0, gain_margin_db = 12.0 }
compensation = { units = 2, cc_pf = { min = 0.5, max = 3.0, step = 0.05 } }

[device]
MB1 = { l = 2.0, gm_id = 16.0, vds = 0.6, vsb = 0.0 }
MB3 = { l = 2.0, gm_id = 14.0, vds = 0.9, vsb = 0.0 }
M7 = { l = 2.0, mirror = "MB1", vds = 0.25, vsb = 0.0 }
M8 = { l = 2.0, mirror = "MB1", vds = 0.25, vsb = 0.0 }
M10 = { l = 2.0, mirror = "MB1", vds = 0.4, vsb = 0.0 }
MB2 = { l = 2.0, mirror = "MB1", vds = 0.9, vsb = 0.0 }
M11 = { l = 2.0, mirror = "MB3", vds = 0.6, vsb = 0.0 }
MB4 = { l = 2.0, mirror = "MB3", vds = 1.0, vsb = 0.0 }
M1 = { l = 1.0, gm_id = 17.0, vds = 0.6, vsb = 0.6 }
M2 = { l = 1.0, gm_id = 17.0, vds = 0.6, vsb = 0.6 }
M3 = { l = 2.0, gm_id = 11.0, vds = 1.1, vsb = 0.0 }
M4 = { l = 2.0, gm_id = 11.0, vds = 1.0, vsb = 0.0 }
M5 = { l = 1.0, gm_id = 19.0, vds = 0.5, vsb = 0.25 }
M6 = { l = 1.0, gm_id = 19.0, vds = 0.5, vsb = 0.25 }
M9 = { l = 1.0, gm_id = 15.0, vds = 1.4, vsb = 0.0 }
MB5 = { l = 1.0, replica = "M6", vds = 0.6, vsb = 0.25 }
MB6 = { l = 8.0, series = 5, vds = 0.25, vsb = 0.0 }
M12 = { l = 1.0, gm_id = 15.0, vds = 1.4, vsb = 0.0 }
