words = 16
bits = 32
units_per_bit = 31250
input_limit = 1
lag_fo4 = [0, 0, 0, 0]
table = "note"
