# VGA start-up study

The enable_settle row asks the VGA's gain to settle within 1% inside 100 us of the enable edge. Code 0 is
the hard case, because there the gain is the small difference Y1 - Y2 and the nodes of the Y paths relax
with the smallest currents of the block. The study runs the drawn core (cells/vga.spice, the arrangement
precharge_all_x4) with ideal bench switches standing in for en, its sleep switches and its start-up boost,
and with an ideal replica pre-charge of the large nodes during the boost. The bias issue must build the
real ones. The study also keeps the arrangements that led to the drawn core.

## Settling on the redrawn core

Every figure in this section was run on the netlist and code of commit 42c25c2 unless it names another
commit. Its study netlist is the drawn core with the study's switches, whose output drain switches part
each output from its pair (the netlist test of the start-up study refuses a switch with both ends on one
node). The product netlist is the one of commit 060e799. The runs were made with the commands below.

| Runs | Command (`python -m shovek.startup --arrangement precharge_all_x4` with) |
|---|---|
| cold at codes 0, 4 and 15, and step_4_0, every corner | `--workers 2 --case cold --case step_4_0` |
| wakes at ff_85, codes 4, 0 and 15 | `--workers 1 --corner ff_85 --code 4 --code 0 --code 15 --case wake_plus --case wake_minus` |
| wakes at ss_m20 and tt_85, code 0 | `--workers 1 --corner ss_m20 --corner tt_85 --code 0 --case wake_plus --case wake_minus` |
| wakes at tt_27, tt_m20, ss_85 and ff_m20, code 0 | `--workers 2 --corner tt_27 --corner tt_m20 --corner ss_85 --corner ff_m20 --code 0 --case wake_plus --case wake_minus` |
| wakes at ss_m20, codes 4 and 15 | `--workers 1 --corner ss_m20 --code 4 --code 15 --case wake_plus --case wake_minus` |
| wakes at tt_85, codes 4 and 15 | `--workers 1 --corner tt_85 --code 4 --code 15 --case wake_plus --case wake_minus` |
| wakes at ss_85 and tt_27, codes 4 and 15 | `--workers 2 --corner ss_85 --corner tt_27 --code 4 --code 15 --case wake_plus --case wake_minus` |
| gain range, bandwidth and supply | `--small-signal --workers 2` |

The tables are the ones that `python -m shovek.startup --arrangement precharge_all_x4 --reread --case cold
--case wake_plus --case wake_minus --case step_4_0` prints from those runs. It judges every case again and
prints a case without runs as failed, which the tables mark "not run". The gain's settling is read against
the last sample of the 400 us record. The last column is the output at zero input after a cold edge, read
against 1% of the gain's own output swing.

| Corner | Code | Final gain | Cold (us) | wake_plus (us) | wake_minus (us) | Output at zero input, cold (us) |
|---|---|---|---|---|---|---|
| tt_27 | 0 | 0.1319 | 48.5 | 52.6 | 52.6 | 223.7 |
| tt_27 | 4 | 0.9912 | 80.8 | not run | not run | 249.3 |
| tt_27 | 15 | 3.1096 | 70.5 | not run | not run | 104.7 |
| tt_m20 | 0 | 0.1292 | 38.5 | 44.7 | 44.4 | 223.0 |
| tt_m20 | 4 | 0.9939 | 75.6 | not run | not run | 265.3 |
| tt_m20 | 15 | 3.1889 | 64.5 | not run | not run | 98.5 |
| tt_85 | 0 | 0.1291 | 56.1 | 54.7 | 54.6 | 52.4 |
| tt_85 | 4 | 0.9921 | 87.2 | 88.9 | 88.9 | 48.4 |
| tt_85 | 15 | 3.1286 | 80.6 | not run | not run | 43.1 |
| ss_m20 | 0 | 0.1304 | 61.0 | 44.2 | 44.5 | 88.2 |
| ss_m20 | 4 | 0.9935 | 76.4 | 80.2 | 80.2 | 245.9 |
| ss_m20 | 15 | 3.1434 | 67.2 | 67.1 | 66.9 | 104.7 |
| ss_85 | 0 | 0.1290 | 56.9 | 56.2 | 55.8 | 43.6 |
| ss_85 | 4 | 0.9915 | 88.9 | 91.8 | 91.7 | 99.4 |
| ss_85 | 15 | 3.1371 | 79.1 | not run | not run | 98.0 |
| ff_m20 | 0 | 0.1280 | 39.4 | 44.9 | 45.1 | 235.9 |
| ff_m20 | 4 | 0.9919 | 75.9 | not run | not run | 274.1 |
| ff_m20 | 15 | 3.1893 | 65.7 | not run | not run | 218.9 |
| ff_85 | 0 | 0.1280 | 58.1 | 55.1 | 55.1 | 57.6 |
| ff_85 | 4 | 0.9970 | 78.3 | 78.9 | 78.8 | 40.7 |
| ff_85 | 15 | 3.1228 | 82.4 | 79.4 | not run | 38.3 |

