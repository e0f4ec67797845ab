* noise: the input-referred current noise at code 15, integrated from 1 Hz to 10 kHz
* The cell is fed from {vdd} and its reference pin from an ideal 4 nA source. in is driven by an
* ideal current source, and out is held at {vdd}/2 by vout, whose current is the output current.
* hsense turns vout's current into a voltage at 1 V per A, since the noise analysis takes a voltage.
* Code 15 is every gain bit high. The ideal reference source adds no noise of its own.

vdd vdd 0 {vdd}
iref vdd iref 4n
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vg3 g3 0 {vdd}
iin 0 in dc 0 ac 1
vout out 0 {vdd/2}
hsense sense 0 vout 1

x1 vdd 0 iref g0 g1 g2 g3 in out vga

.control
* the gain at 100 Hz first, as the log of its inverse, so that a dead or reversed output voids the run
* instead of reading as a quiet one
ac lin 1 100 100
let gain_db_c15 = -20 * log10(1 / real(vout#branch))
echo "gain_db_c15 = $&gain_db_c15"

noise v(sense) iin dec 20 1 10k
setplot noise2
let input_pa_rms = inoise_total * 1e12
let output_pa_rms = onoise_total * 1e12
echo "input_pa_rms = $&input_pa_rms"
echo "output_pa_rms = $&output_pa_rms"
.endc
.end
