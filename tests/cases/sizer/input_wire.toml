words = 16
bits = 32
units_per_bit = 3
input_limit = 10
lag_fo4 = [0, 0, 0, 1]
table = "note"
input_wire = 2
