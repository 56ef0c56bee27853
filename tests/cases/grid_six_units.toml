# Six units per half cannot be split into two ABBA and BAAB rows of equal halves.
[[pair]]
name = "pair_grid_six"
device = "nfet_01v8"
w = "0.42"
l = "0.15"
units = 6
pattern = "ABBA/BAAB"
