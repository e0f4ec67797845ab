* probe of a divider: half the supply across the lower resistor
vdd vdd 0 {vdd}
r1 vdd mid 10k
r2 mid 0 10k
.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
