# EKV fit of the lvt devices

The sizer works from three numbers for each device, drawn length, finger width and corner: the specific
current per square IS0, the slope factor n and the threshold VT0 of the EKV charge-based model. `make fit`
extracts them from the kit's own models and writes one table per corner to data/fits/, with the fit report in
data/fits/report.txt (`shovek fit` on its own writes the same into build/fits/). Every figure on this page
comes from that run (`make fit`, 2026-12-23) unless another run is named beside it.

## How the fit is made

For each corner of the specification one ngspice job, run through spicelib, loads the kit's combined
library once and sweeps the gate of every device, length and finger width side by side from -0.4 V to
1.0 V in 5 mV steps, with source and bulk tied. Each geometry is there twice, once with VDS = 0.5 V
(saturated) and once with VDS = 0.05 V. The current is read at the source, so the drain junction's
leakage stays out of it.

| Device | Lengths (um) | Finger widths (um) |
|---|---|---|
| nfet_01v8_lvt | 0.15, 0.25, 0.5, 1, 2, 4, 8, 10 | 0.42, 0.7, 1, 2, 3, 5 |
| pfet_01v8_lvt | 0.35, 0.5, 1, 1.5, 2, 4, 8, 10, 20 | 0.42, 0.7, 1, 2, 3, 5 |

The widths are there because the kit's models are binned and a narrow finger has its own threshold. At
L = 4 um and tt_27 the fitted VT0 of a 0.42 um nfet finger is 17 mV above that of a 2 um finger, which in
weak inversion gives it about 0.62 times the current per square at one gate voltage, and the 0.42 um pfet
finger's VT0 is 8 mV below the 2 um one's (data/fits/tt_27.txt). Each bin of the kit's models spans a
range of L and W, and a parameter interpolated between two fitted points that lie in different bins can be
far off, so the grid holds the bin edges that the cells come near (L = 0.25, 0.5, 1, 2, 4 and 8 um for the
nfet, 0.5, 1, 1.5, 2, 4 and 8 um for the pfet, W = 1, 3 and 5 um) and a point inside the narrowest bin
(W = 0.7 um).

IS0, n and VT0 are fitted by least squares to the logarithm of the saturated sweep, over the points whose
inversion coefficient lies between 0.003 and 3. The band is set from a first guess (the steepest
weak-inversion slope, and the point where gm/ID falls to its value at IC = 1) and set once more from the
first fit. The model is then judged on both sweeps: every point with IC from 0.01 to 1 whose current is
more than 20% off is listed in the report and printed by `shovek fit`. The seven corners take about 61 s on
two cores (`make fit-benchmark`, 2026-12-23) and about 18 s on eight.

Between fitted points the sizer interpolates ln IS0, n and VT0 linearly in 1/L and 1/W, as the kit's bins vary their own parameters. It never
extrapolates past the fitted lengths and widths, and a device wider than 5 um is drawn as fingers.

Devices sized for 5 nA at lengths and widths off the grid carry their current within 8.5% when simulated
at the gate voltage that the sizer gives, the worst being the pfet at L = 0.7 um (`make probes`,
benches/probes/sizer_accuracy.py, at tt_27, tt_m20, ss_m20, ff_m20 and ff_85). On the grid the error is
the fit's own, within 5.9%.

## Results

Worst error over IC 0.01 to 1, in percent, saturated sweep over small-VDS sweep, at the 2 um finger
width (data/fits/report.txt has every width):

