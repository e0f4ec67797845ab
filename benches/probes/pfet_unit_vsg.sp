* pfet unit VSG: one diode-connected 2/8 lvt pfet at 1.25 nA and at 5 nA

vdd vdd 0 {vdd}
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8
i1 d1 0 1.25n
i2 d2 0 5n

* thermal voltage at the run's temperature
but ut 0 v={8.617333e-5 * (temper + 273.15)}

.control
op
let vsg_1n25_v = v(vdd) - v(d1)
let vsg_5n_v = v(vdd) - v(d2)
let slope = (vsg_5n_v - vsg_1n25_v) / (v(ut) * ln(4))
echo "vsg_1n25_v = $&vsg_1n25_v"
echo "vsg_5n_v = $&vsg_5n_v"
echo "slope = $&slope"
.endc
.end
