* range: the gain range, code 15 over code 0, at 100 Hz, for the mismatch samples of the range row
* The cell is fed from {vdd} and its reference pin from an ideal 4 nA source. in is driven by an
* ideal current source, and out is held at {vdd}/2 by vout, whose current is the output current.
* Both codes run in one sample, so they share its mismatch.

vdd vdd 0 {vdd}
iref vdd iref 4n
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
iin 0 in dc 0 ac 1
vout out 0 {vdd/2}

x1 vdd 0 iref g0 g1 g2 g3 in out vga

.control
let high = @vdd[dc]
* the two gains are kept in a vector made before the first analysis, which outlives both plots
let gains = vector(2)
ac lin 1 100 100
* the gain is taken as the log of the inverse, so that a dead output voids the run by
* the division and a reversed one by the log of a negative number
let gains[0] = -20 * log10(1 / real(vout#branch))
alter vg0 dc = $&high
alter vg1 dc = $&high
alter vg2 dc = $&high
alter vg3 dc = $&high
ac lin 1 100 100
let gains[1] = -20 * log10(1 / real(vout#branch))
let gain_range_db = gains[1] - gains[0]
let gain_db_c0 = gains[0]
let gain_db_c15 = gains[1]
echo "gain_db_c0 = $&gain_db_c0"
echo "gain_db_c15 = $&gain_db_c15"
echo "gain_range_db = $&gain_range_db"
.endc
.end
