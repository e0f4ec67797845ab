# The transconductor proof cells

sinh_gm and tanh_gm are the two transconductors of the sizing proof. Both take a differential gate voltage
Vid and give two output branch currents, and the differential output current Iod is half the difference of
the two. In weak inversion the class-AB cell gives Iod = 2 IB2 sinh(Vid/(n UT)) and the class-A cell gives
Iod = (IB1/2) tanh(Vid/(2 n UT)), so the two have the same small-signal gm when IB1 = 8 IB2. The cells here
were sized by hand from those equations, with IB2 = 5 nA and IB1 = 40 nA, before the fitted model exists.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.0 V supply and ground |
| ibias | input | bias current into the cell, 1.25 nA (IB2/4) |
| inp, inn | input | gates of the input pairs |
| outp, outn | output | output branch currents, out of the cell; outp rises with Vid = inp - inn |
| vcm | output | common-mode line for the inputs, generated inside the cell |

## sinh_gm

The cell is two exponential transconductors. In each, a pfet reference device (1 unit of W/L = 2/8) and an
output device (2 units) share a source node. The reference's drain is loaded by an nfet sink of IB2, and the
drain voltage drives the gate of a feedback pfet (0.42/10) from vdd to the shared source. The loop holds the
reference at exactly IB2 whatever its gate does, so the output carries 2 IB2 exp(dV/(n UT)), where dV is the
reference's gate minus the output's gate. Half A has its reference on inp and its output on inn, half B the
other way round, so outp carries 2 IB2 exp(Vid/(n UT)) and outn carries 2 IB2 exp(-Vid/(n UT)). At rest the
cell draws 2 IB2 in the references and 4 IB2 in the outputs.

The feedback pfet needs some VSD, and the reference's drain must stay below the shared source. Both follow
from where the input common mode puts the shared source, and the lvt pfet's VSG moves by about 0.4 V over
the corners (0.56 V at ss_m20 to 0.18 V at ff_85 for one diode-connected unit at 5 nA, from the probe deck
benches/probes/pfet_unit_vsg.sp run by `make probes`). No fixed input common mode serves
every corner at 1.0 V, so each cell makes its own common-mode line, vcm. A replica pfet at the density of
the pair units (0.5/8 at the pin current) is diode-connected onto vcm, and its source is fed from vdd by a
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

Every nfet copy is one mirror unit: a 2/8 device under a 2/0.5 device on the same gate. The short upper device
holds the long one's drain near its source, so the copy ratio stays flat when the copy's drain moves. A plain 2/8 copy
with its drain at 0.64 V, where the sinks of sinh_gm sit, carries 9.7% more than its diode at ff_85, whose
VGS is 0.21 V there, and the self-cascoded unit carries 2.1% more (benches/probes/nfet_copy.sp, `make probes`). Every pfet that carries bias has a VSG above 4 UT at ff_85 (the smallest is the replica's,
0.18 V), and the operating-point tables in op_sinh_gm.md and op_tanh_gm.md list every device at ss_m20 and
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

The hand figures are gm = 2 IB2/(n UT) = 193 nS for sinh_gm and IB1/(4 n UT) = 193 nS for tanh_gm at tt_27,
with n = 2.0 read off the kit's diode-connected 2/8 pfet (its VSG rises 70 mV from 1.25 nA to 5 nA at tt_27,
so n = 1.96, from benches/probes/pfet_unit_vsg.sp run by `make probes`), so the predicted gm ratio is 1.00 and
the predicted static ratio is 32.5/43.75 = 0.743. The output devices of sinh_gm and the pair devices of
tanh_gm run at the same current density, so both see the same moderate-inversion loss of gm/ID and the gm
ratio holds over the corners.

The sweep bench (benches/sweep.sp) gave these figures on the schematic netlists, from
`signoff sim signoff/gm.toml sweep --schematic` on 2026-12-22:

| Corner | sinh_gm static (nA) | tanh_gm static (nA) | static_ratio | sinh_gm gm (nS) | tanh_gm gm (nS) | gm_ratio |
|---|---|---|---|---|---|---|
| tt_27 | 32.90 | 43.61 | 0.754 | 189.6 | 188.8 | 1.004 |
| tt_m20 | 32.38 | 43.20 | 0.750 | 200.8 | 202.3 | 0.993 |
| tt_85 | 33.15 | 43.58 | 0.761 | 177.0 | 174.4 | 1.015 |
| ss_m20 | 31.53 | 42.54 | 0.741 | 195.5 | 200.3 | 0.976 |
| ss_85 | 32.86 | 43.98 | 0.747 | 176.7 | 177.4 | 0.996 |
| ff_m20 | 32.98 | 43.30 | 0.762 | 204.1 | 201.4 | 1.013 |
| ff_85 | 33.42 | 42.82 | 0.781 | 176.2 | 169.9 | 1.037 |

The same bench on the netlists extracted from the layouts (`signoff run signoff/gm.toml` on 2026-12-22,
Magic extraction with wiring capacitance) gave the same figures to the third digit: gm_ratio from 0.976
(ss_m20) to 1.037 (ff_85) and static_ratio from 0.741 (ss_m20) to 0.781 (ff_85). The bench is a DC bench, so
the wiring capacitance does not enter it.

The smallest VDS margins are in the feedback pfets of sinh_gm and the tail of tanh_gm at ff_85, each
about 0.14 V against a 4 UT of 0.124 V.

## Layout

Both cells are drawn by the cell builder in shovek/layout from their netlists: devices in rows (pfets in
one nwell tied to vdd, nfets over p tap strips), every source, drain and gate contact brought by a met1 stub
to a routing channel with one met2 track a net, and a closed p tap guard ring on vss around the cell. Every
port is labelled on metal in the top cell. sinh_gm is 59.0 um by 49.6 um (2925 um2) and tanh_gm 122.3 um by
86.5 um (10573 um2), most of it the sixteen tail chains and thirty-two load units. Devices are placed in
netlist order, so the pairs are neither interdigitated nor common-centroid; the proof rows hold no mismatch
figure, and matched placement comes with the quad generator of the VGA.
