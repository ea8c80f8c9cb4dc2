name = "kumo_dec4x16"

[[gate]]
stage = 1
cell = "kumo_inv_1
devices = { nA = { width_um = 1.6 }, pA = { width_um = 3.195 } }
