* Hand-made garbled model cards for the sizer's tests
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.model nlowvt_model.1 nmos
+ rgatemod = 0 epsrox = 3.9 toxe = {4.0E-9*sw_tox}
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.model plowvt_model.1 pmos
+ rgatemod = 0 epsrox = 3.9 toxe = 5.0E-9
.model plowvt_model.2 pmos
+ rgatemod = 0 epsrox = 3.9 toxe = 5.5E-9
.ends sky130_fd_pr__pfet_01v8_lvt