Every case that ran settles inside the row. Code 0 settles in 38.5 to 61.0 us after a cold edge, and the
slowest case is code 4 at ss_85 after a wake, 91.8 us. A wake settles within about 6 us of the cold case
at the same corner and code, except at ss_m20 and code 0, where it is 17 us faster. The two wakes read
within 0.4 us of each other, because the sleep's test current is steered to the dump and never reaches
the core. The final gains are those of the cold cases.

The output at zero input is slower than the gain. After a cold edge at codes 0 and 4 it settles in 223 to
274 us at tt_27, tt_m20 and ff_m20 and in 246 us at ss_m20 and code 4, and after a wake in up to 225 us.
The row judges the gain only, but this is a baseline that moves for a few hundred us after every enable.

### Held nodes in sleep

The plan's hold check ("shovek architecture", Bias, enable and start-up) asks every held gate line and
pair source to stay within one n UT over the 10 ms sleep. The study prints each one's drift, from 1 us
after the sleep begins to the wake edge, as the largest of its three runs, in mV. One n UT is that of the
x converter's quad unit (4.375/20) from the fitted tables of its corner, 39.0 to 48.4 mV.

| Corner | Case | Code | n UT (mV) | inx | gxm | ny | xx.sa | xx.sb | xy.sa | xy.sb | xo1.sa | xo1.sb | xo2.sa | xo2.sb | Beyond n UT |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | wake_plus | 0 | 43.6 | 2.5 | 12.0 | 6.9 | 24.2 | 21.2 | 120.6 | 92.5 | 94.2 | 90.0 | 104.8 | 101.3 | 6 |
| tt_27 | wake_minus | 0 | 43.6 | 2.5 | 12.0 | 6.9 | 24.2 | 21.2 | 120.6 | 92.5 | 94.2 | 90.0 | 104.8 | 101.4 | 6 |
| tt_m20 | wake_plus | 0 | 39.1 | 1.9 | 11.6 | 6.7 | 32.2 | 30.8 | 115.1 | 95.9 | 111.7 | 110.4 | 104.0 | 101.7 | 6 |
| tt_m20 | wake_minus | 0 | 39.1 | 1.9 | 11.6 | 6.7 | 32.2 | 30.8 | 115.1 | 95.9 | 111.7 | 110.4 | 104.0 | 101.7 | 6 |
| tt_85 | wake_plus | 0 | 48.4 | 71.9 | 3.1 | 0.5 | 3.3 | 17.8 | 2.9 | 5.9 | 33.6 | 9.9 | 47.5 | 34.4 | 1 |
| tt_85 | wake_minus | 0 | 48.4 | 71.8 | 2.9 | 0.5 | 2.5 | 17.2 | 2.9 | 5.9 | 33.3 | 9.8 | 47.4 | 34.4 | 1 |
| tt_85 | wake_plus | 4 | 48.4 | 72.0 | 7.4 | 1.0 | 8.0 | 1.1 | 33.9 | 9.5 | 1.4 | 22.5 | 82.4 | 68.3 | 3 |
| tt_85 | wake_minus | 4 | 48.4 | 71.4 | 6.4 | 1.0 | 11.1 | 1.8 | 33.9 | 9.4 | 1.1 | 21.6 | 82.3 | 68.4 | 3 |
| ss_m20 | wake_plus | 0 | 39.0 | 5.7 | 13.9 | 6.7 | 47.8 | 48.0 | 118.8 | 101.6 | 123.0 | 122.3 | 108.3 | 106.8 | 8 |
| ss_m20 | wake_minus | 0 | 39.0 | 5.7 | 13.9 | 6.7 | 47.8 | 48.0 | 118.8 | 101.6 | 123.0 | 122.3 | 108.3 | 106.8 | 8 |
| ss_m20 | wake_plus | 4 | 39.0 | 7.5 | 15.7 | 7.6 | 109.7 | 109.2 | 142.2 | 93.2 | 81.1 | 82.0 | 142.7 | 140.4 | 8 |
| ss_m20 | wake_minus | 4 | 39.0 | 7.5 | 15.7 | 7.6 | 109.7 | 109.2 | 142.2 | 93.2 | 81.1 | 82.0 | 142.7 | 140.4 | 8 |
| ss_m20 | wake_plus | 15 | 39.0 | 4.2 | 12.0 | 2.8 | 106.6 | 107.2 | 71.3 | 19.1 | 29.6 | 28.3 | 78.1 | 76.9 | 5 |
| ss_m20 | wake_minus | 15 | 39.0 | 4.2 | 12.0 | 2.8 | 106.6 | 107.2 | 71.3 | 19.1 | 29.6 | 28.3 | 78.1 | 76.9 | 5 |
| ss_85 | wake_plus | 0 | 48.4 | 36.1 | 10.6 | 2.2 | 22.3 | 13.2 | 67.4 | 28.4 | 68.5 | 53.1 | 81.6 | 72.6 | 5 |
| ss_85 | wake_minus | 0 | 48.4 | 36.1 | 10.6 | 2.2 | 22.4 | 13.1 | 67.4 | 28.5 | 68.6 | 53.3 | 81.7 | 72.6 | 5 |
| ss_85 | wake_plus | 4 | 48.4 | 35.6 | 12.3 | 3.0 | 53.3 | 43.5 | 97.1 | 31.4 | 37.7 | 24.3 | 117.4 | 107.9 | 4 |
| ss_85 | wake_minus | 4 | 48.4 | 35.6 | 12.3 | 3.0 | 53.3 | 43.3 | 97.1 | 31.3 | 37.6 | 24.3 | 117.4 | 107.9 | 4 |
| ff_m20 | wake_plus | 0 | 39.1 | 1.8 | 9.4 | 6.8 | 16.7 | 14.4 | 112.0 | 90.6 | 100.2 | 98.5 | 99.7 | 96.7 | 6 |
| ff_m20 | wake_minus | 0 | 39.1 | 1.8 | 9.4 | 6.8 | 16.7 | 14.4 | 112.0 | 90.6 | 100.2 | 98.5 | 99.7 | 96.7 | 6 |
| ff_85 | wake_plus | 0 | 48.4 | 131.7 | 2.5 | 1.7 | 33.6 | 57.7 | 129.9 | 21.1 | 27.9 | 79.1 | 19.9 | 41.3 | 4 |
| ff_85 | wake_minus | 0 | 48.4 | 131.7 | 2.3 | 2.0 | 33.5 | 57.7 | 131.5 | 22.8 | 28.4 | 79.8 | 19.8 | 41.6 | 4 |
| ff_85 | wake_plus | 4 | 48.4 | 131.4 | 3.7 | 1.6 | 23.7 | 43.7 | 93.7 | 20.1 | 57.4 | 105.1 | 0.1 | 19.7 | 4 |
| ff_85 | wake_minus | 4 | 48.4 | 130.8 | 2.8 | 1.5 | 22.2 | 44.9 | 94.5 | 21.1 | 56.5 | 103.1 | 0.0 | 18.2 | 4 |
| ff_85 | wake_plus | 15 | 48.4 | 130.8 | 5.7 | 4.2 | 25.4 | 44.9 | 101.9 | 50.6 | 60.4 | 88.7 | 47.1 | 63.7 | 6 |

