* t_slice, written by hand in the form of the layout generator's netlists
.subckt t_slice_mirror IN OUT1 VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XM2 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XM3 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XM4 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
.ends t_slice_mirror
.subckt t_inv A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
.ends t_inv
.subckt t_slice IIN OUT VDD VSS
Xmirror IIN MID VSS t_slice_mirror
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XM1 MID MID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xinv MID OUT VDD VSS t_inv
.ends t_slice
