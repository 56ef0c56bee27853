# Hand-drawn resistor arrays for the proofs (tests/resistor_layouts.py draws them) and the
# proofs that must fail on each. Unless a case says otherwise the request is two
# res_xhigh_po resistors of two segments, W 0.35 um and L 2 um, one dummy at each end,
# and the drawing is DABBAD. An empty list means every proof passes. Lengths in nm.

[[case]]
name = "abba"
fails = []

[[case]]
name = "one_resistor"
row = "DAAAD"
resistors = 1
segments = 3
fails = []

[[case]]
name = "three_resistors"
row = "DABCCBAD"
resistors = 3
fails = []

[[case]]
name = "four_resistors_two_dummies"
row = "DDABCDDCBAABCDDCBADD"
resistors = 4
segments = 4
dummies = 2
fails = []

[[case]]
name = "high_po_wide"
marker = "rpm"
poly = "res_high_po"
w = 690
fails = []

# size, against the request in both directions and on every kind of segment

[[case]]
name = "a_segment_one_step_longer"
grow = { 4 = 10 }
fails = ["size", "centroid"]

[[case]]
name = "b_segment_one_step_longer"
grow = { 2 = 10 }
fails = ["size", "centroid"]

[[case]]
name = "a_segment_one_step_shorter"
grow = { 1 = -10 }
fails = ["size", "centroid"]

[[case]]
name = "dummy_one_step_longer"
grow = { 5 = 10 }
fails = ["size"]

[[case]]
name = "a_segment_one_step_wider"
widths = { 1 = 360 }
fails = ["size", "centroid"]

[[case]]
name = "b_segment_one_step_narrower"
widths = { 3 = 340 }
fails = ["size", "centroid"]

[[case]]
name = "every_segment_another_length"
l = "2.01"
fails = ["size"]

# centroid: one segment one grid step off, in each resistor

[[case]]
name = "a_segment_one_step_right"
shift = { 1 = 5 }
fails = ["centroid"]

[[case]]
name = "b_segment_one_step_right"
shift = { 2 = 5 }
fails = ["centroid"]

[[case]]
name = "b_segment_one_nm_left"
shift = { 3 = -1 }
fails = ["centroid"]

[[case]]
name = "a_segment_one_step_up"
lift = { 4 = 5 }
fails = ["centroid"]

[[case]]
name = "b_segment_one_step_up"
lift = { 3 = 5 }
fails = ["centroid"]

[[case]]
name = "c_segment_one_step_left"
row = "DABCCBAD"
resistors = 3
shift = { 3 = -5 }
fails = ["centroid"]

[[case]]
name = "d_segment_one_step_left"
row = "DDABCDDCBAABCDDCBADD"
resistors = 4
segments = 4
dummies = 2
shift = { 16 = -5 }
fails = ["centroid"]

# dummies

[[case]]
name = "dummy_missing_left"
row = "ABBAD"
fails = ["dummies", "order"]

[[case]]
name = "dummy_missing_right"
row = "DABBA"
fails = ["dummies", "order"]

[[case]]
name = "one_dummy_of_two"
dummies = 2
fails = ["dummies", "order"]

[[case]]
name = "dummy_end_unwired"
loose = [5]
fails = ["chain", "dummies", "order"]

[[case]]
name = "dummy_tracks_apart"
split_dummies = true
fails = ["labels", "chain", "dummies", "order"]

# vias: one more cut on one resistor, of each layer and on either resistor

[[case]]
name = "a_extra_via1"
extra_cuts = { A = ["via1"] }
fails = ["vias"]

[[case]]
name = "b_extra_via1"
extra_cuts = { B = ["via1"] }
fails = ["vias"]

[[case]]
name = "a_extra_via2"
extra_cuts = { A = ["via2"] }
fails = ["vias"]

[[case]]
name = "b_extra_via2"
extra_cuts = { B = ["via2"] }
fails = ["vias"]

[[case]]
name = "a_extra_licon"
extra_cuts = { A = ["licon"] }
fails = ["vias"]

[[case]]
name = "b_extra_mcon"
extra_cuts = { B = ["mcon"] }
fails = ["vias"]

[[case]]
name = "c_extra_via1"
row = "DABCCBAD"
resistors = 3
extra_cuts = { C = ["via1"] }
fails = ["vias"]

# chain and segments

[[case]]
name = "a_right_to_left"
reverse = ["A"]
fails = ["chain"]

[[case]]
name = "b_right_to_left"
reverse = ["B"]
fails = ["chain"]

[[case]]
name = "b_open"
open_link = ["B"]
fails = ["chain", "segments", "centroid", "order", "vias"]

[[case]]
name = "contact_on_a_body"
body_contact = [3]
fails = ["chain"]

[[case]]
name = "a_has_three"
row = "DABBAAD"
fails = ["segments", "centroid", "order", "vias"]

[[case]]
name = "b_has_three"
row = "DABBBAD"
fails = ["segments", "order", "vias"]

[[case]]
name = "one_resistor_short_of_a_segment"
row = "DAAD"
resistors = 1
segments = 3
fails = ["segments", "order"]

# order and device

[[case]]
name = "abab"
wiring = "DABABD"
fails = ["centroid", "order"]

[[case]]
name = "baab"
wiring = "DBAABD"
fails = ["order"]

[[case]]
name = "high_po_where_xhigh_po_asked"
marker = "rpm"
fails = ["device"]

[[case]]
name = "no_implant_marker"
marker = ""
fails = ["device"]

# labels

[[case]]
name = "ports_shorted"
ports_on = { NA = "PB" }
fails = ["labels", "chain", "segments", "centroid", "order", "vias"]

[[case]]
name = "port_of_a_third_resistor"
ports_on = { PC = "PA" }
fails = ["labels"]