No wake run holds every node within one n UT. At -20 C and 27 C the largest drift of every run is on a
pair source, 107 to 143 mV, and at 85 C the pair sources still reach 132 mV, while the Gx- line and ny
hold within 16 mV. The Gx+ line (inx) holds within 8 mV at -20 C and 27 C but moves 36 mV at ss_85, 72 mV at tt_85 and
131 mV at ff_85 (2.7 n UT), which is the drift that the review found with ideal switches (DR28). ny, which
moved 290 to 405 mV in every wake on the earlier netlist with the output drains joined, now holds within
8 mV. The gain settles after every wake all the same, with the ideal pre-charge at the edge.

### Code step and the Y2 supply

A step from code 4 to code 0 (step_4_0, awake throughout, no boost and no pre-charge) settles at every
corner. These rows come from the first command above.

| Corner | Final gain | Settled (us) | Output at zero input settled (us) | Offset (nA) |
|---|---|---|---|---|
| tt_27 | 0.1319 | 82.8 | 169.3 | -0.295 |
| tt_m20 | 0.1290 | 70.5 | 148.3 | -0.203 |
| tt_85 | 0.1291 | 90.8 | 192.9 | -0.377 |
| ss_m20 | 0.1302 | 71.1 | 150.5 | -0.100 |
| ss_85 | 0.1290 | 95.5 | 195.5 | -0.299 |
| ff_m20 | 0.1279 | 69.8 | 147.1 | -0.298 |
| ff_85 | 0.1280 | 61.3 | 184.2 | -0.466 |

