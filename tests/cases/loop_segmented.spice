* Two VGA cells with supply pfets drawn as chains of segments, for the loop bench's break check
.subckt vga_x vdd vss gp gn da db oa ob pb z0b
* half a
XMRa da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMOa oa gn sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMSa_1 sa da msa_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_2 msa_1 da msa_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_3 msa_2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMZa za z0b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSa_0_1 sa da msa_0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_0_2 msa_0_1 da msa_0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_0_3 msa_0_2 da za vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_1_1 sa da msa_1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_1_2 msa_1_1 da msa_1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSa_1_3 msa_1_2 da za vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMCa vdd da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.95 l=4.95
* half b
XMRb db gn sb vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMOb ob gp sb vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMSb_1 sb db msb_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSb_2 msb_1 db msb_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSb_3 msb_2 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMZb zb z0b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSb_0_1 sb db msb_0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSb_0_2 msb_0_1 db msb_0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSb_0_3 msb_0_2 db zb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSb_1_1 sb db msb_1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSb_1_2 msb_1_1 db msb_1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMSb_1_3 msb_1_2 db zb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
XMCb vdd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.95 l=4.95
.ends vga_x

.subckt vga_y1 vdd vss gp gn da db oa ob pb g1b g3b
* half a
XMRa da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMOa oa gn sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMSa sa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=10
XMWa1 wa1 g1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSag1_1 sa da msag1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=10
XMSag1_2 msag1_1 da wa1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=10
XMWa3 wa3 g3b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSag3 sa da wa3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=10
XMCa vdd da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.59 l=3.59
* half b
XMRb db gn sb vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMOb ob gp sb vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=6
XMSb sb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=10
XMWb1 wb1 g1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSbg1_1 sb db msbg1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=10
XMSbg1_2 msbg1_1 db wb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=10
XMWb3 wb3 g3b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSbg3 sb db wb3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=10
XMCb vdd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.59 l=3.59
.ends vga_y1
