words = 16
bits = 32
input_limit = 10
lag_fo4 = [0, 0, 0, 1]
table = "note"