The step settles in 61.3 to 95.5 us, slowest at ss_85 and tt_85, so it comes within 5 us of the row at
ss_85. At ss_m20 it reads 71.1 us, as `make startup-check` does on the same netlist ("VGA", Start-up
check). The output at zero input takes 147 to 196 us after the step.

The attribution check of DR29 runs the cold code-0 case at ss_m20 with the Y2 supply back to one 0.42/20
segment. The study takes no size changes, so the start-up check ran it.

| Y2 supply | Settled (us) | Settled to the operating-point gain (us) | Run |
|---|---|---|---|
| two 0.42/20 segments, as drawn | 61.0 | 68.6 | the cold run above, and `make startup-check` at commit 48b9059, whose netlist is the drawn one ("VGA", Start-up check) |
| one 0.42/20 segment | 46.6 | 45.9 | `python -m shovek.startup_check --set '{"y2.supply": {"w": 0.42, "l": 20}}' --only 0 --name y2_one_segment` at commit 42c25c2 |

The run with `--only` leaves two cases out, so it prints its table and fails. On the redrawn core the
second segment costs about 15 us at ss_m20, while on the core of commit a6797eb the same check read 111.2
us with one segment ("VGA", Start-up check). Both forms settle inside the row here.

### Small-signal figures

`python -m shovek.startup --arrangement precharge_all_x4 --small-signal --workers 2` runs the core without
the study's switches at codes 0 and 15.

| Corner | Code 0 gain (dB) | Code 15 gain (dB) | Range (dB) | Code 15 bandwidth (kHz) | Supply, codes 0 and 15 (nA) |
|---|---|---|---|---|---|
| tt_27 | -17.62 | 9.86 | 27.48 | 22.8 | 151.0, 157.8 |
| tt_m20 | -17.80 | 10.08 | 27.88 | 23.9 | 148.7, 155.6 |
| tt_85 | -17.81 | 9.92 | 27.72 | 20.6 | 153.1, 160.2 |
| ss_m20 | -17.72 | 9.97 | 27.68 | 24.1 | 147.7, 154.3 |
| ss_85 | -17.81 | 9.94 | 27.75 | 21.0 | 152.2, 159.1 |
| ff_m20 | -17.87 | 10.09 | 27.96 | 23.5 | 149.7, 156.7 |
| ff_85 | -17.88 | 9.91 | 27.78 | 19.9 | 154.5, 162.2 |

The supply is the whole block's at rest, with the reference pin at 4 nA.

![Code-0 cold start](vga_startup_study.png)

The plot is written by `python -m shovek.startup --arrangement precharge_all_x4 --plot doc/vga_startup_study.png`
from the cold runs above.

### Cost

