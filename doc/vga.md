# VGA

The VGA is a current-mode variable-gain amplifier for duty-cycled biopotential channels. A class-AB
four-quadrant translinear multiplier computes Iout = Iin Iy / IB2, and a 4-bit current DAC sets
Iy = (2c + 1) h for code c, with IB2 = 9 h, so the gain is (2c + 1)/9. Code 4 is the unity code, and the
law spans -19.1 dB at code 0 to +10.7 dB at code 15. The cell (cells/vga.spice, rendered from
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

The Y1 cell's supply pfet carries 2.5 Y1, which grows from about 10 nA at code 4 to 35 nA at code 15. One
square device kept the Y1 sinks out of triode at ss_m20 and code 15 but left the references in triode at
the hot corners, so the supply now grows with the code. A 1.68/10 device is always on, and 0.84/10, 1.68/10
and 6.72/10 devices are switched in by g1, g2 and g3 through 0.42/4 pfet switches (a wider switch leaked
enough at ff_85 to spoil the low codes). Four more units of the Y1 sum's lower diode are switched in by g3,
which lowers yr and gives the Y1 sinks room at codes 8 to 15. The loop bench breaks the gates of all the
supply pfets of a half together (its own and the switched ones, with each segment of a supply drawn as a
series chain), and it stops before simulating if any gate in the cell other than the half's MOS capacitor
is still on the reference's drain.

Each local loop has a MOS capacitor from the reference's drain to vdd, 50 fF per nA of the reference's
current at the unity code, one value at every code. The loop bench (benches/loop.py) measures the phase
margin of the x loop, the y loop and the eight local loops at all 16 codes.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.0 V supply and ground |
| iref | input | reference current, 4 nA into the pin's diode (the bias block will drive it) |
| g0, g1, g2, g3 | input | gain code, 1.0 V CMOS, g3 the most significant bit |
| in | input | signal current, held near the Gx- line by the x converter |
| out | output | signal current, class-AB push-pull, into a node held near vdd/2 |

## Sizes

| Part | Device | Drawn |
|---|---|---|
| DAC, IB2 and bias units | nfet | 5.1/2 over 5.1/8 (one chain per unit), h = 0.444 nA each |
| Y2 copy line | nfet | 1.27/2 over 1.27/8 |
| x converter quad | pfet | references 2 units, outputs 4 units, each unit two 4.375/20 fingers (175 um2) |
| Y1 cell quad | pfet | references 1 unit, outputs 4 units of the same 175 um2 |
| y converter, Y2 cell | pfet | 0.42/20 units, references 2 and 1, outputs 4 |
| supply pfets | pfet | x 0.42/10 (four at code 0), y converter and Y2 0.42/20, Y1 1.68/10 with 0.84/10, 1.68/10 and 6.72/10 switched in by g1, g2 and g3 |
| compensation | pfet MOS capacitor | x 4.95/4.95, Y1 3.59/3.59, y converter 1.65/1.65, Y2 1.36/1.36 |
| Gx- generator | pfet | one quad unit over a 0.42/20 segment, fed by nine DAC units |
| fold and push-pull mirrors | nfet | four units each side |
| Y1 sum diode | nfet | four units, four more switched in by g3 |
| steering, supply switches, logic | nfet, pfet | 0.42/4 |

The gate area of the netlist is 14,422 um2 (benches/probes/vga_headroom.py), under the area stretch row's 20,000 um2 before wiring.

## Benches

Every bench is an ngspice deck in benches/ that feeds the cell from {vdd}, takes its reference current
from an ideal 4 nA source, drives in from an ideal current source and holds out at {vdd}/2 through a
voltage source whose current is the output. The gain is read as the real part of that current at 100 Hz,
taken as the log of its inverse, so a dead output voids the run by the division and a reversed one by the
log of a negative number.

| Bench | Deck | Analysis | Figures |
|---|---|---|---|
| ac | benches/ac.sp | AC at 100 Hz at all 16 codes, and a sweep from 10 Hz to 1 MHz at code 15 | gain_range_db (code 15 minus code 0), min_step_db, bw_khz |
| thd | benches/thd.sp | 1 kHz sine of peak 2 IB2 (32 nA at code 0, 8 nA otherwise) at all 16 codes, harmonics 1 to 9 of the period after half a period of settling, with a 4 us step ceiling read on a 2 us grid. Against two settling periods and a 2 us ceiling read on 1 us, no code's THD moved by more than 0.003 percentage points at any corner (ff_85, code 0), and a corner took 21.8 instead of 60.5 CPU seconds at ff_85 and 24.4 instead of 62.6 at ss_m20 | thd_pct (worst) and thd_code, with each code's THD and gain |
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

The table comes from `signoff sim signoff/vga.toml BENCH --schematic` for the ac, thd and noise benches at
every corner, on the netlist as committed. The gains are at 100 Hz, and the law gives -19.1, 0.0 and
+10.7 dB at codes 0, 4 and 15. The THD is the worst of the 16 codes, with its code.

| Corner | Code 0 (dB) | Code 4 (dB) | Code 15 (dB) | gain_range (dB) | gain_monotonic (dB) | bandwidth (kHz) | thd (%) | input_noise (pA) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | -17.71 | -0.17 | +9.81 | 27.52 | 0.538 | 22.8 | 0.83 (1) | 21.1 |
| tt_m20 | -17.81 | -0.08 | +10.07 | 27.88 | 0.552 | 23.9 | 0.75 (1) | 19.5 |
| tt_85 | -18.38 | -0.34 | +9.80 | 28.18 | 0.540 | 20.5 | 1.22 (1) | 22.4 |
| ss_m20 | -17.60 | +0.01 | +10.04 | 27.64 | 0.525 | 23.9 | 0.74 (1) | 19.1 |
| ss_85 | -17.96 | -0.17 | +9.90 | 27.85 | 0.539 | 20.7 | 0.89 (1) | 22.1 |
| ff_m20 | -18.00 | -0.20 | +9.99 | 27.99 | 0.552 | 23.9 | 0.78 (1) | 19.8 |
| ff_85 | -20.69 | -1.44 | +9.59 | 30.27 | 0.566 | 20.3 | 2.29 (0) | 22.6 |
| Limit | | | | at least 24 | at least 0.01 | at least 10 | at most 2 | stretch |

Every row holds at every corner except THD at ff_85. Code 1 has the most distortion at the other six
corners, and at ff_85 it reads 1.9998% (1.9977% with two settling periods and the finer step), just under
the row, beside code 0's 2.29% (DR27). Code 0 reads 0.7 to 1.5 dB above the law except at ff_85, and code
15 reads 0.7 to 1.2 dB under it. This is the bend of the law that "shovek architecture"
(Core) expects from the spread of current densities over the codes, and it leaves the range above 27.5 dB.

## Translinear bench

`make translinear` (shovek/translinear.py) takes the four quads' kit devices at the netlist's sizes and
runs them at the current densities of codes 0, 4 and 15. Ideal local loops hold each reference at its sink
current, every drain sits at the level of the netlist's own operating point, and an ideal x loop forces
Ia - Ib to the input current. The bench holds the unity code within 0.2 dB of the law and the range from
code 0 to code 15 above 25 dB. The table comes from one run at every corner on the netlist as committed.

| Corner | Code 0 (dB) | Code 4 (dB) | Code 15 (dB) | Range (dB) | Least reference VSD (mV) | Holds |
|---|---|---|---|---|---|---|
| tt_27 | -17.482 | +0.063 | +10.022 | 27.50 | 76 (y2a at code 15) | pass |
| tt_m20 | -17.751 | +0.021 | +10.182 | 27.93 | 197 (y2a at code 15) | pass |
| tt_85 | -17.441 | +0.199 | +10.140 | 27.58 | 22 (y2a at code 15) | pass |
| ss_m20 | -17.709 | -0.010 | +10.117 | 27.83 | 298 (y2b at code 15) | pass |
| ss_85 | -17.610 | +0.106 | +10.113 | 27.72 | 59 (y2a at code 15) | pass |
| ff_m20 | -17.777 | +0.055 | +10.237 | 28.01 | 97 (y2a at code 15) | pass |
| ff_85 | -16.879 | +0.431 | +10.215 | 27.09 | 13 (y2a at code 15) | unity code off by +0.431 dB |

The ff_85 miss is listed, and the make target prints its reason beside the table. At the netlist's drain
levels the Y2 references sit 13 mV below their sources at code 15, and the y1b quad reads +1.35 dB at
code 4. The tests run the bench at tt_27 only (tests/test_translinear.py), against the law's 0 dB at
code 4 and its 29.83 dB range.

## Mismatch

The unity bench runs 40 fixed-seed samples at every corner, each at codes 4, 0 and 15, and the
unity_gain_spread and gain_range_mismatch rows judge mean minus and plus 3 sigma of the same samples.
`make mc` runs it through `signoff sim` (`RUNS=N` for another count), then `python -m shovek.mismatch`,
which writes the tables and the histograms (vga_mismatch.png). The tables below and the histograms come
from those steps with 40 samples on the netlist as committed.

Unity gain (unity.gain_db), with unity_gain_spread's mean minus and plus 3 sigma:

| Corner | Samples | Mean (dB) | Sigma (dB) | Least | Greatest | unity_gain_spread |
|---|---|---|---|---|---|---|
| tt_27 | 40 | -0.161 | 0.178 | -0.611 | +0.175 | -0.694, +0.372 |
| tt_m20 | 40 | -0.074 | 0.199 | -0.583 | +0.308 | -0.672, +0.523 |
| tt_85 | 40 | -0.339 | 0.161 | -0.744 | -0.008 | -0.823, +0.145 |
| ss_m20 | 40 | +0.021 | 0.200 | -0.485 | +0.412 | -0.578, +0.621 |
| ss_85 | 40 | -0.164 | 0.159 | -0.561 | +0.151 | -0.642, +0.313 |
| ff_m20 | 40 | -0.187 | 0.199 | -0.696 | +0.192 | -0.783, +0.409 |
| ff_85 | 40 | -1.447 | 0.202 | -1.997 | -1.030 | -2.053, -0.842 |

Gain range (unity.gain_range_db), with gain_range_mismatch's mean minus and plus 3 sigma:

| Corner | Samples | Mean (dB) | Sigma (dB) | Least | Greatest | gain_range_mismatch |
|---|---|---|---|---|---|---|
| tt_27 | 40 | +27.522 | 0.158 | +27.227 | +28.024 | +27.047, +27.996 |
| tt_m20 | 40 | +27.888 | 0.185 | +27.550 | +28.503 | +27.334, +28.442 |
| tt_85 | 40 | +28.187 | 0.163 | +27.869 | +28.654 | +27.698, +28.675 |
| ss_m20 | 40 | +27.646 | 0.189 | +27.319 | +28.282 | +27.078, +28.215 |
| ss_85 | 40 | +27.859 | 0.142 | +27.603 | +28.295 | +27.432, +28.287 |
| ff_m20 | 40 | +27.994 | 0.186 | +27.659 | +28.611 | +27.436, +28.551 |
| ff_85 | 40 | +30.290 | 0.292 | +29.737 | +31.118 | +29.414, +31.166 |

![Histograms of the unity gain and the gain range over the samples](vga_mismatch.png)

The unity gain's sigma is 0.16 to 0.20 dB. The nfet mirror unit's short top device set much of it. In
the 40 samples of benches/probes/unit_top_length.py at ss_m20 the sigma was 0.357 dB with a 0.5 um top
and 0.229 dB with the 2 um top, which the sizer's chain formula does not predict.

## pfet supply switches

Two sets of switches connect supply pfets near vdd. The x converter's code-0 switches (XX.XMZa and XX.XMZb,
gate z0b) are 0.42/4. The bit switches of the Y1 cell (XO1.XMWa1 to XO1.XMWb3, gates g1b to g3b) and of the
y converter's half b (XY.XMWb3, gate g3b) are 0.42/16. They are pfets from vdd, like the sleep switch of
DR23, because an on switch must pass current with its drain at 0.989 to 0.994 V, where an nfet with its
gate at vdd would pass only picoamps. Their drains sit at 0.82 to 0.89 V when off. An off switch passes the
current of its pfet at VSG = 0 into the supply pfets behind it, and those pass it on to the half's source
node beside the always-on supply pfet.

