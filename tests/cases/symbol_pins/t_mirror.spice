* made-up subcircuit for the symbol pin tests, ports split over two lines
.subckt t_mirror IN OUT1
+ OUT2 VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends t_mirror
