# Refused: the segment length has no default.
[[resistor]]
name = "res_no_length"
poly = "res_high_po"
w = "0.69"
