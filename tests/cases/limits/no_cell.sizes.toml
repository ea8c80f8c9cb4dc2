name = "no_cell"

[[gate]]
stage = 1
cell = "kumo_inv_9"
devices = { nA = { fingers = 1, finger_um = 0.8, width_um = 0.8, clamped = false }, pA = { fingers = 2, finger_um = 0.8, width_um = 1.6, clamped = false } }
