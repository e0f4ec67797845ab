* unity: the gain at the unity code 4, and the gain range (code 15 over code 0), at 100 Hz
* The cell is fed from {vdd} and its reference pin from an ideal 4 nA source. in is driven by an
* ideal current source, and out is held at {vdd}/2 by vout, whose current is the output current.
* Codes 4, 0 and 15 run in that order in one sample, so the unity_gain_spread and gain_range_mismatch
* rows judge the same mismatch draw.

vdd vdd 0 {vdd}
iref vdd iref 4n
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 {vdd}
vg3 g3 0 0
iin 0 in dc 0 ac 1
vout out 0 {vdd/2}

x1 vdd 0 iref g0 g1 g2 g3 in out vga

* The sign-off command runs ngspice in its HSPICE compatibility mode, where the first Newton attempt at
* each operating point fails and gmin stepping follows. noopiter goes to gmin stepping at once, which
* takes a third less time, and no printed figure moved in 40 samples at every corner.
.option noopiter

.control
let high = @vdd[dc]
* the three gains are kept in a vector made before the first analysis, which outlives every plot
let gains = vector(3)

* the current pushed into in comes out of out into vout, so the gain is the real part of
* vout's current, taken as the log of its inverse, so that a dead output voids the run by
* the division and a reversed one by the log of a negative number
ac lin 1 100 100
let gains[0] = -20 * log10(1 / real(vout#branch))

* code 0
alter vg2 dc = 0
ac lin 1 100 100
let gains[1] = -20 * log10(1 / real(vout#branch))

* code 15
alter vg0 dc = $&high
alter vg1 dc = $&high
alter vg2 dc = $&high
alter vg3 dc = $&high
ac lin 1 100 100
let gains[2] = -20 * log10(1 / real(vout#branch))

let gain_db = gains[0]
let gain_db_c0 = gains[1]
let gain_db_c15 = gains[2]
let gain_range_db = gains[2] - gains[1]
echo "gain_db = $&gain_db"
echo "gain_db_c0 = $&gain_db_c0"
echo "gain_db_c15 = $&gain_db_c15"
echo "gain_range_db = $&gain_range_db"
.endc
.end
