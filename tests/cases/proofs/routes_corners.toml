# More hand-drawn routes for the route proof: the S of two bends and the three-bend
# shape of tests/route_layouts.py, and shapes in the gaps. Lengths in nm; a stitch is
# [side, number], a box is [x1, y1, x2, y2].

[[case]]
name = "clean_two_bends"
shape = "two_bends"
fails = []

[[case]]
name = "clean_three_bends"
shape = "three_bends"
fails = []

[[case]]
name = "stitch_missing_past_the_second_corner"
shape = "two_bends"
missing = [["left", 7]]
fails = ["stitches"]

[[case]]
name = "stitch_missing_past_the_second_corner_of_three"
shape = "three_bends"
missing = [["left", 6]]
fails = ["stitches"]

[[case]]
name = "stitch_missing_past_the_third_corner"
shape = "three_bends"
missing = [["right", 11]]
fails = ["stitches"]

[[case]]
name = "plate_gap_outside_the_second_corner"
shape = "two_bends"
plate_hole = [7220, 6480, 7520, 6780]
fails = ["plate"]

[[case]]
name = "plate_gap_inside_the_second_corner"
shape = "three_bends"
plate_hole = [7550, 5550, 7850, 5850]
fails = ["plate"]

[[case]]
name = "plate_gap_outside_the_third_corner"
shape = "three_bends"
plate_hole = [1220, 5220, 1520, 5520]
fails = ["plate"]

[[case]]
name = "shield_wire_widened_into_the_gap"
metal = [[10000, 400, 10300, 450]]
fails = ["gap"]

[[case]]
name = "shield_wire_widened_on_the_third_leg"
shape = "three_bends"
metal = [[4000, 6400, 5000, 6450]]
fails = ["gap"]

[[case]]
name = "shield_wire_widened_inside_the_second_corner"
shape = "two_bends"
metal = [[8400, 5500, 8450, 5550]]
fails = ["gap"]

[[case]]
name = "metal_loose_in_the_gap"
metal = [[10000, 200, 10300, 400]]
fails = ["gap", "shield"]
