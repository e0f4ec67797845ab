# VGA start-up study

The enable_settle row asks the VGA's gain to settle within 1% inside 100 us of the enable edge. Code 0 is
the hard case, because there the gain is the small difference Y1 - Y2 and every node in the Y paths
relaxes with the smallest currents of the block. This study runs the drawn signal path (cells/vga.spice)
with ideal bench switches standing in for en, its sleep switches and its start-up boost, which come with
the bias issue. It compares the levers of "shovek architecture" (Bias, enable and start-up) and picks the
arrangement that the netlist now carries.

## The netlist as drawn

The study ran on the netlist of its own time. Three changes came after it with the specification's
benches ("VGA", How it works): the x converter's supply pfet is four times wider at code 0, the Y1 cell's
supply grows with the gain bits, and the nfet unit's top device is 2 um long instead of 0.5 um. The
study's runs were not repeated on the changed netlist, so its settling figures belong to the earlier one.

The signal path follows "shovek architecture" (The VGA, Core), with the changes below. The sizes are in
shovek/cells.py and the variance and node tables in "VGA variance table" and "VGA node table".

| Part | Drawn |
|---|---|
| Quads | x converter 2 + 4 units, Y1 cell 1 + 4 units, every unit 175 um2 (two fingers of 4.375/20), wells on vdd |
| Y2 cell | one 0.42/20 unit per reference, four per output |
| Local loops | the supply pfet's gate on the reference drain, 0.42/10 (x), 0.42/20 (y converter, Y2), 10/10 (Y1) |
| Compensation | a MOS capacitor from each reference drain to vdd, 50 fF per nA of the reference current at the unity code, one value at every code |
| Y1 bias | the Y1 references' sinks return their current to a node (yr) where the DAC and a Y2 copy take it out |
| y converter | its own loop at ny on a second DAC, output b split 4 to 1 between its sense and the Y1 sinks' gate line |
| Code 0 | IB2 and Iy raised four times (36 and 4 DAC units) |
| Gx- line | a replica of the quad unit at 4 nA on one 0.42/20 pfet segment |

Three parts differ from the starting arrangement. The pfet level shift in the local loops starved the
sinks under the references. With it, the code-0 gain read -8.7 dB at tt_27 against -19.1 dB, and at ss_m20
the range fell to 0.8 dB (the level_shift row below). It is not drawn, so the references' headroom at
ff_85 comes from the Gx- generator instead, which now leaves each supply pfet about 0.1 V. The Y1 copies
are not copies at all. The sum of the Y1 references' currents is fixed by Kirchhoff's law at yr, so the
sinks' mismatch moves only the split between the halves, which is an offset and not a gain error. The
earlier drawing, which sensed Y1 at a split pfet output and copied it through an nfet line, put the split's
mismatch straight into the unity gain. Finally the Y1 supply pfet is square, because at ss_m20 and code 15
it carries 35 nA and a 0.42/10 device pushed the reference drain down into the sinks' headroom.

## The study bench

`python -m shovek.startup` (make startup-study) renders the netlist with ideal switches that part each
pair's source from its supply and its drains, part the in port from the Gx+ gates, the Gx- generator from
its line and the DAC from ny, and pull the nfet bias lines to vss in sleep. A case runs three times, with
+IB2, -IB2 and no input at in after the edge, and the gain is the difference of the first two over 2 IB2.

| Case | Before the edge | After the edge |
|---|---|---|
| cold | every node at the all-off operating point | reference boosted ten times for 10 us, three times to 15 us, then released |
| wake_plus, wake_minus | awake, then 10 ms asleep with +2 IB2 or -2 IB2 driven into in, steered to a dump at vdd/2 | as for cold |
| step_FROM_TO (step_4_0) | awake and settled at code FROM, with code TO's test current already at in | the bits switch to code TO, with no boost and no pre-charge |

