# An infinite supply
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = inf
temp = 25