| Device | L (um) | tt_27 | tt_m20 | tt_85 | ss_m20 | ss_85 | ff_m20 | ff_85 |
|---|---|---|---|---|---|---|---|---|
| nfet | 0.15 | 3.3/130.7 | 2.7/170.6 | 3.6/107.8 | 2.2/122.8 | 3.3/90.0 | 3.2/297.3 | 3.8/161.4 |
| nfet | 0.25 | 1.2/40.8 | 1.0/51.0 | 2.0/42.9 | 1.1/48.9 | 1.8/40.1 | 0.8/53.8 | 2.1/46.4 |
| nfet | 0.5 | 1.3/23.9 | 1.0/23.3 | 2.0/27.4 | 1.1/22.8 | 2.0/26.6 | 1.0/23.9 | 2.0/27.9 |
| nfet | 1 | 0.9/16.3 | 2.0/23.7 | 1.2/17.9 | 1.9/23.8 | 1.3/18.1 | 1.9/23.6 | 1.3/18.3 |
| nfet | 2 | 1.4/7.7 | 2.8/13.4 | 0.8/6.7 | 2.8/13.5 | 0.8/6.5 | 2.8/13.3 | 0.7/7.0 |
| nfet | 4 | 1.0/4.4 | 2.4/8.7 | 1.1/5.2 | 2.3/8.8 | 1.1/5.2 | 2.4/8.7 | 1.1/5.3 |
| nfet | 8 | 1.0/4.0 | 2.3/8.3 | 1.1/4.8 | 2.3/8.4 | 1.1/4.8 | 2.3/8.3 | 1.1/4.8 |
| nfet | 10 | 1.1/4.0 | 2.3/8.2 | 1.1/4.1 | 2.3/8.2 | 1.1/4.1 | 2.3/8.2 | 1.1/4.1 |
| pfet | 0.35 | 2.0/270.8 | 2.5/317.6 | 1.4/225.4 | 2.5/302.8 | 1.5/213.8 | 2.4/335.0 | 1.4/237.4 |
| pfet | 0.5 | 2.4/144.7 | 3.7/169.5 | 1.4/121.3 | 3.7/162.3 | 1.3/116.4 | 3.6/177.1 | 1.4/126.5 |
| pfet | 1 | 1.9/62.5 | 4.0/70.0 | 0.7/60.2 | 4.1/69.3 | 0.7/59.3 | 4.0/70.8 | 0.7/61.0 |
| pfet | 1.5 | 3.6/39.7 | 5.7/47.5 | 1.7/36.8 | 5.5/47.3 | 1.8/36.2 | 5.6/47.4 | 1.6/36.9 |
| pfet | 2 | 3.5/34.2 | 5.8/38.8 | 1.6/31.8 | 5.8/38.5 | 1.5/31.1 | 5.7/39.3 | 1.5/32.1 |
| pfet | 4 | 3.2/21.3 | 5.6/22.3 | 1.4/19.4 | 5.7/22.2 | 1.3/19.0 | 5.7/22.3 | 1.3/19.2 |
| pfet | 8 | 2.9/13.8 | 5.6/12.6 | 1.2/12.4 | 5.7/12.4 | 1.2/11.9 | 5.6/12.8 | 1.3/12.0 |
| pfet | 10 | 2.9/13.7 | 5.6/12.6 | 1.2/12.3 | 5.6/12.8 | 1.2/11.9 | 5.6/12.8 | 1.3/12.5 |
| pfet | 20 | 2.9/13.5 | 5.5/12.9 | 1.2/12.1 | 5.6/12.7 | 1.2/11.7 | 5.5/13.1 | 1.3/12.3 |

In saturation every device, length and width holds within 5.9% at every corner (the worst is the 0.7/4
pfet at ff_m20). At VDS = 0.05 V, 14185 points miss the 20% band, the worst at +358.1% (the 3/0.35 pfet at
ff_m20). Every one of them is in the small-VDS sweep of the nfet at L up to 1 um or the pfet at L up to
4 um, except a few points near IC 1 of the 0.42 um pfet at L = 8 and 10 um (up to 21.9%). The fit
requirement is therefore not met, and the miss stands in signoff/pending with its count and worst error.

## Why the small-VDS sweep misses

The three-number model has no drain-induced barrier lowering. In weak inversion it predicts that the
current at VDS = 0.05 V is 1 - exp(-VDS/UT) = 0.855 of the saturated one at 27 C, whatever the length.
The kit's models give much less for short devices, because the barrier at the source is lower at 0.5 V
than at 0.05 V (`make probes`, benches/probes/ekv_joint_fit.py, at tt_27, W = 2 um and IC 0.03):

| L (um) | nfet | pfet |
|---|---|---|
| 0.15 | 0.371 | |
| 0.35 | | 0.229 |
| 0.5 | 0.721 | |
| 1 | 0.724 | 0.522 |
| 4 | 0.811 | 0.743 |
| 10 | 0.815 | 0.811 |
| 20 | | 0.812 |

Where the kit's ratio is k times smaller than the model's, the errors of the two sweeps at one gate voltage
differ by that factor, and two errors within 20% differ by at most 1.2/0.8 = 1.5. So no single VT0 holds
both sweeps once k exceeds 1.5, which is the case for the pfet at 1 um (k = 1.64) and shorter and for the
nfet at 0.15 um (k = 2.3). The pfet at 4 um and the nfet at 0.5 and 1 um (k of 1.15 to 1.19) could be
held within 20% by a compromise fit, but only by moving the saturated error by about as much.

## Attempts

1. Both sweeps fitted together, with the band of inversion coefficients following the fit until it
   settled. On the pfet at 0.35 um it never settled: each smaller IS moved the band further down the
   sweep, and n ran to its lower bound. No table was written.
2. Both sweeps fitted together, with the band set twice as now (benches/probes/ekv_joint_fit.py, `make
   probes`). 12403 points missed, the worst at 181.7% (the 3/0.35 pfet at ff_m20), and the saturated
   error rose to 80.9% (the 3/0.35 pfet) and 68.6% (the 3/0.15 nfet), where the sizer works.
3. The saturated sweep alone fitted, both judged (the fitter as it stands). 14185 points missed, all at
   small VDS, and the saturated error is at most 5.9%.

The third is kept because the sizer sizes saturated devices. Holding the small-VDS sweep as well needs a
fourth parameter (a barrier-lowering coefficient on VT0), which the three-number model does not have. Every
device in the proof cells is 4 um or longer, except the short nfet of each mirror unit (0.5 um), which sits
under its long partner at a small VDS where this error applies.
