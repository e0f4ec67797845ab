* Hand-made garbled mismatch cards for the sizer's tests
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 4.0x-03 ;  Nmos LowVt VT
