name = "limit_variant"

[[gate]]
stage = 1
cell = "kumo_inv_1"
devices = { nA = { fingers = 1, finger_um = 0.96, width_um = 0.96, clamped = false }, pA = { fingers = 2, finger_um = 1.24, width_um = 2.48, clamped = false } }
