# VGA

The VGA is a current-mode variable-gain amplifier for duty-cycled biopotential channels. A class-AB
four-quadrant translinear multiplier computes Iout = Iin Iy / IB2, and a 4-bit current DAC sets
Iy = (2c + 1) h for code c, with IB2 = 9 h, so the gain follows the law (2c + 1)/9, from -19.1 dB at code 0
to +10.7 dB at code 15. Code 4 is the unity code. The drawn cell bends from the law at the ends, 1.2 to
1.5 dB above it at code 0 and 0.7 to 0.9 dB under it at code 15, so its range is 27.5 to 28.0 dB against the
law's 29.8 dB (Figures on the schematic). The cell (cells/vga.spice, rendered from
templates/vga.spice.j2 with the sizes of shovek/cells.py) is drawn at schematic level from the lvt nfet and
pfet of the kit only. Its bias still comes from a reference pin, and enable, sleep and the start-up boost
come with the bias block.

## How it works

Every current is mirrored from the reference pin iref, which takes 4 nA into a diode of nine nfet units,
so one unit carries h = 0.444 nA. The DAC is a row of those units on the same gate line. One unit always
feeds Iy, and groups of 2, 4, 8 and 16 units are steered onto Iy or to vdd by the gain bits, so no unit
is ever switched off.

The multiplier uses four translinear cells of the same drawing. Each cell has two halves, and each half
has a reference pfet and an output pfet that share a source node, with their wells on vdd. A local loop
holds the reference at its sink current: the reference's drain drives the gate of the half's supply pfet,
which feeds the shared source. The output device then carries a current that follows the exponential of
the gate difference.

- The x converter is biased at IB2 from nine DAC units per reference. Its two output branches are summed
  at in, one through an nfet fold mirror, so the loop through in forces Iin = 4 IB2 sinh(vx), where vx is
  the difference between in (on the Gx+ gates) and the Gx- line over n UT.
- The y converter runs the same loop around a cell biased at IBY = h, driven by a second DAC at the node
  ny. Its branches carry Y1 and Y2, with Y1 - Y2 = Iy and Y1 Y2 = (2 IBY)^2.
- The Y1 and Y2 output cells have their gates on in and Gx-, with output devices four times their
  references and each reference at Yj/2. Their outputs meet at out with opposite signs, through an nfet
  push-pull mirror, so Iout = (Y1 - Y2) Iin / IB2.
- The Y1 references' sinks return their current to a node yr, from which the main DAC and a Y2 copy take
  it out. Kirchhoff's law then fixes the sum of the Y1 references' currents at Y2 + Iy, whatever the sinks'
  mismatch.
- The Gx- line comes from a replica of one quad unit at 4 nA over one 0.42/20 pfet segment, which tracks
  the corner.

At code 0 the gain is the small difference of Y1 and Y2, and the block's smallest currents flow there. IB2
and Iy are therefore raised four times at code 0 (36 and 4 DAC units), which keeps the gain and speeds the
code-0 nodes ("VGA start-up study"). The x converter's supply pfet would carry four times its current there
too, and at ss_m20 it pulled the references' drains, which are the IB2 sinks' drains, down into the sinks'
triode region (the code-0 THD read 5.9%). So three more supply pfets of the same size are switched in
beside each one at code 0, through a pfet switch from vdd whose gate is the code-0 line's complement. Like
the sleep switch in series with a supply pfet, this switch sits near vdd, where an nfet would pass only
picoamps.

The Y1 cell's supply carries 2.5 Y1, which grows from about 4.5 nA at code 1 to 35 nA at code 15. A
supply pfet of one size cannot serve that span: sized for code 15 it leaves the references in triode at
the hot corners at the low codes, where its VSG collapses, and sized for code 1 it drives the Y1 sinks into
triode at ss_m20 and code 15. So the supply grows with the code. A 0.42/15 device is always on, and 0.42/20,
0.42/15 and 1.12/10 devices are switched in by g1, g2 and g3 through pfet switches from vdd, which keeps
the supply's current density within about two to one over the codes. The switches are 0.42/16 (0.84/16 for
g3, whose supply carries most of code 15's current), long enough that the off ones leak little at ff_85.

The y converter's half a carries IBY and Y2, which are small at every code, so its supply is eight 0.42/20
segments in series, whose VSG keeps the reference out of triode at the hot corners. Half b carries Y1 as
well, so it has one 0.42/20 segment and a 0.84/10 beside it switched in by g3. The Y2 cell's supply is two
0.42/20 segments. More segments would raise its reference's VSD further, but every segment's gate sits on
the reference's drain, which only Y2/2 drives, and code 0 then settles slowly (DR29).

IBY is h at codes 0 to 7 and four times larger at codes 8 to 15, steered in by g3. With IBY = h at every
code, Y2 fell to 0.06 nA at code 15, its references lost their drains at ff_85 and the Y2 cell's local loops
had no gain left there. Raising IBY moves the split of Y1 and Y2 but not their difference, so the gain
stays at the law. IBY is not changed below code 8, because a step of the code between 4 and 0 would then
re-settle the y converter at h (with IBY raised by g1 and g2 as well, `make startup-check` at commit
a6797eb read 124.9 us for that step at ss_m20).

The Y1 sum node yr is held by a self-cascode: the Y1 line's unit stands over a weak nfet on its own gate
(twelve 0.42/10 in series), so gy1m sits near UT ln(1 + S_unit/S_hold) above vss, and yr with it, at 134 to
235 mV over the corners and codes (benches/probes/vga_dac_copy.py, the drain of the DAC unit at yr). The
two-diode stack that this replaces held yr up to 300 mV at ss_m20 (the same probe on the netlist of commit
d4331e7) and left
the Y1 sinks no room at ss_m20 for the larger supply VSG that the hot corners need.

