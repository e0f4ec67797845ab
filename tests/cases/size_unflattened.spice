* a top cell that instantiates a subcircuit the file does not hold
.subckt outer in out vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XI in out vss inner
.ends outer
