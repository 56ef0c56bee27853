# Array entries that the library must refuse, as changes to a two-branch nfet_01v8 array,
# with the words that the message must hold.

[[case]]
name = "unknown_device"
device = "nokit_nfet"
words = ["device = 'nokit_nfet'", "array"]

[[case]]
name = "rows_zero"
rows = 0
words = ["rows = 0", "at least 1"]

[[case]]
name = "rows_not_whole"
rows = 1.5
words = ["rows = 1.5", "whole number"]

[[case]]
name = "odd_total_on_even_rows"
rows = 2
branches = [{name = "A", units = 2}, {name = "B", units = 3}]
words = ["rows = 2", "5 units", "even number of rows"]

[[case]]
name = "more_rows_than_units"
rows = 7
words = ["rows = 7", "more than the 6 units"]

[[case]]
name = "nf_zero"
nf = 0
words = ["nf = 0"]

[[case]]
name = "dummies_zero"
dummies = 0
words = ["dummies = 0", "at least 1"]

[[case]]
name = "no_branches"
branches = []
words = ["branches must be a list of at least one branch"]

[[case]]
name = "units_zero"
branches = [{name = "A", units = 0}]
words = ["branch A units = 0", "at least 1"]

[[case]]
name = "branch_named_dum"
branches = [{name = "DUM", units = 2}]
words = ["branch name DUM"]

[[case]]
name = "net_named_b"
branches = [{name = "A", units = 2, gate = "B"}]
words = ["branch A gate = 'B'", "is taken"]

[[case]]
name = "two_branches_one_drain"
branches = [{name = "A", units = 2, drain = "D"}, {name = "B", units = 2, drain = "D"}]
words = ["branches A and B share the drain D"]

[[case]]
name = "diode_with_another_drain"
branches = [{name = "A", units = 2, diode = true, drain = "DA"}]
words = ["branch A", "a diode's drain is its gate G"]

[[case]]
name = "drain_on_source"
branches = [{name = "A", units = 2, drain = "S"}]
words = ["branch A", "drain and source are both S"]

[[case]]
name = "duplicate_branch"
branches = [{name = "A", units = 2}, {name = "A", units = 2, drain = "DX"}]
words = ["branch name 'A' appears twice"]

[[case]]
name = "unknown_branch_key"
branches = [{name = "A", units = 2, ratio = 2}]
words = ["unknown branch key 'ratio'"]

[[case]]
name = "matched_not_boolean"
branches = [{name = "A", units = 2, matched = "yes"}]
words = ["branch A", "matched = 'yes'"]

[[case]]
name = "cascode_without_length"
cascodes = [{name = "CA", units = 2, source = "DA"}]
words = ["a cascode row needs cascode_l"]

[[case]]
name = "cascode_length_without_row"
cascode_l = "0.5"
words = ["cascode_l and cascode_gate need a cascode row"]

[[case]]
name = "cascode_without_source"
cascode_l = "0.5"
cascodes = [{name = "CA", units = 2}]
words = ["branch CA", "needs its source"]

[[case]]
name = "cascode_length_off_grid"
cascode_l = "0.505"
cascodes = [{name = "CA", units = 2, source = "DA"}]
words = ["cascode_l = 0.505", "grid"]

[[case]]
name = "unknown_key"
ratio = 2
words = ["unknown key 'ratio'"]