The DAC's units deliver Iy at yr, while the IB2 sinks draw from the x references' drains, 0.3 to 0.67 V.
The 2-over-8 unit chain copies about 4% more at the higher drain voltage at ff_85, which lowered the unity
code there by about 0.5 dB (DR26). Each IB2 and Y2 sink unit therefore works through a cascode nfet (1/0.5,
one per unit) on the line gc. The line comes from a replica: one unit's current, turned round by a pfet
mirror, feeds a cascode device that stands over a hold like the Y1 line's, so its source rc sits at the
self-cascode voltage, and every cascoded unit's drain sits there too, within about 30 mV of yr. No trim
device is drawn.

A 16/16 pfet MOS capacitor on ny slows the y loop. The y loop runs inside the y converter's local loop b,
and without the capacitor the two shared the y converter's small compensation: on the netlist before this
core (commit d4331e7) the loop bench read the y loop under 45 degrees at 57 of its 112 figures and loop b at
75, at codes 0 to 11.

Each local loop has a MOS capacitor from the reference's drain to vdd, 50 fF per nA of the reference's
current at the unity code, one value at every code. The loop bench (benches/loop.py) measures the phase
margin of the x loop, the y loop and the eight local loops at all 16 codes. It breaks the gates of all the
supply pfets of a half together (its own and the switched ones, every segment of a series chain), and it
stops before simulating if any gate in the cell other than the half's MOS capacitor is still on the
reference's drain. Its sweep ends at 10 MHz, five times the greatest gm/(2 pi Cgg) of any device in the translinear cells
(1.9 MHz, XX.XMSa at ss_m20 and code 8, from benches/probes/vga_device_ft.py at every corner). Above that
the loops have no gain left, while Tian's reading of the Y1 cell's loops through the switched supplies'
capacitances rose in proportion to frequency and crossed |T| = 1 again near 60 MHz at ss_85 and code 8.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.0 V supply and ground |
| iref | input | reference current, 4 nA into the pin's diode (the bias block will drive it) |
| g0, g1, g2, g3 | input | gain code, 1.0 V CMOS, g3 the most significant bit |
| in | input | signal current, held near the Gx- line by the x converter. The bandwidth figures are for an ideal current source at in. Capacitance that the source and its wiring add at in lowers the bandwidth, and with 3 pF added the bandwidth row fails at the 85 C corners (Input frequency and source). |
| out | output | signal current, class-AB push-pull, into a node held near vdd/2 |

## Sizes

| Part | Device | Drawn |
|---|---|---|
| DAC, IB2 and bias units | nfet | 5.1/2 over 5.1/8 (one chain per unit), h = 0.444 nA each |
| IB2 and Y2 sink cascodes, cascode replica | nfet | 1/0.5, one per unit, on the line gc |
| Y2 copy line | nfet | 1.27/2 over 1.27/8 |
| x converter quad | pfet | references 2 units, outputs 4 units, each unit two 4.375/20 fingers (175 um2) |
| Y1 cell quad | pfet | references 1 unit, outputs 4 units of the same 175 um2 |
| y converter, Y2 cell | pfet | 0.42/20 units, references 2 and 1, outputs 4 |
| supply pfets | pfet | x 0.42/10 (four at code 0); y converter half a eight 0.42/20 in series, half b 0.42/20 with 0.84/10 switched in by g3; Y2 two 0.42/20 in series; Y1 0.42/15 with 0.42/20, 0.42/15 and 1.12/10 switched in by g1, g2 and g3 |
| supply switches | pfet | 0.42/16, 0.84/16 for the Y1 cell's g3, 0.42/4 for the x converter's code-0 supplies |
| compensation | pfet MOS capacitor | x 4.95/4.95, Y1 3.59/3.59, y converter 1.65/1.65, Y2 1.36/1.36, ny 16/16 |
| Gx- generator | pfet | one quad unit over a 0.42/20 segment, fed by nine DAC units |
| fold and push-pull mirrors | nfet | four units each side |
| Y1 line hold, cascode replica hold | nfet | twelve 0.42/10 in series each |
| IBY sinks | nfet | one unit per half, three more steered in by g3 |
| cascode line feed | nfet, pfet | one unit into a 0.42/20 pfet mirror |
| steering, logic | nfet, pfet | 0.42/4 |

GATE_AREA_LINE

## Benches

Every bench is an ngspice deck in benches/ that feeds the cell from {vdd}, takes its reference current
from an ideal 4 nA source, drives in from an ideal current source and holds out at {vdd}/2 through a
voltage source whose current is the output. The gain is read as the real part of that current at 100 Hz,
taken as the log of its inverse, so a dead output voids the run by the division and a reversed one by the
log of a negative number.

| Bench | Deck | Analysis | Figures |
|---|---|---|---|
| ac | benches/ac.sp | AC at 100 Hz at all 16 codes, and a sweep from 10 Hz to 1 MHz at code 15 | gain_range_db (code 15 minus code 0), min_step_db, bw_khz |
| thd | benches/thd.sp | 1 kHz sine of peak 2 IB2 (32 nA at code 0, 8 nA otherwise) at all 16 codes, harmonics 1 to 9 of the period after half a period of settling, with a 4 us step ceiling read on a 2 us grid. Against two settling periods and a 2 us ceiling read on 1 us, no code's THD moved by more than 0.003 percentage points at any corner (ff_85, code 0), and a corner took 21.8 instead of 60.5 CPU seconds at ff_85 and 24.4 instead of 62.6 at ss_m20 | thd_pct (worst) and thd_code, with each code's THD and gain. The thd figures are for a 1 kHz input. The THD grows with frequency, and at 5 kHz it exceeds 2% at code 1 at every corner (Input frequency and source). |
| unity | benches/unity.sp | AC at 100 Hz at codes 4, 0 and 15 in one sample | gain_db (code 4), gain_range_db (code 15 minus code 0) |
| noise | benches/noise.sp | noise from 1 Hz to 10 kHz at code 15, input-referred to in | input_pa_rms |

