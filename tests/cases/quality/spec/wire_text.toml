name = "kumo_dec4x16"
words = 16
bits = 32
units_per_bit = 3
wire = "30 fF"
input_limit = 10
lag_fo4 = [0, 0, 0, 1]
table = "topology"
