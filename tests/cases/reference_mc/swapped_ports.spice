* written for reference_mc.test from the generated flash3_reference subcircuit, OUT1 and OUT2 swapped in the port list
.subckt flash3_reference IN D OUT2 OUT1 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XD8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XM9 OUT3 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM10 OUT6 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM11 OUT5 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM12 OUT7 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM13 OUT4 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XD14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XD15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XM16 OUT7 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM17 OUT5 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM18 OUT6 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM19 OUT7 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM20 OUT7 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XD21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XD22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XM23 OUT4 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM24 OUT2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM25 D IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM26 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM27 OUT6 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XD28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XD29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XM30 OUT4 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM31 OUT6 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM32 OUT8 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM33 OUT2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM34 OUT5 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XD35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XD36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XM37 OUT7 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM38 OUT5 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM39 OUT3 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM40 OUT6 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM41 OUT3 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XD42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XD43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XM44 OUT7 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM45 OUT6 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM46 OUT5 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM47 OUT4 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XM48 OUT7 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XD49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2
XD50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XD51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19.5
XD56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
.ends flash3_reference
