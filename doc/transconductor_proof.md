# Transconductor proof with the fitted model

The proof compares what the fitted EKV model predicts for the two transconductor cells with what the
kit's models give for the cells as extracted from their layouts. Both predictions are solved with the
fitted IS, n and UT of each corner (`shovek proof`), so moderate inversion is included. The class-AB cell's
local loops hold each reference device at IB2, so each output device carries IS F(v_ref + Vid/(n UT)), and
Iod = (outp - outn)/2 reduces to 2 IB2 sinh(Vid/(n UT)) in weak inversion. The class-A pair shares its tail
IB1, and Iod reduces to (IB1/2) tanh(Vid/(2 n UT)).

## Bench

The sweep bench (benches/sweep.sp) sweeps Vid from -150 mV to 150 mV in 1 mV steps about each cell's own
vcm line and writes Iod of both cells. The predict bench of signoff/gm.toml runs the same deck and then
`shovek proof compare`, which prints sinh_error_pct and tanh_error_pct: the largest error relative to the
predicted Iod over the points where the prediction is at least 10% of the cell's bias current (IB2 and
IB1), up to the Vid at which the cell's output device reaches IC = 1 (at most 8 n UT for the class-A pair).
A missing, short or garbled sweep file, or a non-number in it, fails the run.

## Results

From `signoff run signoff/gm.toml` on 2026-12-23, on the netlists extracted from the layouts:

| Corner | gm_ratio | static_ratio | sinh error (%) | tanh error (%) |
|---|---|---|---|---|
| tt_27 | 1.004 | 0.754 | 1.35 | 2.46 |
| tt_m20 | 0.993 | 0.750 | 2.74 | 1.75 |
| tt_85 | 1.015 | 0.761 | 1.63 | 2.71 |
| ss_m20 | 0.976 | 0.741 | 6.12 | 3.82 |
| ss_85 | 0.996 | 0.747 | 5.14 | 2.69 |
| ff_m20 | 1.013 | 0.762 | 5.48 | 2.72 |
| ff_85 | 1.037 | 0.781 | 1.98 | 2.05 |

Every row of the proof's specification is met at every corner, and the run ended in SIGNOFF PASS.

## Bias condition

For equal small-signal gm, IB1/IB2 = 8 g(IC_AB)/g(IC_A), where g(IC) = (1 - exp(-sqrt(IC)))/sqrt(IC) is
gm/ID times n UT of a saturated device and each IC is that of the cell's output devices at rest. The cells
run their output devices at one density (one 2/8 unit per IB2 in both), so the ratio is 8 at every corner
whatever the IC, and the drawn tail of sixteen bias copies (IB1 = 32 pin currents, 8 IB2) needs no
rounding. `shovek proof bias` prints, for the cells as drawn:

| Corner | IC of the output devices | IB1/IB2 for equal gm | static ratio |
|---|---|---|---|
| tt_27 | 0.141 | 8.000 | 0.743 |
| tt_m20 | 0.220 | 8.000 | 0.743 |
| tt_85 | 0.124 | 8.000 | 0.743 |
| ss_m20 | 0.204 | 8.000 | 0.743 |
| ss_85 | 0.114 | 8.000 | 0.743 |
| ff_m20 | 0.241 | 8.000 | 0.743 |
| ff_85 | 0.138 | 8.000 | 0.743 |

The static ratio counts 6 IB2 and IB1 with each cell's own bias branches (the pin current and one replica
branch in the class-AB cell, the pin current and a replica branch of twice the pin current in the class-A
cell).

## Open

The cells are still the hand-sized ones. One resize by the sizer, with the pair units at IC 0.1 at tt_27
(2.78/8) and the nfet mirror units at IC 0.01 (1.56/8), kept gm_ratio and static_ratio inside their rows
on the schematic but put the class-AB prediction 12.5% off at ss_85 (`signoff sim signoff/gm.toml predict
--schematic`, 2026-12-23). The deeper density moves the point where the output device reaches IC = 1 out past 130 mV, and the error
there grows towards the end of the sweep (150 mV). The likely cause is the 0.42/10 feedback pfet, which must
carry the reference and output currents of its half, but that has not been shown by a run of the loop node
yet. The plots of the comparison per corner are not made
yet.