Each run prints the last time the gain is outside 1% of its final value (settled), the same for the
output at zero input against 1% of the gain's own output swing, and, for the wakes, the largest movement
of a held gate line or pair source during the sleep. A waveform still outside its band in the last 20%
of the 400 us record fails. The pre-charge arrangements add ideal sources that hold named nodes at their
operating voltage during the tenfold boost, as a replica would.

## Arrangements

Code-0 settling is in us, cold and after each wake. The unity 3 sigma is the variance table's code-4
figure, and the range, bandwidth and supply come from `python -m shovek.startup --small-signal`. The
bandwidth is at code 15 at tt_m20, ss_m20 and ff_m20, and the supply at codes 0 and 15 at tt_27.

| Arrangement | Code-0 settled, cold / wake+ / wake- (us): tt_27 | ss_m20 | ff_m20 | Unity 3 sigma (dB) | Least range (dB) | Code-15 bandwidth (kHz) | Supply, codes 0 and 15 (nA) |
|---|---|---|---|---|---|---|---|
| start: IB2 and Iy doubled at code 0 | | not settled, gain 0.000 at 100 us (cold) | | 0.76 | 26.45 (ss_m20) | 23.5, 23.3, 23.5 | 98.2, 130.4 |
| level_shift: start with the pfet level shift | | | | | 0.83 (ss_m20) | 0.1 at ss_m20 | |
| code0_x4: start with IB2 and Iy four times at code 0 | | not settled, gain 0.000 at 100 us (cold) | | 0.76 | 26.40 (ss_m20) | 23.5, 23.3, 23.5 | 148.3, 148.7 |
| small_y1: start with half-area Y1 units | | not settled, gain 0.000 at 100 us (cold) | | 0.89 | 27.01 (ss_m20) | 30.6, 30.5, 30.4 | 98.1, 130.3 |
| precharge: start, bias lines, Gx lines and ny pre-charged | 148.5 / 122.0 / 122.0 | 181.2 / 125.7 / 125.7 | 153.3 / not run / not run | 0.76 | as start | as start | as start |
| precharge_x4: code0_x4, pre-charged as precharge | 106.3 / 84.0 / 84.0 | 129.5 / not run / not run | not run | 0.76 | as code0_x4 | as code0_x4 | as code0_x4 |
| precharge_all: start, every supply gate, yr and gy1m pre-charged as well | 87.4 / 88.9 / 88.9 | 85.7 / 87.2 / 87.2 | 84.4 / 86.1 / 86.1 | 0.76 | as start | as start | as start |
| precharge_all_x4: code0_x4, pre-charged as precharge_all | 57.1 / 57.6 / 57.6 | 61.0 / 60.6 / 60.6 | 54.2 / 54.5 / 54.5 | 0.76 | as code0_x4 | as code0_x4 | as code0_x4 |

The settling columns come from `python -m shovek.startup --arrangement NAME --code 0` (with `--corner`
and `--case` where only some were run), the unity 3 sigma from `python -m shovek.startup --arrangement
NAME --variance`, and the range, bandwidth and supply from `python -m shovek.startup --arrangement NAME
--small-signal`. The pre-charge arrangements share the small-signal figures of the arrangement they
pre-charge, because their sources are open outside the boost. "Not run" marks runs left out to save
time once a faster arrangement had been found. The level_shift arrangement was run for its small-signal
figures at tt_27, ss_m20 and ff_85 only (`--corner`), and its code-0 gain read -8.73 dB at tt_27.

The arrangements without pre-charge never settle. After a cold edge the nine-unit diode on the reference
pin must charge the DAC's gate line, which carries 160 nfet units, and ten times 4 nA moves it by
tens of mV in the boost. At ss_m20 the code-0 gain was still zero 100 us after the edge in the start,
code0_x4 and small_y1 arrangements. Pre-charging the bias lines and the held gate lines alone leaves the
local loops to slew from their off state, which took 122 to 181 us. Pre-charging every supply gate and
the Y1 sum node as well brings every corner run so far under 90 us, and raising IB2 and Iy four times at
code 0 halves the remaining tail.

## The chosen arrangement

