* A flash3 cell without its IIN port
.subckt flash3 IREF VDD VSS
X1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X2 k1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
.ends flash3
