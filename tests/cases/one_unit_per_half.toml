# Refused: a one-dimensional common centroid needs at least two units per half.
[[pair]]
name = "pair_n_one_unit"
device = "nfet_01v8"
w = "0.42"
l = "0.15"
nf = 1
units = 1