benches/probes/pfet_switch_leak.py (make probes) finds every such switch in the rendered netlist and reads
its state at a code from its gate voltage. A switch drawn as a series stack on one gate (the chain of the
device macros, such as XMWa1_1 over XMWa1_2) is taken as one switch, named by its stem (XO1.XMWa1). The probe
prints the off current (@m[id] of the device, or of the stack's device whose drain feeds the supply pfets)
and the gain error. The gain error is the committed netlist's gain at 100 Hz, taken as the unity bench takes
it, minus the gain of a copy without the off switch. In the copy the switch, or its whole stack, is replaced
by a 0 V tie from its drain to the half's source node, so the supply pfets behind it carry nothing. A
floating drain would instead settle where junction leakage and ngspice's gmin balance, which at tt_27 is of
the order of the off current itself. The decoder's own pfets are left out, because their drains only drive
gates. Its output on the netlist as committed (`python benches/probes/pfet_switch_leak.py`, 7 min 54 s on one
core):

| Corner | Switch | Gate | Code 0 | Drain (V) | Off current (pA) | Gain error (dB) | Code 4 | Drain (V) | Off current (pA) | Gain error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_85 | XX.XMZa | z0b | on | 0.991 |  |  | off | 0.846 | 184 | +1.63e-03 |
| ff_85 | XX.XMZb | z0b | on | 0.991 |  |  | off | 0.847 | 184 | +5.31e-04 |
| ff_85 | XY.XMWb3 | g3b | off | 0.849 | 37.4 | -3.88e-05 | off | 0.877 | 37.1 | -5.58e-05 |
| ff_85 | XO1.XMWa1 | g1b | off | 0.829 | 37.5 | -4.53e-03 | off | 0.854 | 37.4 | -7.05e-04 |
| ff_85 | XO1.XMWa2 | g2b | off | 0.827 | 37.5 | -4.53e-03 | on | 0.994 |  |  |
| ff_85 | XO1.XMWa3 | g3b | off | 0.822 | 37.6 | -4.54e-03 | off | 0.850 | 37.4 | -7.34e-04 |
| ff_85 | XO1.XMWb1 | g1b | off | 0.829 | 37.5 | -2.26e-03 | off | 0.855 | 37.3 | -3.29e-04 |
| ff_85 | XO1.XMWb2 | g2b | off | 0.827 | 37.5 | -2.28e-03 | on | 0.994 |  |  |
| ff_85 | XO1.XMWb3 | g3b | off | 0.822 | 37.6 | -2.27e-03 | off | 0.852 | 37.4 | -3.66e-04 |
| ff_85 | every off switch | | 7 off |  | 263 | -1.98e-02 | 7 off |  | 554 | +8.85e-05 |
| tt_27 | XX.XMZa | z0b | on | 0.990 |  |  | off | 0.842 | 0.439 | -3.99e-07 |
| tt_27 | XX.XMZb | z0b | on | 0.989 |  |  | off | 0.842 | 0.439 | -5.81e-07 |
| tt_27 | XY.XMWb3 | g3b | off | 0.863 | 0.0896 | +1.40e-05 | off | 0.891 | 0.0886 | -6.83e-08 |
| tt_27 | XO1.XMWa1 | g1b | off | 0.819 | 0.0903 | -1.04e-06 | off | 0.848 | 0.0899 | -5.42e-07 |
| tt_27 | XO1.XMWa2 | g2b | off | 0.819 | 0.0903 | -9.65e-07 | on | 0.993 |  |  |
| tt_27 | XO1.XMWa3 | g3b | off | 0.819 | 0.0903 | -1.27e-06 | off | 0.847 | 0.0899 | -5.85e-07 |
| tt_27 | XO1.XMWb1 | g1b | off | 0.819 | 0.0903 | -7.23e-07 | off | 0.848 | 0.0899 | -2.75e-07 |
| tt_27 | XO1.XMWb2 | g2b | off | 0.819 | 0.0903 | -4.30e-07 | on | 0.993 |  |  |
| tt_27 | XO1.XMWb3 | g3b | off | 0.819 | 0.0903 | -4.24e-07 | off | 0.848 | 0.0899 | -1.07e-07 |
| tt_27 | every off switch | | 7 off |  | 0.631 | +9.10e-06 | 7 off |  | 1.33 | -2.33e-06 |

At ff_85 each 0.42/16 bit switch passes 37.5 pA when off, and each 0.42/4 code-0 switch 184 pA. The seven
switches that are off at code 0 lower its gain by 0.020 dB. At code 4 the four Y1 switches lower it by
about 0.002 dB, the two x converter switches raise it by about as much, and together they move it by
+0.0001 dB. Code 1, where all nine are off, loses 0.045 dB at ff_85 (`--corners ff_85 --codes 1`, 2 min
19 s on one core). Half a's switches weigh twice half b's, and the y converter's switch weighs under
2e-4 dB at every code run. At tt_27 a bit switch passes 0.09 pA and every error is under 2e-5 dB, at the
solver's resolution.

The bit switches were drawn twice before. The table gives each drawing's off currents at ff_85 and the gain
errors of every off switch together there:

| Bit switch | Off current (pA) | Code 0 (dB) | Code 4 (dB) | Code 1 (dB) |
|---|---|---|---|---|
| one 0.42/4, on the core before the redraw | 180 to 184 | -0.43 | -0.095 | -0.54 |
| two 0.42/4 in series | 94.5 to 97.0 | -0.054 | -0.0034 | -0.128 |
| one 0.42/16, as drawn | 37.1 to 37.6 | -0.020 | +0.0001 | -0.045 |

The last two rows come from the same probe on two netlists that differ only in the bit switches. The
stacked one was committed at 845087b, and the sizes render it again with each bit switch set to
`{"w": 0.42, "l": 4, "count": 2}`. A stack of two 0.42/4 halves the off current of one, while one 0.42/16
cuts it by nearly five. The first row's core was redrawn since, and a Y1 switch's error per picoamp of off
current at code 0 fell from 5.2e-4 to 1.3e-4 dB with it. Of the eightfold drop at code 0 from the first row to
the second, the core therefore accounts for about four and the stack for about two.

Note that @m[id] is the channel current alone. The drain junction adds its own leakage, which a deck of the
0.42/16 switch alone at the same terminal voltages reads as 0.010 pA at tt_27, 11% of the channel current
(tests/test_switch_leak.py, which lists that case as a miss). At ff_85 that deck and the probe agree within
0.1%, for the single switch and for the stack.

## Headroom and DAC copy probes

Two probes read the operating point of the rendered netlist at every code and corner. Both find what they
measure in the flattened netlist, so devices added to the core are picked up without a list of node names.

benches/probes/vga_headroom.py takes as references the MR devices of the cells vga_x, vga_y, vga_y1 and
vga_y2, one reference for each half. Below each reference's drain it follows the nfets from drain to source
down to vss. Devices in series whose joining net touches nothing else form a stack, and a stack is cut
where its gate changes, so a 2-over-8 unit is one sink and a cascode over it would be another. For each
code and corner it prints:

- every reference's VSD, in bold under 2 UT at the corner's temperature, and the gain's error against the
  law from a DC step of 0.8 nA at in,
- every sink's VDS from its top drain to its bottom source, in bold under 4 UT. A sink that no conducting
  stack joins to a drain it feeds at that code (a steered group sent to vdd) reads off, and one whose gate
  sits within a tenth of vdd of vdd reads switch, because the steering and code-0 switches are meant to sit
  in triode,
- the least VDS of the devices at each level of every sink, without a flag, since the lower device of a
  unit sits at 22 to 43 mV in these runs, as the lower half of a stacked device does,
- the least of both figures for each corner, and every flag.

`--codes`, `--corners` and `--set` (a variant of the sizes) narrow or change the run. Its output on the
netlist as committed (`python benches/probes/vga_headroom.py --corners ff_85 ss_m20`, 27 s on two cores)
gives these reference VSDs (mV):

| Corner | Code | XX xda | XX xdb | XY yda | XY ydb | XO1 y1da | XO1 y1db | XO2 y2da | XO2 y2db | Gain error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_85 | 0 | 275.2 | 280.6 | **28.1** | 135.9 | **44.5** | **47.7** | 91.3 | 95.2 | -1.60 |
| ff_85 | 1 | 178.0 | 182.2 | **33.6** | 123.3 | **34.6** | **37.6** | 97.6 | 102.7 | -3.42 |
| ff_85 | 2 | 178.0 | 182.2 | **24.2** | 147.7 | **38.0** | **41.2** | 85.8 | 90.6 | -2.79 |
| ff_85 | 3 | 178.0 | 182.2 | **19.0** | 169.0 | **53.4** | **57.8** | 79.5 | 84.1 | -1.83 |
| ff_85 | 4 | 178.0 | 182.2 | **15.8** | 187.8 | 62.6 | 67.4 | 75.7 | 80.1 | -1.44 |
| ff_85 | 5 | 178.0 | 182.2 | **13.6** | 204.9 | 77.4 | 82.9 | 73.1 | 77.4 | -1.04 |
| ff_85 | 6 | 178.0 | 182.2 | **11.9** | 220.7 | 76.3 | 81.5 | 71.3 | 75.5 | -1.16 |
| ff_85 | 7 | 178.0 | 182.2 | **10.7** | 235.5 | 88.3 | 94.0 | 69.8 | 74.0 | -0.99 |
| ff_85 | 8 | 178.0 | 182.2 | **9.7** | 249.3 | 85.5 | 90.9 | 68.8 | 72.9 | -1.17 |
| ff_85 | 9 | 178.0 | 182.2 | **8.9** | 262.6 | 95.5 | 101.2 | 67.9 | 72.0 | -1.07 |
| ff_85 | 10 | 178.0 | 182.2 | **8.2** | 275.4 | 94.9 | 100.4 | 67.1 | 71.2 | -1.14 |
| ff_85 | 11 | 178.0 | 182.2 | **7.7** | 287.7 | 103.6 | 109.3 | 66.5 | 70.6 | -1.09 |
| ff_85 | 12 | 178.0 | 182.2 | **7.2** | 299.5 | 107.9 | 113.6 | 66.0 | 70.0 | -1.10 |
| ff_85 | 13 | 178.0 | 182.2 | **6.8** | 311.1 | 115.7 | 121.6 | 65.6 | 69.6 | -1.10 |
| ff_85 | 14 | 178.0 | 182.2 | **6.4** | 322.3 | 114.5 | 120.3 | 65.2 | 69.1 | -1.15 |
| ff_85 | 15 | 178.0 | 182.2 | **6.1** | 333.2 | 121.5 | 127.4 | 64.8 | 68.8 | -1.15 |
| ss_m20 | 0 | 631.7 | 630.6 | 447.3 | 556.4 | 407.5 | 407.0 | 480.7 | 479.7 | +1.48 |
| ss_m20 | 1 | 556.1 | 555.7 | 459.5 | 546.8 | 391.5 | 391.6 | 498.4 | 497.8 | +1.04 |
| ss_m20 | 2 | 556.1 | 555.7 | 436.8 | 565.5 | 399.1 | 399.2 | 464.4 | 463.9 | +0.51 |
| ss_m20 | 3 | 556.1 | 555.7 | 419.8 | 582.0 | 422.8 | 422.9 | 437.3 | 436.7 | +0.20 |
| ss_m20 | 4 | 556.1 | 555.7 | 406.7 | 596.6 | 430.8 | 430.8 | 414.9 | 414.3 | +0.01 |
| ss_m20 | 5 | 556.1 | 555.7 | 396.0 | 609.8 | 447.3 | 447.3 | 395.8 | 395.3 | -0.15 |
| ss_m20 | 6 | 556.1 | 555.7 | 387.1 | 621.8 | 448.5 | 448.5 | 379.2 | 378.7 | -0.24 |
| ss_m20 | 7 | 556.1 | 555.7 | 379.5 | 633.0 | 461.0 | 460.9 | 364.5 | 363.9 | -0.36 |
| ss_m20 | 8 | 556.1 | 555.7 | 372.9 | 643.5 | 454.6 | 454.5 | 351.3 | 350.7 | -0.37 |
| ss_m20 | 9 | 556.1 | 555.7 | 367.0 | 653.5 | 464.7 | 464.6 | 339.2 | 338.7 | -0.44 |
| ss_m20 | 10 | 556.1 | 555.7 | 361.7 | 662.9 | 465.8 | 465.7 | 328.2 | 327.6 | -0.48 |
| ss_m20 | 11 | 556.1 | 555.7 | 356.9 | 672.0 | 474.2 | 474.1 | 318.0 | 317.4 | -0.54 |
| ss_m20 | 12 | 556.1 | 555.7 | 352.5 | 680.7 | 476.9 | 476.7 | 308.5 | 307.9 | -0.58 |
| ss_m20 | 13 | 556.1 | 555.7 | 348.3 | 689.1 | 484.1 | 484.0 | 299.6 | 299.1 | -0.63 |
| ss_m20 | 14 | 556.1 | 555.7 | 344.5 | 697.2 | 484.3 | 484.1 | 291.3 | 290.8 | -0.65 |
| ss_m20 | 15 | 556.1 | 555.7 | 340.9 | 705.1 | 490.6 | 490.4 | 283.5 | 283.0 | -0.71 |

At ss_m20 nothing is flagged. The least sink VDS there is 100.0 mV, the Y1 sinks at code 15, against 4 UT of
87.2 mV. At ff_85 the y converter's half a sits under 2 UT at every code, from 33.6 mV at code 1 down to
6.1 mV at code 15, and the Y1 references at codes 0 to 3, least at code 1 (34.6 and 37.6 mV), where the
gain is 3.42 dB under the law. The sinks flagged at ff_85 are the stacks that take current out of yr (its
always-on unit, the Y2 copy and the steered groups), at 94.5 to 123.1 mV against 4 UT of 123.5 mV, at codes
0 to 4, 8 and 9, because yr sits at 95 to 140 mV there. The run prints 45 flags at ff_85 and none at ss_m20.

benches/probes/vga_dac_copy.py takes the DAC gate line to be the net that gates the most nfets (iref, and
`--line` names another). Its groups are the chains on that line, gathered by the drain at the top of their
stacks, so a unit under a cascode still counts in its sink's group, and the first group is the line's own
diode. Every unit must have the diode's sizes and no m copies, or the probe fails. For each group it prints
the drain voltage of its chains, the drain voltage of their bottom devices and the copy ratio, which is the
group's current per unit over the diode's, both read as @m[id] of the bottom devices. Its output on the
netlist as committed (`python benches/probes/vga_dac_copy.py --corners ff_85 ss_m20`, 20 s on two cores),
shown here at codes 0, 1, 4 and 15, is at ff_85:

| Group (drain) | Units | Drain at codes 0, 1, 4, 15 (mV) | Copy ratio at codes 0, 1, 4, 15 |
|---|---|---|---|
| iref (XMI_0_1 to XMI_8_2) | 9 | 136, 136, 136, 136 | 1.0000, 1.0000, 1.0000, 1.0000 |
| yr (XMY_0_1 to XMY_0_2) | 1 | 101, 95, 123, 140 | 0.9859, 0.9807, 0.9966, 1.0007 |
| dg0 (XMG0_0_1 to XMG0_1_2) | 2 | 642, 94, 642, 140 | 1.0376, 0.9806, 1.0376, 1.0007 |
| dg1 (XMG1_0_1 to XMG1_3_2) | 4 | 618, 618, 618, 140 | 1.0362, 1.0362, 1.0362, 1.0006 |
| dg2 (XMG2_0_1 to XMG2_7_2) | 8 | 593, 593, 123, 139 | 1.0348, 1.0348, 0.9965, 1.0006 |
| dg3 (XMG3_0_1 to XMG3_15_2) | 16 | 566, 566, 566, 139 | 1.0333, 1.0333, 1.0333, 1.0005 |
| dgz (XMGZ_0_1 to XMGZ_2_2) | 3 | 101, 628, 628, 628 | 0.9858, 1.0368, 1.0368, 1.0368 |
| ny (XMYL_0_1 to XMYL_0_2) | 1 | 637, 649, 598, 516 | 1.0373, 1.0379, 1.0351, 1.0303 |
| dgl0 (XMGL0_0_1 to XMGL0_1_2) | 2 | 642, 623, 642, 515 | 1.0376, 1.0365, 1.0376, 1.0303 |
| dgl1 (XMGL1_0_1 to XMGL1_3_2) | 4 | 618, 618, 618, 513 | 1.0362, 1.0362, 1.0362, 1.0302 |
| dgl2 (XMGL2_0_1 to XMGL2_7_2) | 8 | 593, 593, 571, 510 | 1.0348, 1.0348, 1.0335, 1.0300 |
| dgl3 (XMGL3_0_1 to XMGL3_15_2) | 16 | 566, 566, 566, 505 | 1.0333, 1.0333, 1.0333, 1.0297 |
| dgzl (XMGZL_0_1 to XMGZL_2_2) | 3 | 610, 628, 628, 628 | 1.0358, 1.0368, 1.0368, 1.0368 |
| xda (XMXa_0_1 to XMXa_8_2) | 9 | 629, 666, 666, 666 | 1.0368, 1.0389, 1.0389, 1.0389 |
| xza (XMXZa_0_1 to XMXZa_26_2) | 27 | 541, 546, 546, 546 | 1.0318, 1.0321, 1.0321, 1.0321 |
| xdb (XMXb_0_1 to XMXb_8_2) | 9 | 625, 663, 663, 663 | 1.0366, 1.0387, 1.0387, 1.0387 |
| xzb (XMXZb_0_1 to XMXZb_26_2) | 27 | 541, 546, 546, 546 | 1.0318, 1.0321, 1.0321, 1.0321 |
| yda (XMYA_0_1 to XMYA_0_2) | 1 | 799, 796, 804, 809 | 1.0459, 1.0458, 1.0462, 1.0464 |
| ydb (XMYB_0_1 to XMYB_0_2) | 1 | 711, 723, 658, 512 | 1.0413, 1.0420, 1.0385, 1.0301 |
| gxm (XMQ_0_1 to XMQ_8_2) | 9 | 693, 693, 693, 693 | 1.0404, 1.0404, 1.0404, 1.0404 |

and at ss_m20:

| Group (drain) | Units | Drain at codes 0, 1, 4, 15 (mV) | Copy ratio at codes 0, 1, 4, 15 |
|---|---|---|---|
| iref (XMI_0_1 to XMI_8_2) | 9 | 304, 304, 304, 304 | 1.0000, 1.0000, 1.0000, 1.0000 |
| yr (XMY_0_1 to XMY_0_2) | 1 | 271, 266, 288, 300 | 0.9955, 0.9949, 0.9978, 0.9994 |
| dg0 (XMG0_0_1 to XMG0_1_2) | 2 | 509, 265, 509, 299 | 1.0246, 0.9949, 1.0246, 0.9994 |
| dg1 (XMG1_0_1 to XMG1_3_2) | 4 | 490, 490, 490, 299 | 1.0224, 1.0224, 1.0224, 0.9993 |
| dg2 (XMG2_0_1 to XMG2_7_2) | 8 | 470, 470, 287, 299 | 1.0201, 1.0201, 0.9977, 0.9993 |
| dg3 (XMG3_0_1 to XMG3_15_2) | 16 | 449, 449, 449, 298 | 1.0177, 1.0177, 1.0177, 0.9991 |
| dgz (XMGZ_0_1 to XMGZ_2_2) | 3 | 270, 498, 498, 498 | 0.9955, 1.0233, 1.0233, 1.0233 |
| ny (XMYL_0_1 to XMYL_0_2) | 1 | 262, 271, 229, 163 | 0.9944, 0.9957, 0.9898, 0.9795 |
| dgl0 (XMGL0_0_1 to XMGL0_1_2) | 2 | 509, 271, 509, 163 | 1.0246, 0.9956, 1.0246, 0.9795 |
| dgl1 (XMGL1_0_1 to XMGL1_3_2) | 4 | 490, 490, 490, 162 | 1.0224, 1.0224, 1.0224, 0.9794 |
| dgl2 (XMGL2_0_1 to XMGL2_7_2) | 8 | 470, 470, 228, 162 | 1.0201, 1.0201, 0.9897, 0.9794 |
| dgl3 (XMGL3_0_1 to XMGL3_15_2) | 16 | 449, 449, 449, 162 | 1.0177, 1.0177, 1.0177, 0.9793 |
| dgzl (XMGZL_0_1 to XMGZL_2_2) | 3 | 262, 498, 498, 498 | 0.9944, 1.0233, 1.0233, 1.0233 |
| xda (XMXa_0_1 to XMXa_8_2) | 9 | 264, 288, 288, 288 | 0.9946, 0.9978, 0.9978, 0.9978 |
| xza (XMXZa_0_1 to XMXZa_26_2) | 27 | 261, 432, 432, 432 | 0.9943, 1.0157, 1.0157, 1.0157 |
| xdb (XMXb_0_1 to XMXb_8_2) | 9 | 265, 288, 288, 288 | 0.9948, 0.9979, 0.9979, 0.9979 |
| xzb (XMXZb_0_1 to XMXZb_26_2) | 27 | 262, 432, 432, 432 | 0.9944, 1.0157, 1.0157, 1.0157 |
| yda (XMYA_0_1 to XMYA_0_2) | 1 | 397, 392, 411, 423 | 1.0115, 1.0109, 1.0132, 1.0147 |
| ydb (XMYB_0_1 to XMYB_0_2) | 1 | 321, 330, 280, 171 | 1.0021, 1.0033, 0.9968, 0.9809 |
| gxm (XMQ_0_1 to XMQ_8_2) | 9 | 304, 304, 304, 304 | 1.0000, 1.0000, 1.0000, 1.0000 |

The bottom devices sit at 22 to 43 mV in every group. The copy ratio follows the group's drain. At ff_85
the groups on yr (95 to 140 mV) copy 0.981 to 1.001, while the IB2 groups at 541 to 666 mV copy 1.032 to
1.039, which is the error of DR26. At ss_m20 yr sits at 266 to 300 mV and the IB2 groups at 261 to 432 mV,
and every ratio lies within 0.979 to 1.025.

## Open items

The unity row misses at ff_85, where the mean is -1.45 dB. At 85 C the lvt pfet's threshold falls so far
that the local loops cannot hold their references out of triode (DR22). The reference's drain sits one
supply VSG below vdd, and the supply pfet's VSG must cover both the reference's and its own headroom.
benches/probes/vga_headroom.py (Headroom and DAC copy probes) prints every reference's VSD, its sinks'
headroom and the gain error, and `--set` renders a variant of the sizes. Three attempts besides the drawn one
were run with its earlier form, which read codes 0, 4 and 15 and the Y1 sinks alone:

| Attempt | ff_85, code 4 | Cost at ss_m20 |
|---|---|---|
| drawn: Y1 supply switched with the gain bits | -1.44 dB, Y1 reference at 63 mV | none (code 15 at -0.71 dB) |
| one 4/10 Y1 supply (`{"y1.supply": {"w": 4.0, "l": 10}, "y1.bit_supply": []}`) | -1.20 dB | code 15 at -1.85 dB, Y1 sinks at 56 mV |
| the Gx- generator's segment 1.68/20 wide (`{"generator.stack.w": 1.68}`) | -0.48 dB | code 0 at +1.93 dB, and Gx- moves at every corner (its THD was not run with the committed benches) |
| a level shift in the Y1 cell (`{"y1.shift": {"w": 0.42, "l": 2}}`) | not reached | the probe fails: code 0's output step reverses sign |

The window is too narrow for a supply pfet alone. A larger VSG keeps the hot references out of triode but
pushes the cold sinks into it, and between ss_m20 and ff_85 the supply pfet's VSG at one current density
moves by about as much as the two headrooms leave. The THD row misses at ff_85 and code 0 for the same reason. The y loop and the y converter's own
loop b miss their phase-margin rows at codes 0 and 2 to 9, and the enable row waits for the bias block.
Every miss stands on signoff/pending with its figure.
