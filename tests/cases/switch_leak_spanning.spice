* Switch-leak probe case: a stack with its device at vdd in the top cell and its device at the drain in the cell
.subckt sw_cell vdd vss d s z0b mz_1
XMS s d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMZ_1 z z0b mz_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMS_0 s d z vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMS_1 s d z vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMR d d s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends sw_cell

.subckt sw_decode vdd vss g0 g1 g2 g3 z0 z0b
XMN z0b z0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMP z0b z0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
.ends sw_decode

.subckt vga vdd vss iref g0 g1 g2 g3 in out
XD vdd vss g0 g1 g2 g3 z0 z0b sw_decode
XC vdd vss d s z0b mz sw_cell
XMZ_2 mz z0b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMK out z0b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMQ in iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
.ends vga
