# Refused: two resistors in the mirrored ABBA order need an even segment count.
[[resistor]]
name = "res_odd_segments"
poly = "res_xhigh_po"
w = "0.35"
l = "2"
segments = 3
resistors = 2