precharge_all_x4 is drawn: IB2 and Iy four times at code 0, and a replica pre-charge of the bias lines,
the Gx lines, ny, yr, gy1m and every local loop's supply gate during the boost, which the bias issue must
build. On the redrawn core the sinks' cascode line gc and its mirror's gate kp are pre-charged as well
("VGA", Start-up check). Every one of its 63 runs on the study's netlist settles inside 100 us. The slowest is code 4 at ff_85 after a wake, 86.2 us, and
the slowest at code 0 is a wake at tt_85, 69.6 us.

| Corner | Case | Code | Gain | Settled (us) | Output at zero input settled (us) | Offset (nA) | Largest drift |
|---|---|---|---|---|---|---|---|
| tt_27 | cold | 0 | 0.1375 | 57.1 | 48.1 | -0.338 |  |
| tt_27 | wake_plus | 0 | 0.1375 | 57.6 | 59.2 | -0.340 | 328.5 mV (x1.ny) |
| tt_27 | wake_minus | 0 | 0.1375 | 57.6 | 59.2 | -0.340 | 328.5 mV (x1.ny) |
| tt_27 | cold | 4 | 0.9828 | 67.9 | 50.9 | -0.659 |  |
| tt_27 | wake_plus | 4 | 0.9827 | 68.4 | 53.0 | -0.661 | 347.3 mV (x1.ny) |
| tt_27 | wake_minus | 4 | 0.9827 | 68.4 | 53.0 | -0.661 | 347.3 mV (x1.ny) |
| tt_27 | cold | 15 | 3.0892 | 66.9 | 42.9 | -1.849 |  |
| tt_27 | wake_plus | 15 | 3.0893 | 66.3 | 55.6 | -1.864 | 380.0 mV (x1.ny) |
| tt_27 | wake_minus | 15 | 3.0893 | 66.3 | 55.6 | -1.864 | 380.0 mV (x1.ny) |
| tt_m20 | cold | 0 | 0.1393 | 56.2 | 28.4 | -0.269 |  |
| tt_m20 | wake_plus | 0 | 0.1393 | 56.5 | 45.0 | -0.269 | 338.9 mV (x1.ny) |
| tt_m20 | wake_minus | 0 | 0.1393 | 56.5 | 45.0 | -0.269 | 338.9 mV (x1.ny) |
| tt_m20 | cold | 4 | 0.9900 | 63.0 | 30.2 | -0.526 |  |
| tt_m20 | wake_plus | 4 | 0.9900 | 63.7 | 30.2 | -0.527 | 356.4 mV (x1.ny) |
| tt_m20 | wake_minus | 4 | 0.9900 | 63.7 | 30.2 | -0.527 | 356.4 mV (x1.ny) |
| tt_m20 | cold | 15 | 3.1739 | 61.6 | 30.0 | -1.366 |  |
| tt_m20 | wake_plus | 15 | 3.1742 | 61.2 | 28.4 | -1.370 | 383.8 mV (x1.ny) |
| tt_m20 | wake_minus | 15 | 3.1742 | 61.2 | 28.4 | -1.370 | 383.8 mV (x1.ny) |
| tt_85 | cold | 0 | 0.1023 | 66.6 | 56.4 | -0.343 |  |
| tt_85 | wake_plus | 0 | 0.1023 | 69.6 | 60.5 | -0.344 | 289.8 mV (x1.xx.sb) |
| tt_85 | wake_minus | 0 | 0.1023 | 69.6 | 60.5 | -0.344 | 289.9 mV (x1.xx.sb) |
| tt_85 | cold | 4 | 0.9382 | 78.1 | 82.5 | -0.726 |  |
| tt_85 | wake_plus | 4 | 0.9382 | 78.7 | 85.4 | -0.728 | 300.1 mV (x1.xo1.sb) |
| tt_85 | wake_minus | 4 | 0.9382 | 78.7 | 85.4 | -0.728 | 300.1 mV (x1.xo1.sb) |
| tt_85 | cold | 15 | 3.1203 | 73.4 | 82.6 | -2.149 |  |
| tt_85 | wake_plus | 15 | 3.1202 | 72.6 | 88.9 | -2.160 | 341.0 mV (x1.xo1.sb) |
| tt_85 | wake_minus | 15 | 3.1202 | 72.6 | 88.9 | -2.160 | 341.0 mV (x1.xo1.sb) |
| ss_m20 | cold | 0 | 0.1505 | 61.0 | 29.6 | -0.123 |  |
| ss_m20 | wake_plus | 0 | 0.1505 | 60.6 | 28.5 | -0.123 | 360.2 mV (x1.ny) |
| ss_m20 | wake_minus | 0 | 0.1505 | 60.6 | 28.5 | -0.123 | 360.2 mV (x1.ny) |
| ss_m20 | cold | 4 | 1.0139 | 63.9 | 32.6 | -0.245 |  |
| ss_m20 | wake_plus | 4 | 1.0139 | 64.7 | 32.1 | -0.246 | 377.6 mV (x1.ny) |
| ss_m20 | wake_minus | 4 | 1.0139 | 64.7 | 32.1 | -0.246 | 377.6 mV (x1.ny) |
| ss_m20 | cold | 15 | 3.0759 | 64.6 | 31.4 | -0.462 |  |
| ss_m20 | wake_plus | 15 | 3.0762 | 64.0 | 30.4 | -0.464 | 405.5 mV (x1.ny) |
| ss_m20 | wake_minus | 15 | 3.0762 | 64.0 | 30.4 | -0.464 | 405.5 mV (x1.ny) |
| ss_85 | cold | 0 | 0.1267 | 56.9 | 59.4 | -0.308 |  |
| ss_85 | wake_plus | 0 | 0.1267 | 56.7 | 63.9 | -0.310 | 318.7 mV (x1.ny) |
| ss_85 | wake_minus | 0 | 0.1267 | 56.7 | 63.9 | -0.310 | 318.7 mV (x1.ny) |
| ss_85 | cold | 4 | 0.9827 | 75.0 | 73.7 | -0.618 |  |
| ss_85 | wake_plus | 4 | 0.9827 | 75.0 | 78.3 | -0.620 | 344.0 mV (x1.ny) |
| ss_85 | wake_minus | 4 | 0.9827 | 75.0 | 78.4 | -0.620 | 344.0 mV (x1.ny) |
| ss_85 | cold | 15 | 3.1336 | 74.2 | 70.5 | -1.757 |  |
| ss_85 | wake_plus | 15 | 3.1334 | 73.5 | 83.1 | -1.773 | 394.2 mV (x1.ny) |
| ss_85 | wake_minus | 15 | 3.1334 | 73.5 | 83.1 | -1.773 | 394.2 mV (x1.ny) |
| ff_m20 | cold | 0 | 0.1348 | 54.2 | 45.2 | -0.373 |  |
| ff_m20 | wake_plus | 0 | 0.1348 | 54.5 | 52.4 | -0.373 | 318.4 mV (x1.ny) |
| ff_m20 | wake_minus | 0 | 0.1348 | 54.5 | 52.4 | -0.373 | 318.4 mV (x1.ny) |
| ff_m20 | cold | 4 | 0.9751 | 62.3 | 47.7 | -0.736 |  |
| ff_m20 | wake_plus | 4 | 0.9751 | 62.9 | 50.7 | -0.737 | 335.7 mV (x1.ny) |
| ff_m20 | wake_minus | 4 | 0.9751 | 62.9 | 50.7 | -0.737 | 335.7 mV (x1.ny) |
| ff_m20 | cold | 15 | 3.1411 | 61.6 | 27.1 | -2.057 |  |
| ff_m20 | wake_plus | 15 | 3.1414 | 61.2 | 48.1 | -2.063 | 363.2 mV (x1.ny) |
| ff_m20 | wake_minus | 15 | 3.1414 | 61.2 | 48.1 | -2.063 | 363.2 mV (x1.ny) |
| ff_85 | cold | 0 | 0.0986 | 56.1 | 49.7 | -0.466 |  |
| ff_85 | wake_plus | 0 | 0.0986 | 56.2 | 63.1 | -0.467 | 360.4 mV (x1.xo1.sb) |
| ff_85 | wake_minus | 0 | 0.0986 | 56.2 | 63.1 | -0.467 | 360.4 mV (x1.xo1.sb) |
| ff_85 | cold | 4 | 0.7836 | 85.2 | 90.3 | -0.845 |  |
| ff_85 | wake_plus | 4 | 0.7836 | 86.2 | 91.4 | -0.846 | 384.7 mV (x1.xo1.sb) |
| ff_85 | wake_minus | 4 | 0.7836 | 86.2 | 91.4 | -0.846 | 384.7 mV (x1.xo1.sb) |
| ff_85 | cold | 15 | 3.0961 | 75.0 | 90.3 | -2.707 |  |
| ff_85 | wake_plus | 15 | 3.0960 | 74.6 | 92.6 | -2.712 | 387.8 mV (x1.xo1.sb) |
| ff_85 | wake_minus | 15 | 3.0960 | 74.6 | 92.6 | -2.712 | 387.8 mV (x1.xo1.sb) |

