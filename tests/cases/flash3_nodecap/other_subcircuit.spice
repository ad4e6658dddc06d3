* A subcircuit on k1 that is not a kit transistor
.subckt flash3 IIN IREF VDD VSS
X1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X2 k1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X3 k1 xinput_g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
X4 xc1_y1 k1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12
Cw1 k1 VSS 1e-14
X5 k1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends flash3
