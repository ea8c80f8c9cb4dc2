# Corners just inside the limits: the least supply that the check takes, and whole numbers
[[corner]]
name = "low"
process = "tt"
vdd = 0.001
temp = -40

[[corner]]
name = "whole"
process = "ss"
vdd = 1
temp = 125
