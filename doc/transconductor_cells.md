# The transconductor proof cells

sinh_gm and tanh_gm are the two transconductors of the sizing proof. Both take a differential gate voltage
Vid and give two output branch currents, and the differential output current Iod is half the difference of
the two. In weak inversion the class-AB cell gives Iod = 2 IB2 sinh(Vid/(n UT)) and the class-A cell gives
Iod = (IB1/2) tanh(Vid/(2 n UT)), so the two have the same small-signal gm when IB1 = 8 IB2, with
IB2 = 5 nA and IB1 = 40 nA here. The pair units, their replica and the nfet mirror units are sized by the
sizer (shovek/cells.py calls it) from the fitted model at tt_27: the pfet units at IC 0.1 and the nfet units
at IC 0.01. The long bias pfets follow the pfet rule. How the cells compare with the fitted model's
large-signal predictions is in transconductor_proof.md.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.0 V supply and ground |
| ibias | input | bias current into the cell, 1.25 nA (IB2/4) |
| inp, inn | input | gates of the input pairs |
| outp, outn | output | output branch currents, out of the cell; outp rises with Vid = inp - inn |
| vcm | output | common-mode line for the inputs, generated inside the cell |

## sinh_gm

The cell is two exponential transconductors. In each, a pfet reference device (1 unit of W/L = 2.78/8) and an
output device (2 units) share a source node. The reference's drain is loaded by an nfet sink of IB2, and the
drain voltage drives the gate of a feedback pfet (0.7/10) from vdd to the shared source. The loop holds the
reference at exactly IB2 whatever its gate does, so the output carries 2 IB2 exp(dV/(n UT)), where dV is the
reference's gate minus the output's gate. Half A has its reference on inp and its output on inn, half B the
other way round, so outp carries 2 IB2 exp(Vid/(n UT)) and outn carries 2 IB2 exp(-Vid/(n UT)). At rest the
cell draws 2 IB2 in the references and 4 IB2 in the outputs.

The feedback pfet carries the reference and output currents of its half. Where the output device reaches
IC = 1, which at IC 0.1 at rest is about 20 IB2, a 0.42/10 feedback pfet could not follow, and the
class-AB cell missed its prediction by 12.5% at ss_85 (attempts in transconductor_proof.md). At 0.7/10
its VSG at ff_85 is 0.315 V at rest, which leaves the reference 0.162 V of VSD, 1.2 UT above 4 UT.

The feedback pfet needs some VSD, and the reference's drain must stay below the shared source. Both follow
from where the input common mode puts the shared source, and the lvt pfet's VSG moves by about 0.4 V over
the corners (0.56 V at ss_m20 to 0.18 V at ff_85 for one diode-connected unit at 5 nA, from the probe deck
benches/probes/pfet_unit_vsg.sp run by `make probes`). No fixed input common mode serves
every corner at 1.0 V, so each cell makes its own common-mode line, vcm. A replica pfet at the density of
the pair units (0.76/8 at the pin current) is diode-connected onto vcm, and its source is fed from vdd by a
stack of six 0.42/20 pfets whose gates are also on vcm. The stack runs at about eighteen times the density of
the pair units, and its VSG exceeds the pair's by about 0.14 V at ss_m20 and at ff_85 (the feedback pfets'
VSD in the operating-point tables). When the inputs sit on vcm, every shared
source settles at vdd less that difference, which is the VSD that the feedback pfets and the class-A tail get.

## tanh_gm

The class-A cell is a pfet pair (4 units on each side) with a tail of IB1 and nfet loads of IB1/2. The tail
is sixteen copies of the bias stack (three 0.42/20 pfets in series, gates on vcm), so it mirrors the stack at
a matched VSD. The replica branch of this cell runs at twice the pin current, which halves the tail's copy
ratio and raises the stack's VSG, so three segments give the VSD that six give in sinh_gm.

## Shared bias details

