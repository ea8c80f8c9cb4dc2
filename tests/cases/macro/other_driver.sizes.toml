name = "kumo_dec4x16"
design = "INV;NAND4;INV"

[[gate]]
stage = 1
cell = "kumo_inv_1"
devices = { nA = { width_um = 1.6 }, pA = { width_um = 3.195 } }

[[gate]]
stage = 2
cell = "kumo_nand4f_1"
devices = { nA = { width_um = 1.4 }, nB = { width_um = 4.2 }, nC = { width_um = 4.2 }, nD = { width_um = 4.2 }, pA = { width_um = 1.4 }, pB = { width_um = 1.4 }, pC = { width_um = 1.4 }, pD = { width_um = 1.4 } }

[[gate]]
stage = 3
cell = "kumo_inv_1"
devices = { nA = { width_um = 3.2 }, pA = { width_um = 6.57 } }
