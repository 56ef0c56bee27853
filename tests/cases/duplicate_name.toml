[[pair]]
name = "pair_twice"
device = "nfet_01v8"
w = "1"
l = "0.5"

[[pair]]
name = "pair_twice"
device = "pfet_01v8_lvt"
w = "1"
l = "0.5"