The decks are checked on a stand-in cell of ideal elements with a set gain per code, a pole and a cubic
distortion (tests/test_vga_benches.py), and the bandwidth and THD figures once against hand calculations
on the drawn cell at tt_27 (tests/test_vga_hand.py). The THD of in's voltage at code 4 reads within 25%
of the asinh law's 0.94%. The bandwidth does not agree with either hand model. The in node's single pole,
4 IB2/(n UT) over its 3.8 pF, gives 13.9 kHz, and the loop with the fold mirror's pole gives 15.9 kHz,
against the bench's 22.8 kHz. The output cells follow in's voltage rather than the fed-back current, and
the local loops lag both halves of the x loop, so in's response is wider than the loop's. Both cases stay
in the tests as listed misses of the single-pole model in "shovek architecture" (Dynamics).

## Figures on the schematic

The table comes from `signoff sim signoff/vga.toml BENCH --schematic` for the ac, thd, noise and loop benches
at every corner, on the netlist of commit 48b9059. The gains are at 100 Hz, and the law gives -19.1, 0.0 and
+10.7 dB at codes 0, 4 and 15. The THD is the worst of the 16 codes, with its code, and each phase margin the
least of the 16 codes.

| Corner | Code 0 (dB) | Code 4 (dB) | Code 15 (dB) | gain_range (dB) | gain_monotonic (dB) | bandwidth (kHz) | thd (%, code) | input_noise (pA) | pm_x, pm_y, pm_local (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | -17.62 | -0.08 | +9.86 | 27.48 | 0.531 | 22.7 | 0.80 (1) | 21.1 | 58.4, 57.0, 54.5 |
| tt_m20 | -17.80 | -0.06 | +10.08 | 27.88 | 0.546 | 23.8 | 0.75 (1) | 19.4 | 59.8, 56.7, 54.5 |
| tt_85 | -17.81 | -0.07 | +9.92 | 27.73 | 0.529 | 20.5 | 0.89 (1) | 22.4 | 57.2, 56.8, 54.0 |
| ss_m20 | -17.71 | -0.06 | +9.97 | 27.68 | 0.519 | 24.1 | 0.75 (1) | 19.2 | 60.3, 57.5, 55.3 |
| ss_85 | -17.81 | -0.08 | +9.94 | 27.75 | 0.531 | 20.9 | 0.89 (1) | 22.2 | 57.7, 57.5, 54.6 |
| ff_m20 | -17.88 | -0.08 | +10.08 | 27.96 | 0.544 | 23.4 | 0.77 (1) | 19.6 | 58.8, 55.9, 53.8 |
| ff_85 | -17.88 | -0.02 | +9.90 | 27.78 | 0.529 | 19.9 | 1.04 (1) | 22.4 | 56.3, 56.3, 53.3 |
| Limit | | | | at least 24 | at least 0.01 | at least 10 | at most 2 | stretch | at least 45 |

Every row holds at every corner and every code. The thd figures are for a 1 kHz input. The THD grows with
frequency, and at 5 kHz it exceeds 2% at code 1 at every corner. The bandwidth figures are for an ideal
current source at in. Capacitance that the source and its wiring add at in lowers the bandwidth, and with 3 pF
added the bandwidth row fails at the 85 C corners ("Input frequency and source" below). The unity code sits
within 0.08 dB of 0 dB at every corner, against 1.44 dB under it at ff_85 before this core. The loop bench's
thd_gx_shift row reads 0.91% at worst at ff_85 (codes 0 and 15 with Gx- moved by -30, 0 and +30 mV). Code 0
reads 1.2 to 1.5 dB above the law and code 15 0.7 to 0.9 dB under it. This is the bend of the law that "shovek
architecture" (Core) expects from the spread of current densities over the codes, and it leaves the range
above 27.4 dB. Code 1 is the THD's worst code at every corner (0.75 to 1.04%), ahead of codes 0 and 2.

## Input frequency and source

benches/probes/vga_in_source.py runs the thd bench at 1, 5 and 10 kHz, with its settling, step ceiling and
reading grid scaled with the period, and the ac bench with a capacitor and 1 GOhm added from in to vss, as a
source and its wiring would add them. The tables come from `python benches/probes/vga_in_source.py
--workers 6` on the netlist of commit 48b9059 (37 CPU minutes). Its 1 kHz column and its 0 pF column repeat
the thd and bandwidth figures above (ff_85 reads 19.8 kHz with the 1 GOhm, against 19.9 kHz without it).
At 5 kHz, code 1 and tt_27 the probe's deck reads 3.030%, and the loop bench's own transient and Fourier
reading (two periods of settling, two read) 3.027% (tests/test_in_source.py).

THD (%) at codes 0 and 1 and the worst code, with the input peak of the thd bench:

| Corner | 1 kHz: code 0, code 1, worst (code) | 5 kHz: code 0, code 1, worst (code) | 10 kHz: code 0, code 1, worst (code) |
|---|---|---|---|
| tt_27 | 0.63, 0.80, 0.80 (1) | 1.98, 3.03, 3.03 (1) | 3.62, 5.26, 5.26 (1) |
| tt_m20 | 0.54, 0.75, 0.75 (1) | 2.05, 3.06, 3.06 (1) | 3.69, 5.31, 5.31 (1) |
| tt_85 | 0.71, 0.89, 0.89 (1) | 2.00, 3.25, 3.25 (1) | 3.68, 5.46, 5.46 (1) |
| ss_m20 | 0.53, 0.75, 0.75 (1) | 2.07, 3.17, 3.17 (1) | 3.73, 5.56, 5.56 (1) |
| ss_85 | 0.68, 0.89, 0.89 (1) | 2.00, 3.37, 3.37 (1) | 3.70, 5.69, 5.69 (1) |
| ff_m20 | 0.58, 0.77, 0.77 (1) | 2.09, 2.93, 2.93 (1) | 3.69, 4.98, 4.98 (1) |
| ff_85 | 0.73, 1.04, 1.04 (1) | 2.44, 3.99, 3.99 (1) | 4.17, 6.13, 6.13 (1) |

Bandwidth (kHz) at code 15 with capacitance and 1 GOhm added at in:

| Corner | 0 pF | 1 pF | 2 pF | 3 pF |
|---|---|---|---|---|
| tt_27 | 22.7 | 16.9 | 13.1 | 10.6 |
| tt_m20 | 23.8 | 17.6 | 13.6 | 10.9 |
| tt_85 | 20.5 | 15.3 | 11.9 | 9.6 |
| ss_m20 | 24.1 | 17.8 | 13.7 | 11.0 |
| ss_85 | 20.9 | 15.6 | 12.1 | 9.8 |
| ff_m20 | 23.4 | 17.4 | 13.5 | 10.8 |
| ff_85 | 19.8 | 14.9 | 11.6 | 9.4 |

The specification's thd row names no frequency, and the thd bench reads it at 1 kHz only. At 5 kHz code 1
reads 2.93 to 3.99%, and code 0 2.0 to 2.4%. With 2 pF added at in the bandwidth stays above 11.6 kHz at
every corner, and with 3 pF it falls under the row's 10 kHz at tt_85, ss_85 and ff_85.

## Translinear bench

`make translinear` (shovek/translinear.py) takes the four quads' kit devices at the netlist's sizes and
runs them at the current densities of codes 0, 4 and 15. Ideal local loops hold each reference at its sink
current, every drain sits at the level of the netlist's own operating point, and an ideal x loop forces
Ia - Ib to the input current. The bench holds the unity code within 0.2 dB of the law and the range from
code 0 to code 15 above 25 dB. The table comes from one run at every corner on the netlist of commit
48b9059.

| Corner | Code 0 (dB) | Code 4 (dB) | Code 15 (dB) | Range (dB) | Least reference VSD (mV) | Holds |
|---|---|---|---|---|---|---|
| tt_27 | -17.577 | -0.014 | +9.965 | 27.54 | 229 (y2a at code 4) | pass |
| tt_m20 | -17.827 | -0.045 | +10.128 | 27.95 | 343 (y2a at code 4) | pass |
| tt_85 | -17.690 | +0.035 | +10.061 | 27.75 | 103 (y2a at code 4) | pass |
| ss_m20 | -17.791 | -0.082 | +10.060 | 27.85 | 445 (y2b at code 4) | pass |
| ss_85 | -17.763 | -0.008 | +10.043 | 27.81 | 214 (y2a at code 4) | pass |
| ff_m20 | -17.852 | -0.009 | +10.183 | 28.04 | 241 (y2a at code 4) | pass |
| ff_85 | -17.538 | +0.097 | +10.094 | 27.63 | 32 (y2a at code 4) | pass |

Every corner holds, ff_85 included, where the core before this one read +0.431 dB at code 4. The tests run
the bench at tt_27 only (tests/test_translinear.py), against the law's 0 dB at code 4 and its 29.83 dB
range.

## Mismatch

The unity bench runs 40 fixed-seed samples at every corner, each at codes 4, 0 and 15, and the
unity_gain_spread and gain_range_mismatch rows judge mean minus and plus 3 sigma of the same samples.
`make mc` runs it through `signoff sim` (`RUNS=N` for another count), then `python -m shovek.mismatch`,
which writes the tables and the histograms (vga_mismatch.png). The tables below and the histograms come
from `make mc WORKERS=6` with 40 samples on the netlist of commit 48b9059.

Unity gain (unity.gain_db), with unity_gain_spread's mean minus and plus 3 sigma:

| Corner | Samples | Mean (dB) | Sigma (dB) | Least | Greatest | unity_gain_spread |
|---|---|---|---|---|---|---|
| tt_27 | 40 | -0.000 | 0.178 | -0.459 | +0.478 | -0.534, +0.533 |
| tt_m20 | 40 | +0.035 | 0.203 | -0.464 | +0.603 | -0.574, +0.645 |
| tt_85 | 40 | -0.001 | 0.157 | -0.410 | +0.396 | -0.470, +0.469 |
| ss_m20 | 40 | +0.035 | 0.205 | -0.467 | +0.613 | -0.581, +0.650 |
| ss_85 | 40 | -0.005 | 0.158 | -0.420 | +0.404 | -0.479, +0.468 |
| ff_m20 | 40 | +0.014 | 0.201 | -0.483 | +0.571 | -0.590, +0.618 |
| ff_85 | 40 | +0.044 | 0.158 | -0.365 | +0.448 | -0.430, +0.519 |

Gain range (unity.gain_range_db), with gain_range_mismatch's mean minus and plus 3 sigma:

| Corner | Samples | Mean (dB) | Sigma (dB) | Least | Greatest | gain_range_mismatch |
|---|---|---|---|---|---|---|
| tt_27 | 40 | +27.455 | 0.147 | +27.183 | +27.817 | +27.015, +27.895 |
| tt_m20 | 40 | +27.856 | 0.168 | +27.526 | +28.312 | +27.353, +28.358 |
| tt_85 | 40 | +27.699 | 0.130 | +27.460 | +27.989 | +27.309, +28.090 |
| ss_m20 | 40 | +27.658 | 0.170 | +27.323 | +28.129 | +27.147, +28.169 |
| ss_85 | 40 | +27.729 | 0.130 | +27.488 | +28.020 | +27.339, +28.118 |
| ff_m20 | 40 | +27.937 | 0.168 | +27.607 | +28.390 | +27.433, +28.440 |
| ff_85 | 40 | +27.754 | 0.148 | +27.487 | +28.079 | +27.310, +28.198 |

![Histograms of the unity gain and the gain range over the samples](vga_mismatch.png)

The unity code's mean now sits within 0.05 dB of 0 dB at every corner, and its 3 sigma span stays inside
-0.59 and +0.65 dB, which leaves 0.35 dB of the row's 1 dB. The unity gain's sigma is 0.16 to 0.21 dB. The
nfet mirror unit's short top device set much of it. In the 40 samples of benches/probes/unit_top_length.py
at ss_m20 the sigma was 0.357 dB with a 0.5 um top and 0.229 dB with the 2 um top, which the sizer's chain
formula does not predict.

## pfet supply switches

Two sets of switches connect supply pfets near vdd. The x converter's code-0 switches (XX.XMZa and XX.XMZb,
gate z0b) are 0.42/4. The bit switches of the Y1 cell (XO1.XMWa1 to XO1.XMWb3, gates g1b to g3b) are 0.42/16,
and 0.84/16 on g3b, and the y converter's half b has one more (XY.XMWb3, gate g3b) of 0.42/16. They are pfets
from vdd, like the sleep switch of DR23, because an on switch must pass current with its drain at 0.989 to
0.995 V, where an nfet with its gate at vdd would pass only picoamps. Their drains sit at 0.82 to 0.86 V when
off. An off switch passes the current of its pfet at VSG = 0 into the supply pfets behind it, and those pass
it on to the half's source node beside the always-on supply pfet.

