# holds of the nfet mirror in size_mirror.spice, as its side file would give them
signal = "in"

[hold]
vss = 0
sub = "0"
out = "500m"

[bias]
in = "2n"
