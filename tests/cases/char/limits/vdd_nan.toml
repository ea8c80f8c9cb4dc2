# A supply that is not a number
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = nan
temp = 25