benches/probes/pfet_switch_leak.py (make probes) finds every such switch in the rendered netlist and reads
its state at a code from its gate voltage. A switch drawn as a series stack on one gate (the chain of the
device macros, such as XMWa1_1 over XMWa1_2) is taken as one switch, named by its stem (XO1.XMWa1). The probe
prints the off current (@m[id] of the device, or of the stack's device whose drain feeds the supply pfets)
and the gain error. The gain error is the committed netlist's gain at 100 Hz, taken as the unity bench takes
it, minus the gain of a copy without the off switch. In the copy the switch, or its whole stack, is replaced
by a 0 V tie from its drain to the half's source node, so the supply pfets behind it carry nothing. A
floating drain would instead settle where junction leakage and ngspice's gmin balance, which at tt_27 is of
the order of the off current itself. The decoder's own pfets are left out, because their drains only drive
gates. Its output on the netlist as committed (`python benches/probes/pfet_switch_leak.py`, 8 min 1 s on one
core):

| Corner | Switch | Gate | Code 0 | Drain (V) | Off current (pA) | Gain error (dB) | Code 4 | Drain (V) | Off current (pA) | Gain error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_85 | XX.XMZa | z0b | on | 0.991 |  |  | off | 0.846 | 184 | +1.65e-03 |
| ff_85 | XX.XMZb | z0b | on | 0.991 |  |  | off | 0.847 | 184 | +5.68e-04 |
| ff_85 | XY.XMWb3 | g3b | off | 0.849 | 37.4 | -1.49e-05 | off | 0.847 | 37.4 | +8.72e-06 |
| ff_85 | XO1.XMWa1 | g1b | off | 0.829 | 37.5 | -4.60e-03 | off | 0.851 | 37.4 | -9.80e-04 |
| ff_85 | XO1.XMWa2 | g2b | off | 0.827 | 37.5 | -4.59e-03 | on | 0.995 |  |  |
| ff_85 | XO1.XMWa3 | g3b | off | 0.823 | 61.1 | -7.40e-03 | off | 0.847 | 60.9 | -1.59e-03 |
| ff_85 | XO1.XMWb1 | g1b | off | 0.829 | 37.5 | -2.31e-03 | off | 0.852 | 37.4 | -4.69e-04 |
| ff_85 | XO1.XMWb2 | g2b | off | 0.827 | 37.5 | -2.30e-03 | on | 0.994 |  |  |
| ff_85 | XO1.XMWb3 | g3b | off | 0.824 | 61.1 | -3.73e-03 | off | 0.849 | 60.8 | -7.60e-04 |
| ff_85 | every off switch | | 7 off |  | 310 | -2.42e-02 | 7 off |  | 602 | -1.54e-03 |
| tt_27 | XX.XMZa | z0b | on | 0.990 |  |  | off | 0.842 | 0.439 | -5.56e-07 |
| tt_27 | XX.XMZb | z0b | on | 0.989 |  |  | off | 0.842 | 0.439 | -7.11e-07 |
| tt_27 | XY.XMWb3 | g3b | off | 0.862 | 0.0896 | -3.93e-06 | off | 0.862 | 0.0896 | -3.59e-08 |
| tt_27 | XO1.XMWa1 | g1b | off | 0.819 | 0.0903 | -7.35e-06 | off | 0.843 | 0.0899 | -6.21e-07 |
| tt_27 | XO1.XMWa2 | g2b | off | 0.819 | 0.0903 | -7.55e-06 | on | 0.994 |  |  |
| tt_27 | XO1.XMWa3 | g3b | off | 0.819 | 0.201 | -1.65e-06 | off | 0.843 | 0.2 | -6.63e-07 |
| tt_27 | XO1.XMWb1 | g1b | off | 0.819 | 0.0903 | -6.74e-06 | off | 0.844 | 0.0899 | -2.24e-07 |
| tt_27 | XO1.XMWb2 | g2b | off | 0.819 | 0.0903 | -6.68e-06 | on | 0.994 |  |  |
| tt_27 | XO1.XMWb3 | g3b | off | 0.819 | 0.201 | -6.83e-06 | off | 0.844 | 0.2 | -3.43e-07 |
| tt_27 | every off switch | | 7 off |  | 0.852 | -1.22e-05 | 7 off |  | 1.55 | -2.48e-06 |

At ff_85 each 0.42/16 bit switch passes 37.5 pA when off, each 0.84/16 61 pA and each 0.42/4 code-0 switch
184 pA. The seven switches that are off at code 0 lower its gain by 0.024 dB. At code 4 the four Y1
switches lower it by 0.0038 dB and the two x converter switches raise it by 0.0022 dB, so together they
lower it by 0.0015 dB. Code 1, where all nine are off, loses 0.056 dB at ff_85 (`--corners ff_85 --codes 1`,
2 min 14 s on one core). Half a's switches weigh twice half b's, and the y converter's switch weighs
2.3e-4 dB or less at every code run. At tt_27 a 0.42/16 switch passes 0.09 pA and every error is under
2e-5 dB, at the solver's resolution.

The bit switches were drawn twice before. The table gives each drawing's off currents at ff_85 and the gain
errors of every off switch together there:

| Bit switches | Off current (pA) | Code 0 (dB) | Code 4 (dB) | Code 1 (dB) |
|---|---|---|---|---|
| one 0.42/4 each, on the core before the redraw | 180 to 184 | -0.43 | -0.095 | -0.54 |
| two 0.42/4 in series each | 95.7 to 97.0 | -0.0545 | -0.0055 | -0.129 |
| 0.42/16, and 0.84/16 on the Y1 cell's g3b, as drawn | 37.4 to 61.1 | -0.0242 | -0.0015 | -0.0556 |

The last two rows come from the same probe on two netlists that differ only in the bit switches. The
stacked one is the committed netlist rendered again with each bit switch set to
`{"w": 0.42, "l": 4, "count": 2}`, as the core was drawn at 845087b, and the probe ran on it with
`--netlist`. A stack of two 0.42/4 halves the off current of one, and one 0.42/16 cuts it by nearly five.
The first row's core was redrawn since, and a Y1 switch's error per picoamp of off current at code 0 fell
from 5.2e-4 to 1.3e-4 dB with it. Of the eightfold drop at code 0 from the first row to the second, the core
therefore accounts for about four and the stack for about two.

Note that @m[id] is the channel current alone. The drain junction adds its own leakage, which a deck of the
0.42/16 switch alone at the same terminal voltages reads as 0.010 pA at tt_27, 11% of the channel current
(tests/test_switch_leak.py, which lists that case as a miss). At ff_85 that deck and the probe agree within
0.1%, for the single switch and for the stack.

## Headroom and DAC copy probes

Two probes read the operating point of the rendered netlist at every code and corner. Both find what they
measure in the flattened netlist (shovek/headroom.py), so devices added to the core are picked up without a
list of node names.

benches/probes/vga_headroom.py takes as references the MR devices of the cells vga_x, vga_y, vga_y1 and
vga_y2, one for each half, and follows the nfets below each reference's drain down to vss. Devices in
series whose joining net touches nothing else form a stack, cut where the gate changes, so a 2-over-8 unit
is one sink and its cascode another. For each code and corner it prints every reference's VSD, in bold under
2 UT at the corner's temperature, every sink's VDS from its top drain to its bottom source, in bold under
4 UT, and the gain's error against the law from a DC step of 0.8 nA at in. A steered group sent to vdd reads
off, and a stack whose gate sits within a tenth of vdd of vdd reads switch, because the steering switches
are meant to sit in triode. The least VDS of the devices at each level of every sink is printed without a
flag, since the lower device of a unit sits at 22 to 43 mV by design. `--codes`, `--corners` and `--set`
(a variant of the sizes) narrow or change the run.

On the netlist of commit 48b9059 (`python benches/probes/vga_headroom.py`, 2 min 25 s on six cores) no sink
is flagged at any code or corner, the least sink VDS being 104 mV at ss_m20 (4.8 UT, an IBY group at code
8). Every reference keeps at least 2 UT except in the Y2 cell at codes 3 to 7 at ff_85 (42 mV at code 3
down to 17 mV at code 7) and at code 7 at tt_85 (50 mV), and the y converter's half a at code 7 at ff_85
(59 mV). These are the codes where Y2 is smallest while IBY is still h. Their effect on the gain is under
0.05 dB: with IBY raised by g1 and g2 as well, which keeps every one of them above 119 mV (`--set
'{"iby_bits": [0, 1, 1, 2]}' --corners ff_85 tt_85 --codes 3 4 5 6 7`), the gain errors at those codes
moved by 0.00 to 0.05 dB. Their THD is 0.29 to 0.33% at ff_85 (the thd bench). The probe prints 13 flags,
all of them these references. The netlist's gate area is 14,768 um2 (W L over every device, printed by the
same probe), under the area stretch row's 20,000 um2 before wiring.

