* nfet mirror of four pins, 1:2, for the sizing tables of a netlist given by path
.subckt nmirror in out vss sub
XMD in in vss sub sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XMO out in vss sub sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends nmirror
