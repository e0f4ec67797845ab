* nfet copies: a plain 2/8 copy and a self-cascoded unit (2/0.5 over 2/8), each mirrored from its own diode
* at 1.25 nA with the copy's drain at 0.64 V

vdd vdd 0 {vdd}
vcopy dc 0 0.64

* plain copy
ip vdd dp 1.25n
xpd dp dp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8
xpc dpc dp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8
vpc dc dpc 0

* self-cascoded unit
iu vdd du 1.25n
xud1 du du mu 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xud2 mu du 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8
xuc1 duc du muc 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xuc2 muc du 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8
vuc dc duc 0

.control
op
let diode_vgs_v = v(dp)
let plain_copy_ratio = i(vpc) / 1.25n
let unit_copy_ratio = i(vuc) / 1.25n
echo "diode_vgs_v = $&diode_vgs_v"
echo "plain_copy_ratio = $&plain_copy_ratio"
echo "unit_copy_ratio = $&unit_copy_ratio"
.endc
.end