benches/probes/vga_dac_copy.py takes the DAC gate line to be the net that gates the most nfets (iref, and
`--line` names another). Its groups are the chains on that line, gathered by the drain at the top of their
stacks, so a unit under a cascode counts in its sink's group, and the first group is the line's own diode.
For each group it prints the drain voltage of its chains and of their bottom devices, and the copy ratio,
the group's current per unit over the diode's, both read as @m[id] of the bottom devices. On the same
netlist (`python benches/probes/vga_dac_copy.py`, 1 min 46 s on six cores) the groups at code 4 read:

| Corner | DAC unit at yr: drain (mV), copy ratio | IB2 group of half a: drain (mV), copy ratio |
|---|---|---|
| tt_27 | 170, 0.9932 | 147, 0.9896 |
| ss_m20 | 159, 0.9789 | 118, 0.9697 |
| ff_85 | 186, 1.0072 | 185, 1.0071 |

Before the cascodes, the IB2 groups at ff_85 sat at 541 to 666 mV and copied 1.032 to 1.039, against 0.981
to 1.001 for the groups at yr (the same probe on the netlist of commit d4331e7). At ss_m20 the cascodes'
short devices hold the IB2 groups about 40 mV under yr, and they copy 0.9% less than the DAC there.

## Start-up check