Every nfet copy is one mirror unit: a 1.56/8 device under a 1.56/0.5 device on the same gate. The short upper device
holds the long one's drain near its source, so the copy ratio stays flat when the copy's drain moves. A plain 2/8 copy
with its drain at 0.64 V, where the sinks of sinh_gm sit, carries 9.7% more than its diode at ff_85, whose
VGS is 0.21 V there, and the self-cascoded unit carries 2.1% more (benches/probes/nfet_copy.sp, `make probes`,
2/8 and 2/0.5 devices). Every pfet that carries bias has a VSG above 4 UT at ff_85 (the smallest is the replica's,
0.176 V), and the operating-point tables in op_sinh_gm.md and op_tanh_gm.md list every device at ss_m20 and
ff_85.

The kit's binned models do not scale a multi-finger device with the nf parameter: at tt_27 a pfet with
w=8 l=8 nf=4 carried 19 nA where four single 2/8 fingers at the same VSG and VSD carried 30 nA
(benches/probes/pfet_fingers.sp, `make probes`). Every netlist line is therefore one finger size, and
parallel fingers are written with m (on kit devices only). A series chain of gates on one strip keeps its
inner nodes private, so parallel chains are written out one by one.

## Bias condition and static currents

| Branch | sinh_gm (nA) | tanh_gm (nA) |
|---|---|---|
| Pin current (nfet diode) | 1.25 | 1.25 |
| Replica and stack | 1.25 | 2.50 |
| References, 2 IB2 | 10 | |
| Outputs at rest, 4 IB2 | 20 | |
| Tail, IB1 | | 40 |
| Total | 32.5 | 43.75 |

In weak inversion gm = 2 IB2/(n UT) = 193 nS for sinh_gm and IB1/(4 n UT) = 193 nS for tanh_gm at tt_27,
with n = 2.0 read off the kit's diode-connected 2/8 pfet (its VSG rises 70 mV from 1.25 nA to 5 nA at tt_27,
so n = 1.96, from benches/probes/pfet_unit_vsg.sp run by `make probes`), so the gm ratio is 1.00 and the
static ratio is 32.5/43.75 = 0.743. The output devices of sinh_gm and the pair devices of tanh_gm run at the
same current density, so both see the same moderate-inversion loss of gm/ID and the gm ratio holds over the
corners.

The sweep bench gave these figures on the netlists extracted from the layouts (`signoff run signoff/gm.toml`
on 2026-12-23, Magic extraction with wiring capacitance), when it still ran the whole sweep deck
benches/sweep.sp. It now runs benches/sweep_gm.sp, which reads gm and the static current at the same points,
and tests/test_sweep.py holds the two decks to each other:

| Corner | sinh_gm static (nA) | tanh_gm static (nA) | static_ratio | sinh_gm gm (nS) | tanh_gm gm (nS) | gm_ratio |
|---|---|---|---|---|---|---|
| tt_27 | 33.04 | 43.65 | 0.757 | 195.2 | 193.3 | 1.010 |
| tt_m20 | 32.54 | 43.18 | 0.754 | 205.3 | 204.9 | 1.002 |
| tt_85 | 33.33 | 43.68 | 0.763 | 182.3 | 179.0 | 1.018 |
| ss_m20 | 31.77 | 42.45 | 0.749 | 200.7 | 202.6 | 0.990 |
| ss_85 | 33.05 | 43.84 | 0.754 | 182.3 | 181.1 | 1.007 |
| ff_m20 | 33.09 | 43.40 | 0.762 | 208.3 | 204.7 | 1.017 |
| ff_85 | 33.72 | 43.22 | 0.780 | 180.6 | 175.7 | 1.028 |

The smallest VDS margins at ff_85 are in the feedback pfets of sinh_gm (0.153 V) and the tail of tanh_gm
(0.156 V), against a 4 UT of 0.124 V, and the reference devices of sinh_gm keep 0.162 V.

## Layout

Both cells are drawn by the cell builder in shovek/layout from their netlists: devices in rows (pfets in
one nwell tied to vdd, nfets over p tap strips), every source, drain and gate contact brought by a met1 stub
to a routing channel with one met2 track a net, and a closed p tap guard ring on vss around the cell. Every
port is labelled on metal in the top cell. sinh_gm measures 2955 um2 and tanh_gm
10485 um2 (the area figures of `signoff run signoff/gm.toml`), most of it the sixteen tail chains and thirty-two load units. Devices are placed in
netlist order, so the pairs are neither interdigitated nor common-centroid; the proof rows hold no mismatch
figure, and matched placement comes with the quad generator of the VGA.
