v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_cascode: p cascodes of the reference outputs and of the diode, with their bias} -500 -400 0 0 0.5 0.5 {}
T {CD holds the diode's drain D at the drain voltage of every output unit.
Output k passes through k cascode units in parallel, one vectored instance.
CB carries the current of four hysteresis units (CI) and sets VCP.} -500 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -480 -240 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -480 -200 0 0 {name=p2 lab=D}
C {devices/iopin.sym} -480 -160 0 0 {name=p3 lab=OK1}
C {devices/iopin.sym} -480 -120 0 0 {name=p4 lab=K1}
C {devices/iopin.sym} -480 -80 0 0 {name=p5 lab=OK2}
C {devices/iopin.sym} -480 -40 0 0 {name=p6 lab=K2}
C {devices/iopin.sym} -480 0 0 0 {name=p7 lab=OK3}
C {devices/iopin.sym} -480 40 0 0 {name=p8 lab=K3}
C {devices/iopin.sym} -480 80 0 0 {name=p9 lab=OK4}
C {devices/iopin.sym} -480 120 0 0 {name=p10 lab=K4}
C {devices/iopin.sym} -480 160 0 0 {name=p11 lab=OK5}
C {devices/iopin.sym} -480 200 0 0 {name=p12 lab=K5}
C {devices/iopin.sym} -480 240 0 0 {name=p13 lab=OK6}
C {devices/iopin.sym} -480 280 0 0 {name=p14 lab=K6}
C {devices/iopin.sym} -480 320 0 0 {name=p15 lab=OK7}
C {devices/iopin.sym} -480 360 0 0 {name=p16 lab=K7}
C {devices/ipin.sym} -480 400 0 0 {name=p17 lab=HB}
C {devices/iopin.sym} -480 440 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -480 480 0 0 {name=p19 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=CB W=0.42 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l20 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 30 3 0 {name=l21 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=CI[4:1] W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 20 170 1 0 {name=l25 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 230 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=CD W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 0 {name=l28 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 180 30 3 0 {name=l29 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 180 -30 1 0 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 0 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=C1 W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l32 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 340 30 3 0 {name=l33 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 340 -30 1 0 {name=l34 sig_type=std_logic lab=OK1}
C {devices/lab_pin.sym} 340 0 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=C2[2:1] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 0 0 0 {name=l36 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 500 30 3 0 {name=l37 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 500 -30 1 0 {name=l38 sig_type=std_logic lab=OK2}
C {devices/lab_pin.sym} 500 0 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=C3[3:1] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l40 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 660 30 3 0 {name=l41 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 660 -30 1 0 {name=l42 sig_type=std_logic lab=OK3}
C {devices/lab_pin.sym} 660 0 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=C4[4:1] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l44 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 30 3 0 {name=l45 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} 820 -30 1 0 {name=l46 sig_type=std_logic lab=OK4}
C {devices/lab_pin.sym} 820 0 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=C5[5:1] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 0 0 0 {name=l48 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 980 30 3 0 {name=l49 sig_type=std_logic lab=K5}
C {devices/lab_pin.sym} 980 -30 1 0 {name=l50 sig_type=std_logic lab=OK5}
C {devices/lab_pin.sym} 980 0 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=C6[6:1] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l52 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1140 30 3 0 {name=l53 sig_type=std_logic lab=K6}
C {devices/lab_pin.sym} 1140 -30 1 0 {name=l54 sig_type=std_logic lab=OK6}
C {devices/lab_pin.sym} 1140 0 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=C7[7:1] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l56 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1300 30 3 0 {name=l57 sig_type=std_logic lab=K7}
C {devices/lab_pin.sym} 1300 -30 1 0 {name=l58 sig_type=std_logic lab=OK7}
C {devices/lab_pin.sym} 1300 0 2 0 {name=l59 sig_type=std_logic lab=VDD}
