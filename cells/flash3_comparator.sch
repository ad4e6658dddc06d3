v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_comparator: starved current comparator with current hysteresis and upper clamp} -620 -480 0 0 0.5 0.5 {}
T {stage 1} -40 -360 0 0 0.4 0.4 {}
T {stage 2} 260 -360 0 0 0.4 0.4 {}
T {output} 560 -360 0 0 0.4 0.4 {}
T {hysteresis sink} -380 500 0 0 0.4 0.4 {}
T {NHO, one unit of the hysteresis diode, sinks 0.1 IREF
from X while Y1 is high. NHS switches it in its source,
so no switching gate faces X, and the loop X, Y1, NHS
holds starved stages only.} -380 540 0 0 0.25 0.25 {}
T {The trip point of stage 2 lies between the values
of Y1 at the two fold points, so Y2 rests at a rail
under every DC input.} 240 260 0 0 0.25 0.25 {}
T {Every pfet has L of 2 um or more
to hold down its off leakage.} 560 260 0 0 0.25 0.25 {}
N 20 -100 60 -100 {lab=VDD}
N 20 -160 20 -130 {lab=VDD}
N -60 -100 -20 -100 {lab=PB}
N 20 100 60 100 {lab=VSS}
N 20 130 20 160 {lab=VSS}
N -60 100 -20 100 {lab=X}
N 20 -70 20 70 {lab=Y1}
N 320 -100 360 -100 {lab=VDD}
N 320 -160 320 -130 {lab=VDD}
N 240 -100 280 -100 {lab=PB}
N 320 100 360 100 {lab=VSS}
N 320 130 320 160 {lab=VSS}
N 240 100 280 100 {lab=Y1}
N 320 -70 320 70 {lab=Y2}
N 620 -100 660 -100 {lab=VDD}
N 620 -160 620 -130 {lab=VDD}
N 620 100 660 100 {lab=VSS}
N 620 130 620 160 {lab=VSS}
N 580 -100 580 100 {lab=Y2}
N 520 0 580 0 {lab=Y2}
N 620 -70 620 70 {lab=T}
N 620 0 680 0 {lab=T}
N -220 240 -180 240 {lab=VSS}
N -220 270 -220 300 {lab=SH}
N -300 240 -260 240 {lab=HB}
N -220 180 -220 210 {lab=X}
N -220 380 -180 380 {lab=VSS}
N -220 410 -220 440 {lab=VSS}
N -300 380 -260 380 {lab=Y1}
N -220 270 -220 350 {lab=SH}
C {devices/iopin.sym} -600 -240 0 0 {name=p1 lab=X}
C {devices/ipin.sym} -600 -200 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -600 -160 0 0 {name=p3 lab=HB}
C {devices/opin.sym} -600 -120 0 0 {name=p4 lab=T}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=P1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 -100 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -160 1 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l102 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=N1 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 100 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 3 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 100 0 0 {name=l105 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=Y1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=P2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -100 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -160 1 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l108 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=N2 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 100 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 160 3 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 100 0 0 {name=l111 sig_type=std_logic lab=Y1}
C {devices/lab_wire.sym} 320 0 0 0 {name=l2 sig_type=std_logic lab=Y2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=P3 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -100 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -160 1 0 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=N3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 100 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 160 3 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l116 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 680 0 2 0 {name=l117 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 240 0 0 {name=NHO W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 240 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 240 0 0 {name=l119 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} -220 180 1 0 {name=l120 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 380 0 0 {name=NHS W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 380 2 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 440 3 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 380 0 0 {name=l123 sig_type=std_logic lab=Y1}
C {devices/lab_wire.sym} -220 310 0 0 {name=l3 sig_type=std_logic lab=SH}
T {upper clamp} 880 -360 0 0 0.4 0.4 {}
T {NR, long and narrow and fed half of P1's current by PR,
sits about 0.1 V above the trip point of N1. CR carries the current of CS from R onto CL, so MC
conducts about a tenth of IREF once X reaches R.} 880 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=PR W=0.42 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l200 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 920 -70 3 0 {name=l201 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 920 -130 1 0 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=NR W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l204 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 920 70 1 0 {name=l205 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 920 130 3 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 100 2 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=CR W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l208 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 1220 -70 3 0 {name=l209 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 1220 -130 1 0 {name=l210 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l211 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=CS W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l212 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 1220 70 1 0 {name=l213 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 1220 130 3 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MC W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l216 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 1520 -70 3 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -130 1 0 {name=l218 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1520 -100 2 0 {name=l219 sig_type=std_logic lab=VDD}
