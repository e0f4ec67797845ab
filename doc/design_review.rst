Design review table
===================

Each row is one finding of "Design review of the VGA plan", or one case found in a second reading of
"shovek architecture" and the specification, with the case that fails, its severity, what the design does
about it and what covers it. "Not covered yet" names the stage of the work that will cover it: the fitter and sizer, the proof with the fitted model, the VGA
core, bias and start-up, the layout, the planted faults, or the release views.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - Supply current at code 15, ff_85: the first budget summed past 250 nA once every copy and the
       PTAT rise were counted.
     - high
     - New core with one definition of Iod, budget recounted with every copy, and a ceiling of 185 nA at
       tt_27.
     - Not covered yet: the supply_current row comes with bias, enable and the DAC, and the budget test
       with the sizer.
   * - DR2
     - Unity gain at code 4, tt_m20: the per-device threshold sigma of the kit was read as a pair sigma.
     - high
     - The sizer takes the per-device sigma from the kit's files and uses sqrt(2) of it for a pair.
     - In part: the sizer reads sw_mm_vth0 of each lvt device from the kit's files and takes sqrt(2) of it for
       a pair (tests/test_size.py, test_threshold_sigma_and_oxide_come_from_the_cards and
       test_pair_sigma_is_root_two_of_one_device), and its pair sigma is held within 15% of a 40-sample
       tt_mm Monte Carlo of one nfet pair and one pfet pair (test_nfet_pair_sigma_against_monte_carlo and
       test_pfet_pair_sigma_against_monte_carlo), which tells sigma from sqrt(2) sigma. The unity_gain_spread
       row comes with the VGA core.
   * - DR3
     - Bandwidth at code 15, tt_m20: matched devices put 4.3 pF on the signal node.
     - high
     - Only Gx+ carries the signal, and the node capacitance comes from the matching sizes.
     - The bandwidth row at every corner, held on the schematic by the ac bench (code 15), and the sizer's
       node table (tests/test_size.py, test_node_capacitance_conductance_and_time_constant). The ac deck is
       checked on an ideal stand-in with a pole just under 10 kHz (tests/test_vga_benches.py), and the
       drawn cell's bandwidth at tt_27 against two hand figures (tests/test_vga_hand.py): the in node's
       single pole and the two-pole loop with the fold mirror both read well under the bench, so both
       stand as listed misses of the single-pole model of "shovek architecture" (Dynamics); "VGA"
       (Benches) gives the figures.
   * - DR4
     - Start-up at ss_m20: the release tail after the boost takes more than 100 us.
     - high
     - Every gain-path node has C n UT / I at or below 14 us at ss_m20, with stepped release and nine-unit
       diodes on the large gate lines.
     - In part: the sizer's node table gives C n UT / I of every bias node at ss_m20 and picks the slowest
       (tests/test_size.py, test_node_capacitance_conductance_and_time_constant and
       test_slowest_bias_node_in_both_orders). No limit is applied yet, because the weight of each node in
       the gain comes with the VGA core. The enable_settle row comes with bias and start-up.
   * - DR5
     - A long pfet output mirror at ff_85: VSG of 63 mV, a copy error of 10% and 2.87 nA of leakage.
     - medium
     - The pfet rule limits W/L for the current. In the proof cells every pfet that carries bias has a VSG
       above 4 UT at ff_85 (the least is 0.18 V, the replica of sinh_gm).
     - In part: the operating-point tables of both cells at ss_m20 and ff_85 flag any pfet whose VSG is
       under 4 UT, with a test of a case just past the limit (tests/test_optable.py), and the sizer's cell
       table adds each device's IC, gm/ID and VGS and VDS margins over 4 UT at ss_m20 and ff_85, flagging
       every pfet under 4 UT at ff_85 (tests/test_size.py, test_vsg_just_under_four_ut_at_ff_85_is_flagged).
       The powerdown_current row is not covered yet.
   * - DR6
     - Unity gain at tt_m20 with a multiplier-divider quad of k near 200: no area meets the row.
     - high
     - The quads are gone; every translinear pair shares its source and the pairs run at one density.
     - The unity_gain_spread row, 40 fixed-seed samples at every corner from the unity bench, held on the
       schematic. The row misses at the hot corners (see the pending list). No test yet holds the netlist's
       quad devices to whole units; the equal-unit generator test comes with the layout.
   * - DR7
     - y loop at code 15 with the x loop's compensation: 22 degrees of phase margin.
     - medium
     - The y loop is sized for its own span of transconductance.
     - The loop bench's pm_y row at all 16 codes at every corner, held on the schematic and missing at
       codes 0 and 2 to 9 (see the pending list).
   * - DR8
     - The planted mis-sized device in a Y2 quad moves the unity gain by 0.45 dB only, so nothing fails.
     - medium
     - The fault widens a Y1 quad device by a factor worked out to move the mean by more than 1 dB.
     - Not covered yet: the fault entry with the planted faults; it stands on the pending list.
   * - DR9
     - Translinear loop whose pairs run at different densities computes a power law (+1.57 dB at code 4).
     - high
     - Equal densities at the unity code, and a loop bench at real densities at codes 0, 4 and 15.
     - The translinear bench (make translinear, tests/test_translinear.py) at codes 0, 4 and 15 at every
       corner, whose hot corners are listed misses, and the unity_gain_spread row at every corner.
   * - DR10
     - static_ratio once the bias is mirrored inside the cells: a 1 to 8 turnaround branch put it at 0.623.
     - medium
     - Both cells carry a pin current of IB2/4 and a replica branch that makes their common-mode line.
       The class-A overhead is 3.75 nA (about IB1/11, above the IB1/14 guide) and the class-AB overhead
       2.5 nA, which puts the predicted ratio at 0.743. The class-A tail mirrors the bias stack, so no
       turnaround branch is needed.
     - The static_ratio row of signoff/gm.toml at every corner (0.749 to 0.780 on the extracted netlists of
       the cells as resized by the sizer), the sweep bench against a hand calculation of the static currents
       at tt_27, and the ratio that `shovek proof bias` predicts from the fitted model (0.743) against the
       sweep's at tt_27 within 3% (tests/test_sweep.py, test_predicted_static_ratio_against_the_sweep).
   * - DR11
     - The steps bench was never run because no row used it.
     - medium
     - The specification has the stretch row gain_step_settle.
     - Not covered yet: the steps bench comes with the DAC; the row stands on the pending list.
   * - DR12
     - Gain range at four corners under 24 dB: Y1 Y2 was taken as IBY squared, not (2 IBY) squared.
     - high
     - One convention (branch differences taken whole) and every figure recomputed from it.
     - The gain_range row at every corner, held on the schematic by the ac bench, the project's
       gain_range_mismatch row over mismatch, and the translinear bench's code-15 over code-0 hold.
   * - DR13
     - Start-up at code 0, ss_m20: a Y copy made outside the y loop settled in 124 us.
     - high
     - The copies that bias the output cells are made inside the y loop.
     - Not covered yet: the enable_settle row at code 0, cold and wake cases, with bias and start-up.
   * - DR14
     - Start-up at ss_m20 with nfet quads: the Gx- line's slew current enters as input.
     - high
     - pfet quads with wells on the pair sources, and Gx- and in held through the sleep.
     - Not covered yet: the enable_settle row and the startup bench's in-node current.
   * - DR15
     - Start-up at all codes with nfet quads: IB2 comes through a pfet fold with a 28 us time constant.
     - medium
     - pfet quads, whose references take IB2 as an nfet sink on the DAC line.
     - Not covered yet: the enable_settle and unity_gain_spread rows.
   * - Second review, case 1
     - Gain range over mismatch: at code 0 the gain follows Y1 - Y2, a tenth of Y1, so a 2% error in the
       Y1 output cell moves the code-0 gain by about 20%, and the output-cell quads sit outside the y loop.
       The plain ac run and the code-4 Monte Carlo would both pass while about one part in twelve misses
       24 dB at -20 C. This holds on the figures of "shovek architecture" (Core, Current budget and Matching); it was worked
       out by arithmetic only, since nothing is built to simulate yet.
     - high
     - Not built yet. The rule for the VGA core: the variance table carries the code-0 weights, and IBY or
       the quad area is set so that gain_range holds at 3 sigma, checked by a Monte Carlo of codes 0 and 15
       at every corner.
     - Not covered yet: the gain_range row, with its reason, stands on the pending list until the VGA core
       and that Monte Carlo exist.
   * - Second review, case 2
     - The in node during sleep: if the amplifier before the VGA keeps driving IB2, 40 pC arrive in 10 ms,
       far more than the node's few pF can hold, and a negative current turns on an nfet isolation switch.
       A startup bench that applies the input only at the en edge would pass. This holds on the figures of
       "shovek architecture" (Bias, enable and start-up); it was worked out by arithmetic only, since nothing
       is built to simulate yet.
     - high
     - Not built yet. The rule for bias and enable: in sleep the gates are isolated and the port's current
       is steered to a low-impedance node near the in voltage, and the wake case of the startup bench drives
       +IB2 and -IB2 into in through the whole sleep.
     - Not covered yet: the enable_settle row, with its reason, stands on the pending list until the startup
       bench exists.
   * - DR16
     - Gain range at code 0 under mismatch, tt_m20: with IBY = 2 nA a 1.1% error in one output cell
       became about 15% of the code-0 gain.
     - high
     - IBY = h. The Y1 references' sinks return their current to a node where the DAC and a Y2 copy take
       it out, so the Y1 sum equals Y2 + Iy by Kirchhoff's law and the sinks' mismatch leaves the gain.
     - The project's row gain_range_mismatch (the range bench, codes 0 and 15 in one sample, 40 fixed-seed
       samples at every corner, judged at mean minus 3 sigma against 24 dB), held on the schematic, the
       gain_range row, and the variance table's code-0 column.
   * - DR17
     - The in port during sleep, with the amplifier before the VGA still driving 2 IB2.
     - high
     - In the study benches an ideal series switch parts the port from the Gx+ gates and an ideal dump
       holds the port, with +2 IB2 and -2 IB2 driven through the whole 10 ms sleep.
     - In part: the wake runs of the start-up study. The real switch, the dump and the enable_settle row
       come with bias and enable.
   * - DR18
     - Code-0 settling within 100 us, cold and after a sleep, ss_m20.
     - high
     - The start-up study compares the levers on the drawn netlist ("VGA start-up study"). The netlist
       raises IB2 and Iy four times at code 0, and the bias issue must pre-charge the bias lines, the Gx
       lines and every supply gate from replicas during the boost. With ideal pre-charge every case of
       codes 0, 4 and 15 settles in 86.2 us at worst; without it code 0 does not settle at all.
     - In part: the start-up study at every corner. The enable_settle row comes with bias, enable and the
       startup bench.
   * - DR19
     - The held gate lines slide during the sleep through the output cells.
     - medium
     - Each pair's source is parted from its supply and drains in sleep (ideal switches in the study).
     - In part: the study's hold measure, the largest drift of the held gate lines and pair sources in
       every wake run, ff_85 and ss_m20 included.
   * - DR20
     - The output cells' local loops ring, and oscillate once scaled.
     - high
     - A compensation MOS capacitor from each reference drain to vdd at 50 fF per nA of the reference
       current at the unity code, one value for all codes, and a 16/16 MOS capacitor on ny, which slows
       the y loop out of the way of the y converter's local loop b.
     - The loop bench's pm_x, pm_y and pm_local rows at all 16 codes at every corner, held on the
       schematic ("VGA", Figures on the schematic).
   * - DR21
     - The 0.42/10 local-loop supply pfet and the code-15 bandwidth.
     - high
     - The x cell keeps 0.42/10, with three more switched in at code 0, where IB2 is four times larger.
       The other supplies run at a higher current density, some as series segments, and the Y1 cell's and
       the y converter's half b grow with the code through switched supplies ("VGA", How it works).
     - The bandwidth row at every corner, held on the schematic by the ac bench, and the loop bench's pm_x
       and pm_local rows.
   * - DR22
     - References out of saturation at ff_85, and a narrow Gx- window.
     - high
     - The pfet level shift was drawn and removed, because it starves the local loops' sinks of headroom.
       The core holds yr with a self-cascode instead of a diode stack, which leaves the sinks room at
       ss_m20 for supply pfets at a higher current density, and raises IBY four times at codes 8 to 15, so
       that Y2 no longer falls to 0.06 nA. Every reference then keeps at least 2 UT at every code and
       corner except the Y2 cell at codes 3 to 7 at ff_85 and tt_85, where Y2 is smallest ("VGA",
       Headroom and DAC copy probes).
     - The thd and unity_gain_spread rows at every corner, the loop bench's thd_gx_shift row at ff_85, the
       translinear bench at every corner, and benches/probes/vga_headroom.py at all 16 codes.
   * - DR23
     - The sleep switch in series with a supply pfet cannot be an nfet.
     - medium
     - The study's supply-side switches are ideal. The real long pfet switch comes with bias and enable.
     - Not covered yet: the hold check with the real switch at ff_85, the idd bench and the
       powerdown_current row come with bias and enable.
   * - DR24
     - The enable figures rest on an ideal pre-charge that no planned current can deliver: the DAC line
       needs 4.8 pC at ss_m20 and the tenfold boost gives 0.40 pC.
     - high
     - None yet. The DAC line's hold, its real pre-charge driver and the cut of its load come with enable
       and sleep.
     - Not covered yet: the startup bench with the real driver, in the enable, sleep and start-up stage.
   * - DR25
     - The start-up bench as the study runs it costs about 93 CPU minutes, which breaks the CI time.
     - high, budget
     - None yet. The study stays a make target outside CI, and `make startup-check` runs only three cases
       (about 2.5 minutes on one core).
     - Not covered yet: CI's form of the startup bench, in the enable, sleep and start-up stage.
   * - DR26
     - At ff_85 the IB2 sinks copy the DAC line about 4% more than the DAC's own groups at yr, because
       their drains sit 0.3 to 0.67 V higher, and the unity code read -1.44 dB.
     - medium
     - Every IB2 and Y2 sink unit works through a cascode on a line whose replica holds the units' drains
       at the self-cascode voltage that also holds yr, and no trim device is drawn.
     - The unity_gain_spread row at every corner (nominal code 4 within 0.3 dB), and
       benches/probes/vga_dac_copy.py, which prints every DAC group's drain voltage and copy ratio
       ("VGA", Headroom and DAC copy probes).
   * - DR27
     - At ff_85 code 1 was worse than the codes that the benches ran: its Y1 reference sat 34.6 mV from its
       drain, its gain 3.42 dB under the law and its THD at 1.998%, and each off 0.42/4 bit switch leaked
       0.18 nA.
     - medium
     - The thd bench and the headroom probe run every code. The Y1 supply grows with the code so that its
       density stays within about two to one, and the bit switches are 0.42/16 (0.84/16 for the Y1 cell's g3).
     - The thd row at all 16 codes at every corner, benches/probes/vga_headroom.py at all 16 codes, and
       benches/probes/pfet_switch_leak.py.
   * - DR28
     - The study's sleep switches never parted the output drains, and Gx+ drifted 132 mV at ff_85 with
       ideal switches.
     - medium
     - The template names the output's inner drains apart from the ports, so every study switch joins two
       nodes, and the study refuses a netlist with a switch whose two ends are one node. The hold of Gx+ at
       ff_85 has no fix yet. On the rerun, Gx+ (inx) still drifted 131.4 mV over the sleep at ff_85 and
       code 4, about 2.7 n UT, and it stays with the enable issue (less leakage onto the line or more
       capacitance on it).
     - The netlist test of the start-up study (tests/test_startup.py), on the rendered netlist of every
       arrangement and on cases of our own that must fail, and the study's rerun on the redrawn core
       ("VGA start-up study", Settling on the redrawn core). Not covered yet: the Gx+ hold at ff_85, which
       comes with the enable issue and the hold check of the startup bench.
   * - DR29
     - The review's Y2 supply stack of six segments kept code 0 from settling (168 us at ss_m20).
     - high
     - The Y2 supply is two segments, and the Y2 references get their headroom at the high codes from IBY,
       which is raised at codes 8 to 15, instead of from more gate on their drains.
     - `make startup-check`: code 0 cold at ss_m20 and tt_85 with the study's ideal pre-charge, and a step
       from code 4 to 0 at ss_m20, each within 100 us ("VGA", Start-up check). The start-up study's rerun
       on the redrawn core, with its step from code 4 to 0 at every corner and the cold code-0 case at
       ss_m20 with the Y2 supply back to one segment as the attribution check ("VGA start-up study",
       Settling on the redrawn core).
   * - DR30
     - The startup bench and the 16-code thd bench overrun their CI shares.
     - high, budget
     - The thd deck settles for half a period with a 4 us step ceiling, and a corner costs 22 to 24 CPU
       seconds at 16 codes. The startup bench is not built yet.
     - Not covered yet: the startup bench's share, measured on the extracted netlist, in the enable, sleep
       and start-up stage. The README's table of phase times covers the thd bench.
   * - DR31
     - A pfet switch near vdd that leaks at ff_85 moves a low code's gain. The x converter's code-0 supply
       switches (gate z0b) and the Y1 cell's bit switches (gates g1b to g3b) each pass 0.18 nA when off at
       ff_85 (0.44 pA at tt_27), into supply pfets that feed the half's source node. The leakage lowers the
       gain rather than lifting it. The six off switches lower code 0 by 0.43 dB and code 4 by 0.09 dB at
       ff_85, and all eight lower code 1 by 0.54 dB there.
     - medium
     - The bit switches are single pfets of 0.42/16, and 0.84/16 on the Y1 cell's g3b, and the x converter's
       code-0 switches stay 0.42/4. The switches are pfets because an on switch must pass current with its
       drain at 0.989 to 0.995 V, where an nfet with its gate at vdd would pass only picoamps (as for the
       sleep switch of DR23), and they drop 5 to 11 mV when on. At ff_85 a 0.42/16 passes 37.5 pA when off
       and a 0.84/16 61 pA (0.09 and 0.20 pA at tt_27), where two 0.42/4 in series passed 96 pA. The seven
       off switches lower code 0 by 0.024 dB and code 4 by 0.0015 dB, and all nine lower code 1 by 0.056 dB
       there. At code 4 the x converter's switches (184 pA each) raise the gain by 0.0022 dB, and the Y1
       switches lower it by 0.0038 dB.
     - In part: benches/probes/pfet_switch_leak.py (make probes) prints every pfet supply switch's state,
       drain voltage and off current (@m[id]) at codes 0 and 4, ff_85 and tt_27, and the gain at 100 Hz of
       the committed netlist minus that of a copy with the off switch tied out, one switch at a time and all
       together. It takes a series stack of pfets on one gate as one switch, reads its off current at the
       device whose drain feeds the supply pfets and ties the whole stack out. The figures above come from
       `python benches/probes/pfet_switch_leak.py` on the committed netlist, and those of code 1 from the
       same probe with `--corners ff_85 --codes 1`. "VGA" (pfet supply switches) gives the table and the
       figures of the earlier drawings. tests/test_switch_leak.py tests the probe's reading of ngspice's
       output, its state and worst-of picks, its finding of single and stacked switches, and its off current
       of XO1.XMWa1 at code 0 against a deck of the switch alone at the same terminal voltages, both as drawn
       and as two 0.42/4 in series, within 5% at ff_85. At tt_27 both are listed misses, because the
       probe's @m[id] leaves out the drain junction's own leakage (11% of a 0.42/16's channel current there)
       and takes in ngspice's gmin at a stack's inner node. The probe records the figures and holds no limit.
   * - DR32
     - At 5 kHz code 1's THD exceeds 2%, and 3 pF at in takes the bandwidth under 10 kHz at 85 C.
     - medium
     - None in the cell. "VGA" (Input frequency and source) states both.
     - benches/probes/vga_in_source.py, which holds no limit.
