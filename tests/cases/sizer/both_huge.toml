words = 16
bits = 32
units_per_bit = 1e300
input_limit = 1e300
lag_fo4 = [0, 0, 0, 0]
table = "note"
