* A capacitor on k1 that is not extracted wiring
.subckt flash3 IIN IREF VDD VSS
X1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X2 k1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X3 k1 xinput_g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
X4 xc1_y1 k1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12
Cw1 k1 VSS 1e-14
C1 k1 VSS 1e-13
.ends flash3
