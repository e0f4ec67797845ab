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
| DAC, IB2 and bias units | nfet | 5.1/0.5 over 5.1/8 (one chain per unit), h = 0.444 nA each |
| Y2 copy line | nfet | 1.27/0.5 over 1.27/8 |
| x converter quad | pfet | references 2 units, outputs 4 units, each unit two 4.375/20 fingers (175 um2) |
| Y1 cell quad | pfet | references 1 unit, outputs 4 units of the same 175 um2 |
| y converter, Y2 cell | pfet | 0.42/20 units, references 2 and 1, outputs 4 |
| supply pfets | pfet | x 0.42/10 (four at code 0), y converter and Y2 0.42/20, Y1 10/10 |
| compensation | pfet MOS capacitor | x 4.95/4.95, Y1 3.59/3.59, y converter 1.65/1.65, Y2 1.36/1.36 |
| Gx- generator | pfet | one quad unit over a 0.42/20 segment, fed by nine DAC units |
| fold and push-pull mirrors | nfet | four units each side |
| steering, code-0 switch, logic | nfet, pfet | 0.42/4 |

The gate area of the netlist is about 12,800 um2, under the area stretch row's 20,000 um2 before wiring.

## Benches

Every bench is an ngspice deck in benches/ that feeds the cell from {vdd}, takes its reference current
from an ideal 4 nA source, drives in from an ideal current source and holds out at {vdd}/2 through a
voltage source whose current is the output. The gain is read as the real part of that current at 100 Hz,
taken as the log of its inverse, so a dead output voids the run by the division and a reversed one by the
log of a negative number.

| Bench | Deck | Analysis | Figures |
|---|---|---|---|
| ac | benches/ac.sp | AC at 100 Hz at all 16 codes, and a sweep from 10 Hz to 1 MHz at code 15 | gain_range_db (code 15 minus code 0), min_step_db, bw_khz |
| thd | benches/thd.sp | 1 kHz sine of peak 2 IB2 (32 nA at code 0, 8 nA otherwise) at codes 0, 4 and 15, harmonics 1 to 9 of the third period | thd_pct (worst) |
| unity | benches/unity.sp | AC at 100 Hz at code 4 | gain_db |
| range | benches/range.sp | AC at 100 Hz at codes 0 and 15 in one sample | gain_range_db |
| noise | benches/noise.sp | noise from 1 Hz to 10 kHz at code 15, input-referred to in | input_pa_rms |

The decks are checked on a stand-in cell of ideal elements with a set gain per code, a pole and a cubic
distortion (tests/test_vga_benches.py), and the bandwidth and THD figures once against hand calculations
on the drawn cell at tt_27 (tests/test_vga_hand.py).

FIGURES
