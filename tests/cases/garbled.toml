[[pair]]
name = "pair_broken"
device = "nfet_01v8
w = "1"
