v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_hyst: n diode of ten units, the hysteresis bias IB} -500 -400 0 0 0.5 0.5 {}
T {Each comparator's hysteresis device is one more unit of this size, so it carries a tenth of IREF.
The generated mirror adds a shorted dummy at each end of its row, which is not drawn here.} -500 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -480 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -480 -160 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M[9:0] W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 -60 20 -30 {lab=IN}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l1 sig_type=std_logic lab=IN}
N 20 30 20 60 {lab=VSS}
C {devices/lab_pin.sym} 20 60 3 0 {name=l2 sig_type=std_logic lab=VSS}
N -60 0 -20 0 {lab=IN}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=IN}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
