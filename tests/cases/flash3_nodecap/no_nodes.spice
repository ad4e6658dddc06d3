* A cell without comparison nodes
.subckt flash3 IIN IREF VDD VSS
X1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
X2 out IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
Cw1 out VSS 1e-14
.ends flash3
