# Refused: a resistor has no pattern key, its order follows from the resistor count.
[[resistor]]
name = "res_with_pattern"
poly = "res_xhigh_po"
w = "0.35"
l = "2"
pattern = "ABBA"