The table is the one `python -m shovek.startup --arrangement precharge_all_x4 --reread` prints from the
runs of `python -m shovek.startup --arrangement precharge_all_x4`, which were made in three parts (code 0
at tt_27, ss_m20 and ff_m20, code 0 at the other corners, codes 4 and 15).

![Code-0 cold start](vga_startup_study.png)

The plot is written by `python -m shovek.startup --arrangement precharge_all_x4 --plot doc/vga_startup_study.png`
from the cold runs above.

## What the study leaves open

The pre-charge is ideal. Its sources sit at each node's operating voltage for the corner and code, so the
replica that the bias issue builds must come close to that over the corners, and the study does not say
how close is enough. With the line pre-charge alone (precharge) code 0 took 122 to 181 us, so the supply
gates and yr are the nodes that matter.

The held lines do not hold. In every wake run the largest drift over the 10 ms sleep is 290 to 405 mV,
on ny at most corners and on a Y1 or x source at 85 C, against the one n UT that "shovek architecture"
(Bias, enable and start-up) asks. The gain still settles because the pre-charge restores these nodes at
the edge. ny carries only the y converter's small gates, and the sources float on their junctions.

The figures of the arrangement outside this study, each from its own bench, are:

| Figure | Value | Run |
|---|---|---|
| Unity gain over 40 mismatch samples at tt_m20 | mean -0.107 dB, -0.986 to +0.772 dB at 3 sigma (passes by 0.014 dB) | benches/probes/vga_mismatch.py |
| Code 15 over code 0 over the same samples | mean 27.15 dB, 26.51 dB at mean minus 3 sigma | benches/probes/vga_mismatch.py |
| Unity 3 sigma from the variance table | 2.90% sigma of ln(gain), simulated 3.37% | make vga-tables |
| Translinear bench, unity code | within 0.2 dB at five corners, +0.32 dB at tt_85 and +0.86 dB at ff_85 | make translinear |
| Loop margins over all 16 codes | pm_x 51.0 degrees at least, pm_y 37.5 and pm_local 33.3 degrees at code 4, tt_85 (the y converter's local loop b), while the output cells' local loops hold 70.1 degrees and the x cell's 59.1 degrees with one compensation value | signoff sim signoff/vga.toml loop --schematic |
| THD at ff_85, code 0, Gx- moved by 30 mV | 2.23 to 4.18% | signoff sim signoff/vga.toml gxshift --schematic |

The references of the y converter and the Y1 cell come within a few tens of mV of triode at 85 C, which is
what the translinear bench and the THD with Gx- moved show. The loop bench shows the y converter's local
loop b as the least damped at every corner. Both are left to the next issue, since any change to the local
loops moves the settling figures above and must be run through this study again.
