* Demo cell for the layout builder: a pfet exponential pair with its tail, nfet sinks and a pfet feedback device
.subckt layout_demo vdd vss ibias inp inn outp outn
XMT sa ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2
XMA1 da inp sa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1
XMA2 outp inn sa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1
XMF outn da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 nf=1
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1
XMNA da nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
XMNO outp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
XMNC outn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
XMNI nb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
.ends