One cold case (the pre-charge's operating point and the three 400 us runs) took 58.9 s on one core, and
one wake case 530.2 s, both at tt_27 and code 0. Both were timed around the study's own case function
(shovek.startup.study_case) on a core of their own, while the other runs used three more cores. The wake
cases above took about 3.5 minutes each at ss_m20 and 10.5 minutes at ff_85, each on one core, from the
times their runs ended. The wake's three runs step through the 10 ms sleep at 1 us, so the sleep sets
their cost.

| Part of the grid | Cases | CPU minutes |
|---|---|---|
| cold, codes 0, 4 and 15, every corner | 21 | 21 |
| wake_plus and wake_minus, codes 0, 4 and 15, every corner | 42 | 147 to 441 (371 at 530.2 s each) |
| step_4_0, every corner | 7 | about 5 (44.6 s each at ss_m20, "VGA", Start-up check) |

The grid costs about 3 to 8 CPU hours, or 1.5 to 4 hours on CI's two cores, against the startup bench's
two-core share of 10 minutes in the plan ("shovek architecture", CI budget). The cold cases alone take all of
that share. The 93 CPU minutes that the plan gives for the bench in the study's form (DR25) is also well below
these runs. So
the startup bench must take the form that the plan gives it (DR30), with several copies of the cell in one
transient and the sleep's points limited by count, and its cost must be measured again in that form.

## The study bench

`python -m shovek.startup` (make startup-study) renders the netlist with ideal switches that part each
pair's source from its supply and its reference and output drains from the nodes they feed, part the in
port from the Gx+ gates, the Gx- generator from its line and the DAC from ny, and pull the nfet bias lines
to vss in sleep. Each inner drain has a name of its own (ra, qa and cb in half a or b), so no switch can
land with both ends on its port. A case runs three times, with +IB2, -IB2 and no input at in after the
edge, and the gain is the difference of the first two over 2 IB2.

| Case | Before the edge | After the edge |
|---|---|---|
| cold | every node at the all-off operating point | reference boosted ten times for 10 us, three times to 15 us, then released |
| wake_plus, wake_minus | awake, then 10 ms asleep with +2 IB2 or -2 IB2 driven into in, steered to a dump at vdd/2 | as for cold |
| step_FROM_TO (step_4_0) | awake and settled at code FROM, with code TO's test current already at in | the bits switch to code TO, with no boost and no pre-charge |

Each run prints the last time the gain is outside 1% of its final value (settled), the same for the
output at zero input against 1% of the gain's own output swing, and, for the wakes, the largest movement
of a held gate line or pair source during the sleep, with a second table of every held node's movement.
A waveform still outside its band in the last 20% of the 400 us record fails. The pre-charge arrangements
add ideal sources that hold named nodes at their operating voltage during the tenfold boost, as a replica
would. The study refuses to render a netlist with a pre-charged node that the core does not have, or with
a switch (an S element, or a kit transistor gated by a gain bit, a decoder line or a study control) whose
two ends are one node.

## Arrangements

The levers of "shovek architecture" (Bias, enable and start-up) were compared on the netlist of commit
a7cf6b4, before the core was redrawn, and were not run again. Their wake runs had the output drain
switches with both ends on the port, so the output drains were never parted in sleep. The table ranks
the levers, and precharge_all_x4 was drawn from it, but its figures do not describe the drawn core. On
the redrawn core the sinks' cascode line gc and its mirror's gate kp are pre-charged as well ("VGA",
Start-up check).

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

The arrangements without pre-charge never settled. After a cold edge the nine-unit diode on the reference
pin must charge the DAC's gate line, which carries 160 nfet units, and ten times 4 nA moves it by
tens of mV in the boost. At ss_m20 the code-0 gain was still zero 100 us after the edge in the start,
code0_x4 and small_y1 arrangements. Pre-charging the bias lines and the held gate lines alone leaves the
local loops to slew from their off state, which took 122 to 181 us. Pre-charging every supply gate and
the Y1 sum node as well brought every corner run under 90 us, and raising IB2 and Iy four times at
code 0 halves the remaining tail.
## What the study leaves open

The pre-charge is ideal. Its sources sit at each node's operating voltage for the corner and code, so the
replica that the bias issue builds must come close to that over the corners, and the study does not say
how close is enough. With the line pre-charge alone (precharge) code 0 took 122 to 181 us on the earlier
netlist, so the supply gates and yr are the nodes that matter.

The held nodes do not hold. No wake run keeps every held line and pair source within one n UT, so the hold
check of the startup bench would fail at every corner that was run. The pair sources move most at most
corners, and at 85 C the Gx+ line moves as well. The gain settles after every wake all the same, with the ideal
pre-charge, and the study does not show what the drift costs with a real one.

The output at zero input settles slowly after a cold edge at codes 0 and 4 and after the code step (up to
274 us). The row judges the gain and not the baseline, but the channel sees the baseline move.

Not every case of the grid was run in the time given to this rerun. The wakes at codes 4 and 15 at tt_27,
tt_m20 and ff_m20, at code 15 at tt_85 and ss_85, and wake_minus at code 15 at ff_85 are left out, 17 of
the 42 wake cases, and the settling table marks them "not run".
