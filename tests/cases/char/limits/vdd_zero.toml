# A supply of zero
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 0.0
temp = 25
