* unity: the gain at the unity code 4, at 100 Hz
* The cell is fed from {vdd} and its reference pin from an ideal 4 nA source. in is driven by an
* ideal current source, and out is held at {vdd}/2 by vout, whose current is the output current.
* Code 4 is g2 high.

vdd vdd 0 {vdd}
iref vdd iref 4n
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 {vdd}
vg3 g3 0 0
iin 0 in dc 0 ac 1
vout out 0 {vdd/2}

x1 vdd 0 iref g0 g1 g2 g3 in out vga

.control
ac lin 1 100 100
* the current pushed into in comes out of out into vout, so the gain is the real part of
* vout's current, taken as the log of its inverse, so that a dead output voids the run by
* the division and a reversed one by the log of a negative number
let gain_db = -20 * log10(1 / real(vout#branch))
echo "gain_db = $&gain_db"
.endc
.end
