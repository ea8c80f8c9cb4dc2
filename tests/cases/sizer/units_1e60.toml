words = 16
bits = 32
units_per_bit = 1e60
input_limit = 10
lag_fo4 = [0, 0, 0, 0]
table = "note"
