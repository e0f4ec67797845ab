# a hold file with a value that is no voltage
signal = "in"

[hold]
vss = 0
sub = 0
out = "half"

[bias]
in = 2e-9
