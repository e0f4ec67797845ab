* A two-half cell in the form of the study's rendered VGA: every switch joins two different nodes
.global awake sleep
.model study_switch sw vt=0.5 vh=0 ron=1k roff=1e16
.subckt pair vdd vss gp gn da oa
Sav vdd va awake 0 study_switch
Sara ra da awake 0 study_switch
Saqa qa oa awake 0 study_switch
XMRa_0 ra gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMOa_0 qa gn sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMSa sa da va vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
.ends pair
.subckt vga_decode vdd vss g0 g0b
XMN0 g0b g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMP0 g0b g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends vga_decode
.subckt vga vdd vss iref g0 in out
XD vdd vss g0 g0b vga_decode
Sin in inx awake 0 study_switch
Soffiref iref vss sleep 0 study_switch
XMSGT out g0 dg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMSGF vdd g0b dg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMG dg iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XO vdd vss inx iref da out pair
.ends vga
