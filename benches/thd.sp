* thd: distortion of the output current for a 1 kHz sine whose peak is the THD bias current 2 IB2
* (8 nA, and 32 nA at code 0, where IB2 is raised four times), at every code from 0 to 15
* The cell is fed from {vdd} and its reference pin from an ideal 4 nA source. in is driven by an
* ideal current source, and out is held at {vdd}/2 by vout, whose current is the output current.
* Each code settles for half a period and reads the harmonics 1 to 9 of the whole period after it.
* thd_pct is the worst code's, and thd_code names it.

.param peak=8n
vdd vdd 0 {vdd}
iref vdd iref 4n
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
iin 0 in dc 0 sin(0 {peak} 1k)
vout out 0 {vdd/2}

x1 vdd 0 iref g0 g1 g2 g3 in out vga

.option method=gear

.control
let high = @vdd[dc]
* Half a period of settling and a 4 us step ceiling, read on a 2 us grid, take about 40% of the time of
* two settling periods and a 2 us ceiling read on 1 us, and moved no code's THD by more than 0.003
* percentage points at any corner.
let settle = 0.5m
let step = 2u
let most = 4u

let stop = settle + 1m
let first = floor(settle / step + 0.5)
let last = first + floor(1m / step + 0.5) - 1
let worst = 0
let worst_code = -1
let code = 0
dowhile code < 16
  let peak = 8n
  if code = 0
    let peak = 32n
  end
  alterparam peak = $&peak
  reset
  let b0 = high * (code % 2)
  let b1 = high * (floor(code / 2) % 2)
  let b2 = high * (floor(code / 4) % 2)
  let b3 = high * (floor(code / 8) % 2)
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  alter vg3 dc = $&b3
  tran $&step $&stop 0 $&most
  linearize vout#branch v(in)

  * the last whole period
  let t = time[$&first,$&last]
  let iout = vout#branch[$&first,$&last]
  let vin = v(in)[$&first,$&last]
  let harm_out = 0
  let harm_in = 0
  let k = 1
  dowhile k < 10
    let ws = sin(2 * pi * 1k * k * t)
    let wc = cos(2 * pi * 1k * k * t)
    let out_k = (2 * mean(iout * ws)) ^ 2 + (2 * mean(iout * wc)) ^ 2
    let in_k = (2 * mean(vin * ws)) ^ 2 + (2 * mean(vin * wc)) ^ 2
    if k = 1
      let out_1 = out_k
      let in_1 = in_k
    else
      let harm_out = harm_out + out_k
      let harm_in = harm_in + in_k
    end
    let k = k + 1
  end
  let thd = 100 * sqrt(harm_out / out_1)
  let thd_in = 100 * sqrt(harm_in / in_1)
  let gain = sqrt(out_1) / peak

  * the fundamental's part in phase with the input, as the log of its inverse, so that a dead or
  * reversed output voids the run
  let in_phase = 2 * mean(iout * sin(2 * pi * 1k * t))
  let gain_db = -20 * log10(peak / in_phase)
  echo "thd_pct_c$&code = $&thd"
  echo "thd_in_pct_c$&code = $&thd_in"
  echo "gain_c$&code = $&gain"
  echo "gain_db_c$&code = $&gain_db"
  if thd > worst
    let worst = thd
    let worst_code = code
  end
  destroy all
  let code = code + 1
end
echo "thd_pct = $&worst"
echo "thd_code = $&worst_code"
.endc
.end
