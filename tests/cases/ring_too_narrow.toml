# Refused: below the smallest inner width of a p-tap ring.
[[ring]]
name = "ring_ptap_too_narrow"
kind = "ptap"
width = "0.4"
height = "2"
