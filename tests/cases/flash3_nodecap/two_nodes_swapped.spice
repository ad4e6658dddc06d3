* The nodes of two_nodes.spice with their wiring swapped, k1 now the larger (109 fF against 15.5 fF)
.subckt flash3 IIN IREF VDD VSS
X1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=19.5
X2 k1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=19.5
X3 k2 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=19.5
X4 k2 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=19.5
X5 IIN IIN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.465 pd=17.58 as=2.465 ps=17.58 w=8.5 l=20
Rgate IIN xinput_g 1
X6 k1 xinput_g VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.465 pd=17.58 as=2.465 ps=17.58 w=8.5 l=20
X7 k2 xinput_g VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.465 pd=17.58 as=2.465 ps=17.58 w=8.5 l=20
X8 xc1_y1 k1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=12
X9 xc1_y1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X10 xc2_y1 k2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=12
X11 xc2_y1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
Cw1 k2 VSS 1e-14
Cw2 IREF k2 2e-15
Cw3 k2 k1 3f
Cw4 k1 VSS 100fF
Cw5 k1 IREF 4e-15
Cw6 VDD k1 1.5e-15
Cw7 k1 k2 5e-16
Cw8 k1 k1 7e-15
Cw9 IIN VSS 5e-15
.ends flash3
