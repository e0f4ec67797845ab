* Switch-leak probe case: a single switch on the code-0 line and a stack of three on the g1b line in one cell
.subckt sw_cell vdd vss d s z0b g1b
XMS s d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMZ z z0b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMS_0 s d z vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMS_1 s d z vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMW1_1 w1 g1b mw1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMW1_2 mw1_1 g1b mw1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMW1_3 mw1_2 g1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSG1 s d w1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMR d d s vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends sw_cell

.subckt sw_decode vdd vss g0 g1 g2 g3 z0 z0b g1b
XMN z0b z0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMP z0b z0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMN1 g1b g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMP1 g1b g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
.ends sw_decode

.subckt vga vdd vss iref g0 g1 g2 g3 in out
XD vdd vss g0 g1 g2 g3 z0 z0b g1b sw_decode
XC vdd vss d s z0b g1b sw_cell
XMK out z0b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMQ in iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
.ends vga
