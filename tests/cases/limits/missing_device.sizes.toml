name = "missing_device"

[[gate]]
stage = 1
cell = "kumo_inv_1"
devices = { pA = { fingers = 2, finger_um = 0.8, width_um = 1.6, clamped = false } }
