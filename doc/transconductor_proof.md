# Transconductor proof with the fitted model

The proof compares what the fitted EKV model predicts for the two transconductor cells with what the
kit's models give for the cells as extracted from their layouts. Both predictions are solved with the
fitted IS, n and UT of each corner (`shovek proof`), so moderate inversion is included. The class-AB cell's
local loops hold each reference device at IB2, so each output device carries IS F(v_ref + Vid/(n UT)), and
Iod = (outp - outn)/2 reduces to 2 IB2 sinh(Vid/(n UT)) in weak inversion. The class-A pair shares its tail
IB1, and Iod reduces to (IB1/2) tanh(Vid/(2 n UT)).

## Bench

The sweep deck (benches/sweep.sp) sweeps Vid from -150 mV to 150 mV in 1 mV steps about each cell's own vcm
line and writes Iod of both cells. The predict bench of signoff/gm.toml runs it and then `shovek proof
compare`, which prints sinh_error_pct and tanh_error_pct: the largest error relative to the predicted Iod over
the points where the prediction is at least 10% of the cell's bias current (IB2 and IB1), up to the Vid at
which the cell's output device reaches IC = 1 (at most 8 n UT for the class-A pair). A missing, short or
garbled sweep file, or a non-number in it, fails the run.

## Results

From `signoff run signoff/gm.toml` on 2026-12-23, on the netlists extracted from the layouts:

| Corner | gm_ratio | static_ratio | sinh error (%) | tanh error (%) |
|---|---|---|---|---|
| tt_27 | 1.010 | 0.757 | 0.93 | 1.99 |
| tt_m20 | 1.002 | 0.754 | 3.63 | 3.71 |
| tt_85 | 1.018 | 0.763 | 2.00 | 2.38 |
| ss_m20 | 0.990 | 0.749 | 6.81 | 5.82 |
| ss_85 | 1.007 | 0.754 | 1.28 | 2.01 |
| ff_m20 | 1.017 | 0.762 | 5.79 | 2.67 |
| ff_85 | 1.028 | 0.780 | 1.97 | 2.32 |

Every row of the proof's specification is met at every corner, and the run ended in SIGNOFF PASS. The
tightest are sinh_prediction at ss_m20 (6.8% against 10%) and static_ratio at ff_85 (0.780 against 0.8).

![Iod against the predictions](transconductor_proof.png)

The plot is made by `shovek proof plot` (`make proof-plot`), which runs the sweep deck on the schematic
netlists at every corner. The dashed predictions end where each cell's output device reaches IC = 1.

## Bias condition

For equal small-signal gm, IB1/IB2 = 8 g(IC_AB)/g(IC_A), where g(IC) = (1 - exp(-sqrt(IC)))/sqrt(IC) is
gm/ID times n UT of a saturated device and each IC is that of the cell's output devices at rest. Both
cells are sized at one density (one 2.78/8 unit per IB2, IC 0.1 at tt_27), so the recomputed ratio is 8 at
every corner and the drawn tail of sixteen bias copies (IB1 = 32 pin currents, 8 IB2) needs no rounding.
`shovek proof bias` prints:

| Corner | IC of the output devices | IB1/IB2 for equal gm | static ratio |
|---|---|---|---|
| tt_27 | 0.100 | 8.000 | 0.743 |
| tt_m20 | 0.157 | 8.000 | 0.743 |
| tt_85 | 0.088 | 8.000 | 0.743 |
| ss_m20 | 0.142 | 8.000 | 0.743 |
| ss_85 | 0.081 | 8.000 | 0.743 |
| ff_m20 | 0.174 | 8.000 | 0.743 |
| ff_85 | 0.098 | 8.000 | 0.743 |

The static ratio counts 6 IB2 and IB1 with each cell's own bias branches (the pin current and one replica
branch in the class-AB cell, the pin current and a replica branch of twice the pin current in the class-A
cell). The simulated ratio sits 0.006 to 0.037 above it.

## Sizing attempts

| Attempt | Sizes | Worst sinh error | Run |
|---|---|---|---|
| 1 | hand sizes: 2/8 units (IC 0.14 at tt_27), 0.5/8 replica, 2/8 nfet units, 0.42/10 feedback | 6.1% (ss_m20) | `signoff run signoff/gm.toml`, 2026-12-23, at commit 071b9e2 |
| 2 | sizer: 2.78/8 units (IC 0.1), 0.76/8 replica, 1.56/8 nfet units (IC 0.01), 0.42/10 feedback | 12.5% (ss_85, at 150 mV) | `signoff sim signoff/gm.toml predict --schematic`, 2026-12-23 |
| 3 | as 2 with a 1/10 feedback pfet | 6.8% (ff_m20) | the same, schematic |
| 4 | as 2 with a 0.7/10 feedback pfet (drawn) | 6.8% (ss_m20) | `signoff run signoff/gm.toml`, extracted |

The deeper density of attempt 2 moves the point where the output device reaches IC = 1 out to about 20 IB2,
which the 0.42/10 feedback pfet could not carry, so the error grew towards the end of the sweep. The 1/10
device held the prediction but left the reference devices only 0.6 UT above 4 UT of VSD at ff_85 (its
lower VSG sets the reference's drain), so the drawn cell takes 0.7/10, which keeps 1.2 UT.
