v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_slice_7: one threshold of flash3, 7 reference units with their cascodes} -620 -480 0 0 0.5 0.5 {}
T {The reference is a dense mirror \{1 7 1\} whose diode drain D has its own cascode CD,
so the diode and the output units sit at one drain voltage. The layout adds shorted
dummies, which are not drawn here.} -620 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=IIN}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=IREF}
C {devices/opin.sym} -600 -220 0 0 {name=p3 lab=T}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MD W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -70 3 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -130 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -100 0 0 {name=MK[7:1] W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 -70 3 0 {name=l11 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 180 -130 1 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -100 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -100 0 0 {name=MB W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 340 -70 3 0 {name=l15 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 -130 1 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -100 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -100 0 0 {name=CB W=0.42 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 500 -70 3 0 {name=l19 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 500 -130 1 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -100 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -100 0 0 {name=CD W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l22 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 660 -70 3 0 {name=l23 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 660 -130 1 0 {name=l24 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 660 -100 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=CK[7:1] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 -70 3 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 -130 1 0 {name=l28 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 200 0 0 {name=CI[4:1] W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 200 0 0 {name=l30 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 500 170 1 0 {name=l31 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 500 230 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 200 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MI W=8.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 170 1 0 {name=l35 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 230 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 200 0 0 {name=MC W=8.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 200 0 0 {name=l38 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 180 170 1 0 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 230 3 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=MH[9:0] W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 200 0 0 {name=l42 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 170 1 0 {name=l43 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 230 3 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 200 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 1100 100 0 0 {name=xcomp}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l46 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l47 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1000 140 0 0 {name=l48 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1200 100 2 0 {name=l49 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1100 20 1 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 180 3 0 {name=l51 sig_type=std_logic lab=VSS}
