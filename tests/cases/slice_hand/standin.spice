* Stand-in of the generated slice subcircuits, device for device as the
* generated ones, for a hand calculation that needs no layout.
* Shorted dummies of the generated mirrors are left out.

.subckt flash3_comparator X PB HB T VDD VSS
* stage 1: n input, p load starved from PB. Its output Y1 also switches
* the hysteresis sink, so the loop that regenerates (X, Y1, hysteresis
* sink) holds starved stages only.
XN1  Y1 X  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=1
XP1  Y1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
* hysteresis: one unit of the hysteresis diode sinks 0.1 IREF from X while
* Y1 is high, switched in its source so that no switching gate faces X
XNHO X  HB SH  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XNHS SH Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
* stage 2: starved, its trip point between the two fold points of Y1
XN2  Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35
XP2  Y2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
* restoring inverter
XN3  T  Y2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XP3  T  Y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
* upper clamp and its replica
XPR  R  PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XNR  R  R  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XCR  CL CL R   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2
XCS  CL HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XMC  VSS CL X  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2
.ends flash3_comparator

* ---------------------------------------------------------------- k = 1

.subckt flash3_slice_1_ref IN D OUT1 OUT2 VDD
XD  D    IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO0 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XB  OUT2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
.ends flash3_slice_1_ref

.subckt flash3_slice_1_cascode IN D OK1 K1 HB VDD VSS
XCB  VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XCI1 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCI2 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCI3 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCI4 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCD  IN  VCP D   VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC1  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
.ends flash3_slice_1_cascode


.subckt flash3_slice_1_in IN OUT1 VSS
XD  IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
XO  OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
.ends flash3_slice_1_in

.subckt flash3_slice_1_hyst IN VSS
XD0 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD1 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD2 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD3 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD4 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD5 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD6 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD7 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD8 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD9 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
.ends flash3_slice_1_hyst

.subckt flash3_slice_1 IIN IREF T VDD VSS
Xref  IREF D OK IB VDD          flash3_slice_1_ref
Xcas  IREF D OK X IB VDD VSS    flash3_slice_1_cascode
Xin   IIN  X VSS      flash3_slice_1_in
Xhyst IB   VSS        flash3_slice_1_hyst
Xc    X IREF IB T VDD VSS flash3_comparator
.ends flash3_slice_1

* ---------------------------------------------------------------- k = 7

.subckt flash3_slice_7_ref IN D OUT1 OUT2 VDD
XD  D    IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO0 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO1 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO2 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO3 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO4 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO5 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XO6 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XB  OUT2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
.ends flash3_slice_7_ref

.subckt flash3_slice_7_cascode IN D OK1 K1 HB VDD VSS
XCB  VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XCI1 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCI2 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCI3 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCI4 VCP HB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4
XCD  IN  VCP D   VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC1  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC2  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC3  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC4  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC5  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC6  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
XC7  K1  VCP OK1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2
.ends flash3_slice_7_cascode


.subckt flash3_slice_7_in IN OUT1 VSS
XD  IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
XO  OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
.ends flash3_slice_7_in

.subckt flash3_slice_7_hyst IN VSS
XD0 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD1 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD2 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD3 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD4 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD5 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD6 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD7 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD8 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XD9 IN   IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
.ends flash3_slice_7_hyst

.subckt flash3_slice_7 IIN IREF T VDD VSS
Xref  IREF D OK IB VDD          flash3_slice_7_ref
Xcas  IREF D OK X IB VDD VSS    flash3_slice_7_cascode
Xin   IIN  X VSS      flash3_slice_7_in
Xhyst IB   VSS        flash3_slice_7_hyst
Xc    X IREF IB T VDD VSS flash3_comparator
.ends flash3_slice_7
