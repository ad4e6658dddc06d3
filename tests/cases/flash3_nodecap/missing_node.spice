* Comparison nodes k1 and k3 without k2
.subckt flash3 IIN IREF VDD VSS
X1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X2 k1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X3 k3 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
.ends flash3
