# Hand-drawn cascode mirrors (draw_mirror in tests/layouts.py) and the proofs that must
# fail on each. Every case is nfet_01v8, W 0.42 and L 0.15 um, one finger a unit, with
# units = 2 and ratio = 1 unless it says otherwise. Lengths in nm.

[[case]]
name = "clean_one_to_one"
fails = []

[[case]]
name = "clean_one_to_two"
row = "DBABD"
units = 1
ratio = 2
fails = []

[[case]]
name = "clean_one_to_two_four_b"
row = "DBABBABD"
ratio = 2
fails = []

[[case]]
name = "mirror_unit_one_step_right"
shift = { 1 = 5 }
fails = ["centroid", "stack"]

[[case]]
name = "cascode_unit_one_step_left"
cascode_shift = { 2 = -5 }
fails = ["centroid", "stack"]

[[case]]
name = "cascode_finger_one_step_longer"
cascode_grow = { 1 = [0, 5] }
fails = ["size", "centroid", "stack"]

[[case]]
name = "cascode_a_fingers_longer_outward"  # both A fingers 5 nm longer on their outer sides
cascode_grow = { 1 = [5, 0], 4 = [0, 5] }
fails = ["size", "stack"]

[[case]]
name = "cascode_dummy_removed"
cascode_row = "DABBA"
fails = ["dummies", "order", "stack"]

[[case]]
name = "mirror_dummy_removed"         # each row keeps its own common centroid
row = "ABBAD"
cascode_row = "DABBAD"
fails = ["dummies", "order", "stack"]

[[case]]
name = "rows_out_of_order"            # BAAB is a common centroid too, but not the requested row
row = "DBAABD"
fails = ["order"]

[[case]]
name = "cascode_row_differs"
cascode_row = "DBAABD"
fails = ["order"]

[[case]]
name = "ratio_two_drawn_one"
row = "DABBAD"
ratio = 2
fails = ["fingers", "order"]

[[case]]
name = "ratio_one_drawn_two"
row = "DBABBABD"
fails = ["fingers", "order"]

[[case]]
name = "via_extra_on_a_drain"
extra_cuts = { DA = 1 }
fails = ["vias"]

[[case]]
name = "via_extra_on_xb"
extra_cuts = { XB = 1 }
fails = ["vias"]

[[case]]
name = "vias_in_the_ratio"            # one cut for the one A unit, two for the two B units
row = "DBABD"
units = 1
ratio = 2
extra_cuts = { XA = 1, XB = 2 }
fails = []

[[case]]
name = "vias_equal_but_not_per_unit"
row = "DBABD"
units = 1
ratio = 2
extra_cuts = { XA = 1, XB = 1 }
fails = ["vias"]

[[case]]
name = "vias_in_the_ratio_reversed"   # the B side short of cuts
row = "DBABD"
units = 1
ratio = 2
extra_cuts = { XA = 2, XB = 2 }
fails = ["vias"]

[[case]]
name = "nfet_drawn_asked_pfet"
device = "pfet_01v8"
fails = ["device"]

[[case]]
name = "pfet_in_a_ring"
polarity = "p"
device = "pfet_01v8"
ring = true
fails = []

[[case]]
name = "cascode_l_asked_longer"
cascode_l = "0.16"
fails = ["size"]

[[case]]
name = "cascode_row_one_step_right"      # every cascode unit moved, dummies too
cascode_shift = { 0 = 5, 1 = 5, 2 = 5, 3 = 5, 4 = 5, 5 = 5 }
fails = ["stack"]
