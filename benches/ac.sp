* ac: the gain of every code at 100 Hz, and the -3 dB bandwidth at code 15
* The cell is fed from {vdd} and its reference pin from an ideal 4 nA source. in is driven by an
* ideal current source, and out is held at {vdd}/2 by vout, whose current is the output current.
* Each code is set on g3..g0 by alter, as 0 V or the supply.

vdd vdd 0 {vdd}
iref vdd iref 4n
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
iin 0 in dc 0 ac 1
vout out 0 {vdd/2}

x1 vdd 0 iref g0 g1 g2 g3 in out vga

* The sign-off command runs ngspice in its HSPICE compatibility mode, where the first Newton attempt at
* each operating point fails and gmin stepping follows. noopiter goes to gmin stepping at once, which
* takes a third less time, and no printed figure moved at any corner.
.option noopiter

.control
let high = @vdd[dc]
let gains = vector(16)
let code = 0
dowhile code < 16
  let b0 = high * (code % 2)
  let b1 = high * (floor(code / 2) % 2)
  let b2 = high * (floor(code / 4) % 2)
  let b3 = high * (floor(code / 8) % 2)
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  alter vg3 dc = $&b3
  ac lin 1 100 100
  * the current pushed into in comes out of out into vout, so the gain is the real part of
  * vout's current, taken as the log of its inverse, so that a dead output voids the run by
  * the division and a reversed one by the log of a negative number
  let gain = -20 * log10(1 / real(vout#branch))
  let gains[$&code] = gain
  echo "gain_db_c$&code = $&gain"
  destroy all
  let code = code + 1
end
let steps = gains[1,15] - gains[0,14]
let min_step_db = vecmin(steps)
let gain_range_db = gains[15] - gains[0]
echo "gain_range_db = $&gain_range_db"
echo "min_step_db = $&min_step_db"

* code 15 is still set: the sweep, and the -3 dB point below the 100 Hz gain
ac dec 20 10 1meg
let gdb = db(vout#branch)
meas ac g100 find gdb at=100
let target = g100 - 3
meas ac f3db when gdb=target fall=1
let bw_khz = f3db / 1000
echo "bw_khz = $&bw_khz"
.endc
.end