The core must not trade its start-up away, so every change to it is run through three cases of the start-up
study ("VGA start-up study", The study bench) on the drawn arrangement, with the study's ideal switches and
its ideal pre-charge of the large nodes. `make startup-check` runs them one after the other and fails when a
case misses enable_settle or does not run to the end.

| Case | Corner | At the edge |
|---|---|---|
| cold, code 0 | ss_m20 and tt_85 | every node starts from the all-off operating point, the reference is boosted and released in steps, and the large nodes are pre-charged during the boost |
| step_4_0 | ss_m20 | the block is awake and settled at code 4 with the code-0 test current already at in, and the bits switch to code 0 |

The step case has no boost and no pre-charge. Both belong to the enable edge, and a code change finds every
node near its operating point already. Its pre-charge switches stay open, and their far ends are tied to vss.

Each case is read as in the study. The gain is the difference of the +IB2 and -IB2 runs over 2 IB2, and it
has settled when it stays within 1% of its final value. The study takes the last sample of the 400 us record
as the final value. The check reads the gain a second time against the gain of the awake operating point
(two operating points at +IB2 and -IB2), because a slow tail can leave the record's end short of it. A case
passes when both readings are inside the limit.

### Pre-charge of the redrawn core

The redrawn core adds one large bias line. The cascode line gc carries the gates of the 72 IB2 sink cascodes,
the two Y2 sink cascodes, its own cascode and its hold. It is fed with one unit's current through
a pfet mirror whose gate is kp, and it is pulled to vss in sleep. Both were added to the pre-charged nodes.
The trials below were run with `python -m shovek.startup_check --set '{"study_precharge": [...]}' --only 0
--only 1` on the core of commit 0aa0594, before the check had its operating-point reading. Every trial
pre-charges the study's earlier list as well. A run with `--only` leaves cases out, so it prints its table
and fails.

