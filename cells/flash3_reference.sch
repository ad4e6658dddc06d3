v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_reference: p reference array, diode of gate IN and drain D, outputs of 1 to 7 units and the hysteresis bias OUT8} -500 -400 0 0 0.5 0.5 {}
T {Each output of k units is one vectored instance of k devices.
The layout adds shorted dummies at the row ends and in a narrow row
below and above the units, which are not drawn here.} -500 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -480 -240 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -480 -200 0 0 {name=p11 lab=D}
C {devices/iopin.sym} -480 -160 0 0 {name=p2 lab=OUT1}
C {devices/iopin.sym} -480 -120 0 0 {name=p3 lab=OUT2}
C {devices/iopin.sym} -480 -80 0 0 {name=p4 lab=OUT3}
C {devices/iopin.sym} -480 -40 0 0 {name=p5 lab=OUT4}
C {devices/iopin.sym} -480 0 0 0 {name=p6 lab=OUT5}
C {devices/iopin.sym} -480 40 0 0 {name=p7 lab=OUT6}
C {devices/iopin.sym} -480 80 0 0 {name=p8 lab=OUT7}
C {devices/iopin.sym} -480 120 0 0 {name=p9 lab=OUT8}
C {devices/iopin.sym} -480 160 0 0 {name=p10 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 -60 20 -30 {lab=VDD}
N 20 30 20 60 {lab=D}
N -60 0 -20 0 {lab=IN}
N 20 0 60 0 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 60 3 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=M1 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 180 -60 180 -30 {lab=VDD}
N 180 30 180 60 {lab=OUT1}
N 100 0 140 0 {lab=IN}
N 180 0 220 0 {lab=VDD}
C {devices/lab_pin.sym} 180 -60 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 60 3 0 {name=l6 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M2[1:0] W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 340 -60 340 -30 {lab=VDD}
N 340 30 340 60 {lab=OUT2}
N 260 0 300 0 {lab=IN}
N 340 0 380 0 {lab=VDD}
C {devices/lab_pin.sym} 340 -60 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 3 0 {name=l10 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 260 0 0 0 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M3[2:0] W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 500 -60 500 -30 {lab=VDD}
N 500 30 500 60 {lab=OUT3}
N 420 0 460 0 {lab=IN}
N 500 0 540 0 {lab=VDD}
C {devices/lab_pin.sym} 500 -60 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 60 3 0 {name=l14 sig_type=std_logic lab=OUT3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 540 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M4[3:0] W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 660 -60 660 -30 {lab=VDD}
N 660 30 660 60 {lab=OUT4}
N 580 0 620 0 {lab=IN}
N 660 0 700 0 {lab=VDD}
C {devices/lab_pin.sym} 660 -60 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 60 3 0 {name=l18 sig_type=std_logic lab=OUT4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 700 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M5[4:0] W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 820 -60 820 -30 {lab=VDD}
N 820 30 820 60 {lab=OUT5}
N 740 0 780 0 {lab=IN}
N 820 0 860 0 {lab=VDD}
C {devices/lab_pin.sym} 820 -60 1 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 60 3 0 {name=l22 sig_type=std_logic lab=OUT5}
C {devices/lab_pin.sym} 740 0 0 0 {name=l23 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 860 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M6[5:0] W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 980 -60 980 -30 {lab=VDD}
N 980 30 980 60 {lab=OUT6}
N 900 0 940 0 {lab=IN}
N 980 0 1020 0 {lab=VDD}
C {devices/lab_pin.sym} 980 -60 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 60 3 0 {name=l26 sig_type=std_logic lab=OUT6}
C {devices/lab_pin.sym} 900 0 0 0 {name=l27 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M7[6:0] W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1140 -60 1140 -30 {lab=VDD}
N 1140 30 1140 60 {lab=OUT7}
N 1060 0 1100 0 {lab=IN}
N 1140 0 1180 0 {lab=VDD}
C {devices/lab_pin.sym} 1140 -60 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 60 3 0 {name=l30 sig_type=std_logic lab=OUT7}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l31 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M8 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1300 -60 1300 -30 {lab=VDD}
N 1300 30 1300 60 {lab=OUT8}
N 1220 0 1260 0 {lab=IN}
N 1300 0 1340 0 {lab=VDD}
C {devices/lab_pin.sym} 1300 -60 1 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 60 3 0 {name=l34 sig_type=std_logic lab=OUT8}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l35 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1340 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
