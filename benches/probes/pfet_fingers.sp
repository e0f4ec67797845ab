* pfet fingers: w=8 nf=4 against four single 2/8 fingers (m=4), at the VSG and VSD that give the four fingers 30 nA

vdd vdd 0 {vdd}
xm d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 m=4
im d 0 30n

* the finger device copies the diode's gate and drain
eg g 0 d 0 1
ed dx 0 d 0 1
xf fd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=4
vf fd dx 0

.control
op
let vsg_v = v(vdd) - v(d)
let m4_na = 30
let nf4_na = i(vf) * 1e9
echo "vsg_v = $&vsg_v"
echo "m4_na = $&m4_na"
echo "nf4_na = $&nf4_na"
.endc
.end
