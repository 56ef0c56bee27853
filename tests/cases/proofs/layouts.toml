# Hand-drawn layouts for the proofs (tests/layouts.py draws them) and the proofs that
# must fail on each. An empty list means every proof passes. Lengths in nm.

[[case]]
name = "equal_centroids"
fails = []

[[case]]
name = "centroid_one_step_apart"
shift = { 1 = 5 }
fails = ["centroid"]

[[case]]
name = "a_heavier"
widths = { 1 = 430 }
fails = ["size", "centroid"]

[[case]]
name = "b_heavier"
widths = { 2 = 430 }
fails = ["size", "centroid"]

[[case]]
name = "dummy_missing_left"
row = "ABBAD"
fails = ["dummies", "order"]

[[case]]
name = "dummy_missing_right"
row = "DABBA"
fails = ["dummies", "order"]

[[case]]
name = "abab_order"
row = "DABABD"
fails = ["centroid", "order"]

[[case]]
name = "ring_closed"
ring = true
fails = []

[[case]]
name = "ring_gap_left"
ring = true
ring_gap = "left"
fails = ["ring"]

[[case]]
name = "ring_gap_right"
ring = true
ring_gap = "right"
fails = ["ring"]

[[case]]
name = "ring_gap_bottom"
ring = true
ring_gap = "bottom"
fails = ["ring"]

[[case]]
name = "ring_gap_top"
ring = true
ring_gap = "top"
fails = ["ring"]

[[case]]
name = "ring_metal_gap_only"
ring = true
metal_gap = "right"
fails = ["ring"]

[[case]]
name = "pfet_ring_closed"
ring = true
polarity = "p"
device = "pfet_01v8_lvt"
l = "0.35"
length = 350
fails = []

[[case]]
name = "nfet_drawn_asked_pfet"
device = "pfet_01v8"
fails = ["device"]

[[case]]
name = "via_extra_on_a_drain"
extra_cuts = { DA = 1 }
fails = ["vias"]

[[case]]
name = "via_extra_on_b_gate"
extra_cuts = { GB = 2 }
fails = ["vias"]

[[case]]
name = "vias_equal"
extra_cuts = { DA = 1, DB = 1 }
fails = []

# two rows, ABBA over BAAB; units are numbered along the rows, the upper row first

[[case]]
name = "grid_equal_centroids"
row = "DABBAD/DBAABD"
pattern = "ABBA/BAAB"
units = 4
fails = []

[[case]]
name = "grid_rows_swapped"       # BAAB over ABBA keeps both centroids together
row = "DBAABD/DABBAD"
pattern = "ABBA/BAAB"
units = 4
fails = ["order"]

[[case]]
name = "grid_unit_one_step_up"   # the first A of the lower row 5 nm higher
row = "DABBAD/DBAABD"
pattern = "ABBA/BAAB"
units = 4
lift = { 8 = 5 }
fails = ["centroid"]

[[case]]
name = "grid_dummy_missing_lower_left"
row = "DABBAD/BAABD"
pattern = "ABBA/BAAB"
units = 4
fails = ["dummies", "order"]

[[case]]
name = "grid_drawn_as_one_row"
row = "DABBAABBAD"
pattern = "ABBA/BAAB"
units = 4
fails = ["order"]

[[case]]
name = "one_row_drawn_as_grid"
row = "DABBAD/DBAABD"
units = 4
fails = ["order"]

[[case]]
name = "grid_via_extra_on_a_drain"
row = "DABBAD/DBAABD"
pattern = "ABBA/BAAB"
units = 4
extra_cuts = { DA = 1 }
fails = ["vias"]
