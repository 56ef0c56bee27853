# Hand-drawn shielded routes for the route proof (tests/route_layouts.py draws them) and
# the proofs that must fail on each. Lengths in nm; a stitch is [side, number].

[[case]]
name = "clean"
fails = []

[[case]]
name = "clean_bend"
bend = true
fails = []

[[case]]
name = "signal_broken"
signal_gap = [10000, 10300]
fails = ["signal"]

[[case]]
name = "signal_narrow"
width = 290
fails = ["signal"]

[[case]]
name = "stitch_missing"
missing = [["left", 4]]
fails = ["stitches"]

[[case]]
name = "stitch_missing_at_the_end"
missing = [["right", 9]]
fails = ["stitches"]

[[case]]
name = "stitch_off_pitch"
shift = [["left", 3, 5]]
fails = ["stitches"]

[[case]]
name = "shield_wire_unstitched"
missing = [["right", 0], ["right", 1], ["right", 2], ["right", 3], ["right", 4],
           ["right", 5], ["right", 6], ["right", 7], ["right", 8], ["right", 9]]
fails = ["shield", "stitches"]

[[case]]
name = "plate_gap"
plate_gap = [10000, 10300]
fails = ["plate"]

[[case]]
name = "plate_short_of_one_shield_wire"
plate_top = 700
fails = ["plate"]

[[case]]
name = "short"
short = true
fails = ["signal", "isolation", "gap"]

[[case]]
name = "sig_label_in_the_middle"
sig_label_x = 10000
fails = ["labels"]
