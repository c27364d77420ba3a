# The pair entries of a sizing at the plan's starting point, typed for the layout-build tests.
# Units are um. Each pair side is drawn as `units` copies of one device of width w, length l and nf fingers.

[source]
spec = "architecture plan, starting point"
tables = "none"

[pair_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 10.0
l = 2.0
nf = 1
units = 8

[pair_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w = 10.0
l = 2.0
nf = 1
units = 12
well = "tail"  # net of the n-well in the block: "tail" or "vdd"