| Also pre-charged | ss_m20, code 0 cold (us) | tt_85, code 0 cold (us) |
|---|---|---|
| nothing | not settled, 14.2% off at the end and the gain 1.14 at 100 us | not settled, 1.17% off at the end |
| gc | 105.3 | 52.2 |
| gc and rc (the hold's top node) | 105.9 | 52.2 |
| gc, rc and kp | 90.3 | 53.2 |
| gc and kp, as drawn | 89.9 | 53.1 |
| gc, rc, kp and the five inner nodes of the hold | 88.4 | not run |

Without gc the IB2 sinks' cascodes start from their sleep state, and the code-0 gain does not settle inside
the record at either corner. Pre-charging the mirror's gate kp as well gives gc its feed current from the
release on, which takes 15 us off the ss_m20 case. The hold's own nodes change the result by less than 2 us, so they are left out.
The new series segments of the supplies add only inner nodes of their chains, and ny, which now carries a
MOS capacitor, was pre-charged already.

### Figures

The table is printed by `make startup-check` on the netlist of commit 48b9059. The step case is held to the
same 100 us as the enable edge. The wall time is that of each case on one core, with the operating points
and the three transient runs.

| Corner | Case | Code | Final gain | Settled (us) | Operating-point gain | Settled to it (us) | Within limit | Wall time (s) |
|---|---|---|---|---|---|---|---|---|
| ss_m20 | cold | 0 | 0.1304 | 61.0 | 0.1302 | 68.6 | yes | 51.9 |
| tt_85 | cold | 0 | 0.1291 | 56.1 | 0.1291 | 56.2 | yes | 47.5 |
| ss_m20 | step_4_0 | 0 | 0.1302 | 71.1 | 0.1302 | 71.2 | yes | 44.6 |

Two changes brought the core there from the first redrawn form. On the core of commit a6797eb, where IBY
also rose with g1 and g2 and the cascodes were 2/2, the same cases read 89.8, 53.0 and 124.9 us by the last
sample and 99.8, 53.0 and 125.3 us against the operating point (commit 70670d9). IBY was two units at code 4
and one at code 0 there, so at the step the y converter's references lost half their sink current. With
IBY fixed at one unit (`--set '{"iby_bits": [0, 0, 0, 0]}' --only 2`) the step settled in 69.4 us, and with
half a's supply on one segment (`--set '{"y.supply.count": {"a": 1, "b": 1}}' --only 2`) in 103.7 us, so
IBY now changes only with g3. The slow tail of the ss_m20 cold case was the cascode line gc recovering
after the pre-charge's release: its 75 gates of 2/2 (300 um2) were fed by one unit's current. Cascodes of
1/0.5 put an eighth of that gate on the line. With them, and with IBY changed as above (which leaves code 0
alone), the case settled in 61.0 us.

With the Y2 supply back to one segment the cold ss_m20 case read 111.2 and 125.2 us on the core of commit
a6797eb (`--set '{"y2.supply.count": 1}' --only 0`), slower than the two segments drawn there. On the core
of commit 48b9059 the same run (`python -m shovek.startup_check --set '{"y2.supply": {"w": 0.42, "l": 20}}'
--only 0`, from the start-up study's rerun) read 46.6 and 45.9 us against the drawn 61.0 and 68.6 us, so
the second segment now costs about 15 us there (DR29). It stays, because with one segment the Y2
references sit 49 mV from their drains at ff_85 and code 0, under 2 UT (`python
benches/probes/vga_headroom.py --set '{"y2.supply": {"w": 0.42, "l": 20}}' --corners ff_85 --codes 0`).

## Crossings

The specification lists seven corners, but its processes and temperatures also cross in ways it does not
name. signoff/vga_crossings.toml adds six of them to the specification's corners and runs the ac, thd and
unity benches there. These are the skewed process corners sf and fs at -20 and 85 C, and ss_m20 and ff_85
with the supply at 0.95 V. The specification states a supply of 1.0 V only, so the two 0.95 V corners are a
study beyond it rather than a check of a row. The specification's unity_gain_spread row and our
gain_range_mismatch row name the seven corners, so the configuration holds their figures at the crossings
with rows of its own. CI does not run it.

The table comes from one run of each bench on the schematic at commit 494576b, whose netlist is that of
commit 060e799:

    signoff sim signoff/vga_crossings.toml ac --schematic --corner sf_m20,sf_85,fs_m20,fs_85,ss_m20_0v95,ff_85_0v95 --samples 0 -j 2
    signoff sim signoff/vga_crossings.toml thd --schematic --corner sf_m20,sf_85,fs_m20,fs_85,ss_m20_0v95,ff_85_0v95 --samples 0 -j 2
    signoff sim signoff/vga_crossings.toml unity --schematic --corner sf_m20,sf_85,fs_m20,fs_85,ss_m20_0v95,ff_85_0v95 --samples 40 -j 2

The ac and thd runs need `--samples 0`, because with `--samples 40` the sign-off command ran 40 mismatch
samples of those benches as well. The gains are at 100 Hz from the ac bench, the THD is the worst of the 16
codes with its code, and the last two columns give mean minus and plus 3 sigma of the unity gain and mean
minus 3 sigma of the gain range over 40 fixed-seed samples.

| Crossing | Code 0 (dB) | Code 4 (dB) | Code 15 (dB) | gain_range (dB) | gain_monotonic (dB) | bandwidth (kHz) | thd (%, code) | unity_gain_spread (dB) | gain_range_mismatch (dB) |
|---|---|---|---|---|---|---|---|---|---|
| sf_m20 | -17.73 | -0.15 | +9.43 | 27.17 | 0.372 | 24.4 | 1.91 (15) | -0.663, +0.545 | 26.52 |
| sf_85 | -17.85 | -0.09 | +9.92 | 27.77 | 0.531 | 21.0 | 0.90 (1) | -0.493, +0.452 | 27.35 |
| fs_m20 | -17.89 | -0.05 | +10.13 | 28.02 | 0.541 | 23.1 | 0.75 (1) | -0.572, +0.661 | 27.48 |
| fs_85 | -19.09 | -0.39 | +10.05 | 29.14 | 0.555 | 18.9 | 2.24 (1) | -0.896, +0.284 | 28.36 |
| ss_m20_0v95 | -17.80 | -0.20 | +8.75 | 26.54 | 0.111 | 24.1 | 3.07 (15) | -0.728, +0.506 | 25.59 |
| ff_85_0v95 | -17.89 | -0.03 | +9.90 | 27.79 | 0.529 | 19.8 | 1.06 (1) | -0.434, +0.515 | 27.32 |
| Limit | | | | at least 24 | at least 0.01 | at least 10 | at most 2 | within -1 and +1 | at least 24 |

The thd row misses at fs_85, at 2.24% at code 1, with codes 0 and 2 at 1.79% and 1.49%. fs_85 also moves the
unity code to -0.39 dB without mismatch, so mean minus 3 sigma of the unity gain comes to -0.896 dB, 0.10 dB
inside the row. At ss_m20 with 0.95 V the top codes compress. Code 15 sits 1.2 dB under its ss_m20 value at
1.0 V, the step from code 14 to 15 is 0.111 dB, and the THD climbs from code 7 upward to 3.07% at code 15
(codes 12 to 15 are over 2%). sf_m20 shows the same rise at 1.0 V and ends at 1.91% at code 15. We have
not probed which device causes it. Every other row holds at every crossing.

The sign-off pending list takes no row for this configuration, because the locked list covers only the
names vga, gm and fit, and `signoff lock` fails on a new name unless the row is a fault of the sign-off
command itself. The fs_85 miss therefore stands here and under Open items.

## Attempts

The core before this one missed the unity row at ff_85 (mean -1.45 dB), the code-0 THD there (2.29%) and the
y converter's loop margins, and its earlier attempts on the Y1 supply, a Y1 level shift and the Gx-
generator are in the history of this note. This core started from the arrangement that "Design review of
the VGA plan" (Probe after the fourth review) found, took the cascodes of DR26 in place of its trim finger,
and changed what the benches then showed:

| Step | What the benches showed | Kept |
|---|---|---|
| review arrangement with cascodes, no trim (commit 122a577) | unity code within -0.03 to -0.11 dB at every corner, unity_gain_spread and thd met; the Y2 cell's local loops had \|T\| under 1 at 0.1 Hz at ff_85 and codes 8 to 15 (loop bench at 1e75cdd) | yes |
| IBY raised with g1, g2 and g3 (845087b) | every reference at least 119 mV at ff_85 and tt_85, codes 3 to 7 (headroom probe with `--set '{"iby_bits": [0, 1, 1, 2]}'` on 48b9059); with the y converter's half b on two segments and no g3 supply, the IBY sink below it falls to 13 mV at ss_m20 and code 15 (headroom probe with `--set '{"y.supply": {"w": 0.42, "l": 20, "count": {"a": 8, "b": 2}}, "y.bit_supply": []}' --corners ss_m20 --codes 8 15` on 48b9059) | IBY with g3 only, half b on one segment with a 0.84/10 on g3 |
| bit switches two 0.42/4 in series (845087b) | Tian's reading crossed \|T\| = 1 again near 300 MHz in the Y1 cell's loops at ss_85 (loop bench at 845087b, swept to 1 GHz) | no, single 0.42/16 |
| the Y1 cell's g3 switch 0.42/16 (712c967) | THD 1.84% at ss_m20 and code 15 (thd bench at 712c967) | no, 0.84/16 |
| IBY raised with g1 and g2 as well (a6797eb) | the step from code 4 to 0 at ss_m20 took 124.9 us (start-up check) | no |
| Y2 supply of six segments, as in the review's arrangement | the Y2 references gain 19 to 58 mV at ff_85 at codes 3, 4 and 7 (headroom probe with `--set '{"y2.supply": {"w": 0.42, "l": 20, "count": 6}}' --corners ff_85 --codes 3 4 7`), and DR29 found code 0 settling in 168 us | no, two segments |

A third IBY arrangement was also run with the start-up check: one more IBY unit at code 0, so that IBY is 2 h
at codes 0 and 4 and the step leaves it alone. Both ss_m20 cases settled more slowly than without it, because
the code-0 gain is then the difference of larger Y1 and Y2. The template no longer draws that unit.

## Open items

The Y2 cell's references sit under 2 UT at codes 3 to 7 at ff_85 and at code 7 at tt_85, and the y
converter's half a at code 7 at ff_85 (Headroom and DAC copy probes), with the gain moved by 0.05 dB at most
and the THD under 0.34% there. Every row of the specification that the benches measure holds on the
schematic at every code and at the seven corners it lists. At the crossings that it does not list, the thd
row misses at fs_85 (2.24% at code 1), and at ss_m20 with the supply at 0.95 V it reads 3.07% at code 15
(Crossings). Those two stand here only, because the pending list takes no row of the crossings'
configuration. The enable row waits for the bias block, and the start-up study's wake cases and drift
figures belong to an earlier netlist. Every open row of the specification stands on signoff/pending.
