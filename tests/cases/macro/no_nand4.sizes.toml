name = "kumo_dec4x16"
design = "INV;NAND2;INV"

[[gate]]
stage = 1
cell = "kumo_inv_1"
devices = { nA = { width_um = 1.6 }, pA = { width_um = 3.195 } }

[[gate]]
stage = 2
cell = "kumo_nand2_1"
devices = { nA = { width_um = 1.92 }, nB = { width_um = 1.92 }, pA = { width_um = 0.96 }, pB = { width_um = 0.96 } }

[[gate]]
stage = 3
cell = "kumo_inv_1"
devices = { nA = { width_um = 3.28 }, pA = { width_um = 6.57 } }
