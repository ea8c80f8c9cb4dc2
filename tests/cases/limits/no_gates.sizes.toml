name = "no_gates"
design = "INV;NAND4;INV"
