* A netlist whose only cell is not flash3
.subckt flash3_comparator X PB HB T VDD VSS
X1 y1 X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12
.ends flash3_comparator
