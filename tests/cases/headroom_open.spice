* Headroom probe case: the x half a sinks end on a net that reaches no vss
.subckt vga_x vdd vss gp gn da db
XMRa_0 da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMRa_1 da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMOa_0 oa gn sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMSa sa da sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_1 sa1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMCa vdd da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XMRb_0 db gn sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMOb_0 ob gp sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMSb sb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
.ends vga_x

.subckt vga_y1 vdd vss gp gn da db
XMRa_0 da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMOa_0 oa gn sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMSa sa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMRb_0 db gn sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMOb_0 ob gp sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMSb sb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
.ends vga_y1

.subckt vga vdd vss iref g0 g1 g2 g3 in out
XX vdd vss in gxm xda xdb vga_x
XO1 vdd vss in gxm y1da y1db vga_y1

* DAC line, a diode of two units
XMI_0_1 iref iref mi_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMI_0_2 mi_0_1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMI_1_1 iref iref mi_1_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMI_1_2 mi_1_1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8

* x half a on two units, half b on one unit under a cascode
XMXa_0_1 xda iref mxa_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMXa_0_2 mxa_0_1 iref xfloat vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMXa_1_1 xda iref mxa_1_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMXa_1_2 mxa_1_1 iref xfloat vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMKb xdb gk kb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMXb_0_1 kb iref mxb_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMXb_0_2 mxb_0_1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMKD gk gk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1

* Y1 sinks into yr, which one unit, two units steered by g0 and a hold on the Y1 line take out
XMY1A_0_1 y1da gy1 my1a_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMY1A_0_2 my1a_0_1 gy1 yr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMY1B_0_1 y1db gy1 my1b_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMY1B_0_2 my1b_0_1 gy1 yr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMY_0_1 yr iref my_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMY_0_2 my_0_1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMSG0T yr g0 dg0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMSG0F vdd g0b dg0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMG0_0_1 dg0 iref mg0_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMG0_0_2 mg0_0_1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMG0_1_1 dg0 iref mg0_1_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMG0_1_2 mg0_1_1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMH_1 yr gy1 mh_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XMH_2 mh_1 gy1 mh_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XMH_3 mh_2 gy1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XMY1_0_1 gy1 gy1 my1_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMY1_0_2 my1_0_1 gy1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XMN0 g0b g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMP0 g0b g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
.ends vga
