include = "signoff/vouchram.limits.toml"

[[bench]]
name = "access"
deck = "bench/access.sp"

# the project's own row
[[spec]]
name = "pair_spacing"
about = "least spacing between the two nodes of any redundant node pair in the drawn read path"
figure = "spacing.min_pair_um"
min = 4.0
unit = "um"
corners = ["tt_1p20V_27C"]
reason = "a geometric figure of the layout, on which no corner bears"

[[fault]]
name = "layout_pair_spacing"
patch = "tests/faults/layout_pair_spacing.patch"
fails = "spec:pair_spacing"
