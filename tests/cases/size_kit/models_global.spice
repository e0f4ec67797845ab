* Hand-made mismatch cards for the sizer's tests
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.0e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 4.0e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 9.0e-03 ;  Pmos LowVt VT
