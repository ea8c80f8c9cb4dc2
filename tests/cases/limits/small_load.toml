# A load of 8 units, which an input limit of 5 units can drive and one of 10 cannot
name = "small_load"
words = 16
bits = 8
units_per_bit = 1
input_limit = 5
lag_fo4 = [0, 0, 0, 0]
table = "note"
