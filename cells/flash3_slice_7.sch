v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_slice_7: threshold slice, k = 7} -500 -900 0 0 0.5 0.5 {}
T {p reference mirror \{1 7 1\}, 2.5 um x 19.5 um units} -60 -800 0 0 0.4 0.4 {}
T {n input mirror \{1 1\}, 8.5 um x 20 um units} -60 -340 0 0 0.4 0.4 {}
T {n hysteresis diode \{10\}, 0.5 um x 4 um units} -60 160 0 0 0.4 0.4 {}
T {comparator} 700 -260 0 0 0.4 0.4 {}
T {The generated mirrors add a shorted dummy at each row end,
which is not drawn here.} -500 -840 0 0 0.25 0.25 {}
N 20 -660 20 -630 {lab=VDD}
N 20 -600 60 -600 {lab=VDD}
N -20 -600 -20 -480 {lab=IREF}
N 20 -570 20 -480 {lab=IREF}
N 180 -660 180 -630 {lab=VDD}
N 180 -600 220 -600 {lab=VDD}
N 140 -600 140 -480 {lab=IREF}
N 180 -570 180 -540 {lab=X}
N 340 -660 340 -630 {lab=VDD}
N 340 -600 380 -600 {lab=VDD}
N 300 -600 300 -480 {lab=IREF}
N 340 -570 340 -540 {lab=X}
N 500 -660 500 -630 {lab=VDD}
N 500 -600 540 -600 {lab=VDD}
N 460 -600 460 -480 {lab=IREF}
N 500 -570 500 -540 {lab=X}
N 660 -660 660 -630 {lab=VDD}
N 660 -600 700 -600 {lab=VDD}
N 620 -600 620 -480 {lab=IREF}
N 660 -570 660 -540 {lab=X}
N 820 -660 820 -630 {lab=VDD}
N 820 -600 860 -600 {lab=VDD}
N 780 -600 780 -480 {lab=IREF}
N 820 -570 820 -540 {lab=X}
N 980 -660 980 -630 {lab=VDD}
N 980 -600 1020 -600 {lab=VDD}
N 940 -600 940 -480 {lab=IREF}
N 980 -570 980 -540 {lab=X}
N 1140 -660 1140 -630 {lab=VDD}
N 1140 -600 1180 -600 {lab=VDD}
N 1100 -600 1100 -480 {lab=IREF}
N 1140 -570 1140 -540 {lab=X}
N 1300 -660 1300 -630 {lab=VDD}
N 1300 -600 1340 -600 {lab=VDD}
N 1260 -600 1260 -480 {lab=IREF}
N 1300 -570 1300 -540 {lab=IB}
N -60 -480 -20 -480 {lab=IREF}
N -20 -480 20 -480 {lab=IREF}
N 20 -480 140 -480 {lab=IREF}
N 140 -480 300 -480 {lab=IREF}
N 300 -480 460 -480 {lab=IREF}
N 460 -480 620 -480 {lab=IREF}
N 620 -480 780 -480 {lab=IREF}
N 780 -480 940 -480 {lab=IREF}
N 940 -480 1100 -480 {lab=IREF}
N 1100 -480 1260 -480 {lab=IREF}
N 20 -70 20 -40 {lab=VSS}
N 20 -100 60 -100 {lab=VSS}
N -20 -220 -20 -100 {lab=IIN}
N 20 -220 20 -130 {lab=IIN}
N 180 -70 180 -40 {lab=VSS}
N 180 -100 220 -100 {lab=VSS}
N 140 -220 140 -100 {lab=IIN}
N 180 -160 180 -130 {lab=X}
N -60 -220 -20 -220 {lab=IIN}
N -20 -220 20 -220 {lab=IIN}
N 20 -220 140 -220 {lab=IIN}
N 20 430 20 460 {lab=VSS}
N 20 400 60 400 {lab=VSS}
N -20 280 -20 400 {lab=IB}
N 20 280 20 370 {lab=IB}
N 180 430 180 460 {lab=VSS}
N 180 400 220 400 {lab=VSS}
N 140 280 140 400 {lab=IB}
N 180 280 180 370 {lab=IB}
N 340 430 340 460 {lab=VSS}
N 340 400 380 400 {lab=VSS}
N 300 280 300 400 {lab=IB}
N 340 280 340 370 {lab=IB}
N 500 430 500 460 {lab=VSS}
N 500 400 540 400 {lab=VSS}
N 460 280 460 400 {lab=IB}
N 500 280 500 370 {lab=IB}
N 660 430 660 460 {lab=VSS}
N 660 400 700 400 {lab=VSS}
N 620 280 620 400 {lab=IB}
N 660 280 660 370 {lab=IB}
N 820 430 820 460 {lab=VSS}
N 820 400 860 400 {lab=VSS}
N 780 280 780 400 {lab=IB}
N 820 280 820 370 {lab=IB}
N 980 430 980 460 {lab=VSS}
N 980 400 1020 400 {lab=VSS}
N 940 280 940 400 {lab=IB}
N 980 280 980 370 {lab=IB}
N 1140 430 1140 460 {lab=VSS}
N 1140 400 1180 400 {lab=VSS}
N 1100 280 1100 400 {lab=IB}
N 1140 280 1140 370 {lab=IB}
N 1300 430 1300 460 {lab=VSS}
N 1300 400 1340 400 {lab=VSS}
N 1260 280 1260 400 {lab=IB}
N 1300 280 1300 370 {lab=IB}
N 1460 430 1460 460 {lab=VSS}
N 1460 400 1500 400 {lab=VSS}
N 1420 280 1420 400 {lab=IB}
N 1460 280 1460 370 {lab=IB}
N -60 280 -20 280 {lab=IB}
N -20 280 20 280 {lab=IB}
N 20 280 140 280 {lab=IB}
N 140 280 180 280 {lab=IB}
N 180 280 300 280 {lab=IB}
N 300 280 340 280 {lab=IB}
N 340 280 460 280 {lab=IB}
N 460 280 500 280 {lab=IB}
N 500 280 620 280 {lab=IB}
N 620 280 660 280 {lab=IB}
N 660 280 780 280 {lab=IB}
N 780 280 820 280 {lab=IB}
N 820 280 940 280 {lab=IB}
N 940 280 980 280 {lab=IB}
N 980 280 1100 280 {lab=IB}
N 1100 280 1140 280 {lab=IB}
N 1140 280 1260 280 {lab=IB}
N 1260 280 1300 280 {lab=IB}
N 1300 280 1420 280 {lab=IB}
N 1420 280 1460 280 {lab=IB}
N 660 -100 700 -100 {lab=X}
N 660 -60 700 -60 {lab=IREF}
N 660 -20 700 -20 {lab=IB}
N 900 -60 940 -60 {lab=T}
N 800 -180 800 -140 {lab=VDD}
N 800 20 800 60 {lab=VSS}
C {devices/ipin.sym} -480 -640 0 0 {name=p1 lab=IIN}
C {devices/ipin.sym} -480 -600 0 0 {name=p2 lab=IREF}
C {devices/opin.sym} -480 -560 0 0 {name=p3 lab=T}
C {devices/iopin.sym} -480 -520 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -480 -480 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=PD W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -660 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -600 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -600 0 0 {name=PX1 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -660 1 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -600 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -540 3 0 {name=l5 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -600 0 0 {name=PX2 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -660 1 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -540 3 0 {name=l8 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -600 0 0 {name=PX3 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -660 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -600 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -540 3 0 {name=l11 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -600 0 0 {name=PX4 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -660 1 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -600 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -540 3 0 {name=l14 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=PX5 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -660 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -600 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -540 3 0 {name=l17 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -600 0 0 {name=PX6 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -660 1 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -600 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -540 3 0 {name=l20 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -600 0 0 {name=PX7 W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -660 1 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -540 3 0 {name=l23 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -600 0 0 {name=PH W=2.5 L=19.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -660 1 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -600 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -540 3 0 {name=l26 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -60 -480 0 0 {name=l27 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=ND W=8.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -100 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -100 0 0 {name=NX W=8.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -40 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -100 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -160 1 0 {name=l32 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -60 -220 0 0 {name=l33 sig_type=std_logic lab=IIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=HD1 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 460 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 400 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=HD2 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 460 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=HD3 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 460 3 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 400 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=HD4 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 460 3 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 400 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 400 0 0 {name=HD5 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 460 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 400 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=HD6 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 460 3 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 400 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 400 0 0 {name=HD7 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 460 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 400 0 0 {name=HD8 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 460 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 400 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 400 0 0 {name=HD9 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 460 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 400 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 400 0 0 {name=HD10 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 460 3 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 400 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 280 0 0 {name=l57 sig_type=std_logic lab=IB}
C {flash3_comparator.sym} 800 -60 0 0 {name=XC}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l58 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l59 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l60 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 940 -60 2 0 {name=l61 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 800 -180 1 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 60 3 0 {name=l63 sig_type=std_logic lab=VSS}
