v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3: 3-bit current-mode flash ADC} -900 -560 0 0 0.5 0.5 {}
T {IREF is drawn out of the reference's diode, whose gate line biases the comparators and the input stage's driver.
K1 to K7 are the comparison nodes, IB the hysteresis bias of every comparator.
The input stage is drawn as its three parts, diode, copies and driver (flash3_input in the layout).} -900 -500 0 0 0.25 0.25 {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=IIN}
C {devices/iopin.sym} -900 -360 0 0 {name=p2 lab=IREF}
C {devices/opin.sym} -900 -320 0 0 {name=p3 lab=T1}
C {devices/opin.sym} -900 -280 0 0 {name=p4 lab=T2}
C {devices/opin.sym} -900 -240 0 0 {name=p5 lab=T3}
C {devices/opin.sym} -900 -200 0 0 {name=p6 lab=T4}
C {devices/opin.sym} -900 -160 0 0 {name=p7 lab=T5}
C {devices/opin.sym} -900 -120 0 0 {name=p8 lab=T6}
C {devices/opin.sym} -900 -80 0 0 {name=p9 lab=T7}
C {devices/opin.sym} -900 -40 0 0 {name=p10 lab=D0}
C {devices/opin.sym} -900 0 0 0 {name=p11 lab=D1}
C {devices/opin.sym} -900 40 0 0 {name=p12 lab=D2}
C {devices/iopin.sym} -900 80 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -900 120 0 0 {name=p14 lab=VSS}
C {flash3_reference.sym} -500 -300 0 0 {name=xref}
C {devices/lab_pin.sym} -600 -370 0 0 {name=l900 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -600 -350 0 0 {name=l901 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -400 -370 2 0 {name=l902 sig_type=std_logic lab=OK1}
C {devices/lab_pin.sym} -400 -350 2 0 {name=l903 sig_type=std_logic lab=OK2}
C {devices/lab_pin.sym} -400 -330 2 0 {name=l904 sig_type=std_logic lab=OK3}
C {devices/lab_pin.sym} -400 -310 2 0 {name=l905 sig_type=std_logic lab=OK4}
C {devices/lab_pin.sym} -400 -290 2 0 {name=l906 sig_type=std_logic lab=OK5}
C {devices/lab_pin.sym} -400 -270 2 0 {name=l907 sig_type=std_logic lab=OK6}
C {devices/lab_pin.sym} -400 -250 2 0 {name=l908 sig_type=std_logic lab=OK7}
C {devices/lab_pin.sym} -400 -230 2 0 {name=l909 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -500 -420 1 0 {name=l910 sig_type=std_logic lab=VDD}
C {flash3_cascode.sym} -1300 -300 0 0 {name=xcas}
C {devices/lab_pin.sym} -1400 -390 0 0 {name=l911 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -1400 -370 0 0 {name=l912 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -1400 -350 0 0 {name=l913 sig_type=std_logic lab=OK1}
C {devices/lab_pin.sym} -1400 -330 0 0 {name=l914 sig_type=std_logic lab=OK2}
C {devices/lab_pin.sym} -1400 -310 0 0 {name=l915 sig_type=std_logic lab=OK3}
C {devices/lab_pin.sym} -1400 -290 0 0 {name=l916 sig_type=std_logic lab=OK4}
C {devices/lab_pin.sym} -1400 -270 0 0 {name=l917 sig_type=std_logic lab=OK5}
C {devices/lab_pin.sym} -1400 -250 0 0 {name=l918 sig_type=std_logic lab=OK6}
C {devices/lab_pin.sym} -1400 -230 0 0 {name=l919 sig_type=std_logic lab=OK7}
C {devices/lab_pin.sym} -1400 -210 0 0 {name=l920 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -1200 -390 2 0 {name=l921 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} -1200 -370 2 0 {name=l922 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} -1200 -350 2 0 {name=l923 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} -1200 -330 2 0 {name=l924 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} -1200 -310 2 0 {name=l925 sig_type=std_logic lab=K5}
C {devices/lab_pin.sym} -1200 -290 2 0 {name=l926 sig_type=std_logic lab=K6}
C {devices/lab_pin.sym} -1200 -270 2 0 {name=l927 sig_type=std_logic lab=K7}
C {devices/lab_pin.sym} -1300 -440 1 0 {name=l928 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1300 -160 3 0 {name=l929 sig_type=std_logic lab=VSS}
C {flash3_hyst.sym} -500 100 0 0 {name=xhyst}
N -600 100 -620 100 {lab=IB}
C {devices/lab_pin.sym} -620 100 0 0 {name=l11 sig_type=std_logic lab=IB}
N -500 160 -500 180 {lab=VSS}
C {devices/lab_pin.sym} -500 180 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {flash3_input_diode.sym} -100 -450 0 0 {name=xdiode}
N -200 -450 -220 -450 {lab=IIN}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l13 sig_type=std_logic lab=IIN}
N -100 -390 -100 -370 {lab=VSS}
C {devices/lab_pin.sym} -100 -370 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {flash3_input_copies.sym} -100 -250 0 0 {name=xcopies}
N -200 -310 -220 -310 {lab=G}
C {devices/lab_pin.sym} -220 -310 0 0 {name=l15 sig_type=std_logic lab=G}
N 0 -310 20 -310 {lab=K1}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l16 sig_type=std_logic lab=K1}
N 0 -290 20 -290 {lab=K2}
C {devices/lab_pin.sym} 20 -290 2 0 {name=l17 sig_type=std_logic lab=K2}
N 0 -270 20 -270 {lab=K3}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l18 sig_type=std_logic lab=K3}
N 0 -250 20 -250 {lab=K4}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l19 sig_type=std_logic lab=K4}
N 0 -230 20 -230 {lab=K5}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l20 sig_type=std_logic lab=K5}
N 0 -210 20 -210 {lab=K6}
C {devices/lab_pin.sym} 20 -210 2 0 {name=l21 sig_type=std_logic lab=K6}
N 0 -190 20 -190 {lab=K7}
C {devices/lab_pin.sym} 20 -190 2 0 {name=l22 sig_type=std_logic lab=K7}
N -100 -140 -100 -120 {lab=VSS}
C {devices/lab_pin.sym} -100 -120 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {flash3_input_driver.sym} -100 50 0 0 {name=xdriver}
N -200 10 -220 10 {lab=IIN}
C {devices/lab_pin.sym} -220 10 0 0 {name=l24 sig_type=std_logic lab=IIN}
N -200 90 -220 90 {lab=IREF}
C {devices/lab_pin.sym} -220 90 0 0 {name=l25 sig_type=std_logic lab=IREF}
N 0 50 20 50 {lab=G}
C {devices/lab_pin.sym} 20 50 2 0 {name=l26 sig_type=std_logic lab=G}
N -200 50 -220 50 {lab=G}
C {devices/lab_pin.sym} -220 50 0 0 {name=l27 sig_type=std_logic lab=G}
N -100 -50 -100 -70 {lab=VDD}
C {devices/lab_pin.sym} -100 -70 1 0 {name=l28 sig_type=std_logic lab=VDD}
N -100 150 -100 170 {lab=VSS}
C {devices/lab_pin.sym} -100 170 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 300 -480 0 0 {name=xc1}
N 200 -520 180 -520 {lab=K1}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l30 sig_type=std_logic lab=K1}
N 200 -480 180 -480 {lab=IREF}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l31 sig_type=std_logic lab=IREF}
N 200 -440 180 -440 {lab=IB}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l32 sig_type=std_logic lab=IB}
N 400 -480 420 -480 {lab=T1}
C {devices/lab_pin.sym} 420 -480 2 0 {name=l33 sig_type=std_logic lab=T1}
N 300 -560 300 -580 {lab=VDD}
C {devices/lab_pin.sym} 300 -580 1 0 {name=l34 sig_type=std_logic lab=VDD}
N 300 -400 300 -380 {lab=VSS}
C {devices/lab_pin.sym} 300 -380 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 300 -260 0 0 {name=xc2}
N 200 -300 180 -300 {lab=K2}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l36 sig_type=std_logic lab=K2}
N 200 -260 180 -260 {lab=IREF}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l37 sig_type=std_logic lab=IREF}
N 200 -220 180 -220 {lab=IB}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l38 sig_type=std_logic lab=IB}
N 400 -260 420 -260 {lab=T2}
C {devices/lab_pin.sym} 420 -260 2 0 {name=l39 sig_type=std_logic lab=T2}
N 300 -340 300 -360 {lab=VDD}
C {devices/lab_pin.sym} 300 -360 1 0 {name=l40 sig_type=std_logic lab=VDD}
N 300 -180 300 -160 {lab=VSS}
C {devices/lab_pin.sym} 300 -160 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 300 -40 0 0 {name=xc3}
N 200 -80 180 -80 {lab=K3}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l42 sig_type=std_logic lab=K3}
N 200 -40 180 -40 {lab=IREF}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l43 sig_type=std_logic lab=IREF}
N 200 0 180 0 {lab=IB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l44 sig_type=std_logic lab=IB}
N 400 -40 420 -40 {lab=T3}
C {devices/lab_pin.sym} 420 -40 2 0 {name=l45 sig_type=std_logic lab=T3}
N 300 -120 300 -140 {lab=VDD}
C {devices/lab_pin.sym} 300 -140 1 0 {name=l46 sig_type=std_logic lab=VDD}
N 300 40 300 60 {lab=VSS}
C {devices/lab_pin.sym} 300 60 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 300 180 0 0 {name=xc4}
N 200 140 180 140 {lab=K4}
C {devices/lab_pin.sym} 180 140 0 0 {name=l48 sig_type=std_logic lab=K4}
N 200 180 180 180 {lab=IREF}
C {devices/lab_pin.sym} 180 180 0 0 {name=l49 sig_type=std_logic lab=IREF}
N 200 220 180 220 {lab=IB}
C {devices/lab_pin.sym} 180 220 0 0 {name=l50 sig_type=std_logic lab=IB}
N 400 180 420 180 {lab=T4}
C {devices/lab_pin.sym} 420 180 2 0 {name=l51 sig_type=std_logic lab=T4}
N 300 100 300 80 {lab=VDD}
C {devices/lab_pin.sym} 300 80 1 0 {name=l52 sig_type=std_logic lab=VDD}
N 300 260 300 280 {lab=VSS}
C {devices/lab_pin.sym} 300 280 3 0 {name=l53 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 300 400 0 0 {name=xc5}
N 200 360 180 360 {lab=K5}
C {devices/lab_pin.sym} 180 360 0 0 {name=l54 sig_type=std_logic lab=K5}
N 200 400 180 400 {lab=IREF}
C {devices/lab_pin.sym} 180 400 0 0 {name=l55 sig_type=std_logic lab=IREF}
N 200 440 180 440 {lab=IB}
C {devices/lab_pin.sym} 180 440 0 0 {name=l56 sig_type=std_logic lab=IB}
N 400 400 420 400 {lab=T5}
C {devices/lab_pin.sym} 420 400 2 0 {name=l57 sig_type=std_logic lab=T5}
N 300 320 300 300 {lab=VDD}
C {devices/lab_pin.sym} 300 300 1 0 {name=l58 sig_type=std_logic lab=VDD}
N 300 480 300 500 {lab=VSS}
C {devices/lab_pin.sym} 300 500 3 0 {name=l59 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 300 620 0 0 {name=xc6}
N 200 580 180 580 {lab=K6}
C {devices/lab_pin.sym} 180 580 0 0 {name=l60 sig_type=std_logic lab=K6}
N 200 620 180 620 {lab=IREF}
C {devices/lab_pin.sym} 180 620 0 0 {name=l61 sig_type=std_logic lab=IREF}
N 200 660 180 660 {lab=IB}
C {devices/lab_pin.sym} 180 660 0 0 {name=l62 sig_type=std_logic lab=IB}
N 400 620 420 620 {lab=T6}
C {devices/lab_pin.sym} 420 620 2 0 {name=l63 sig_type=std_logic lab=T6}
N 300 540 300 520 {lab=VDD}
C {devices/lab_pin.sym} 300 520 1 0 {name=l64 sig_type=std_logic lab=VDD}
N 300 700 300 720 {lab=VSS}
C {devices/lab_pin.sym} 300 720 3 0 {name=l65 sig_type=std_logic lab=VSS}
C {flash3_comparator.sym} 300 840 0 0 {name=xc7}
N 200 800 180 800 {lab=K7}
C {devices/lab_pin.sym} 180 800 0 0 {name=l66 sig_type=std_logic lab=K7}
N 200 840 180 840 {lab=IREF}
C {devices/lab_pin.sym} 180 840 0 0 {name=l67 sig_type=std_logic lab=IREF}
N 200 880 180 880 {lab=IB}
C {devices/lab_pin.sym} 180 880 0 0 {name=l68 sig_type=std_logic lab=IB}
N 400 840 420 840 {lab=T7}
C {devices/lab_pin.sym} 420 840 2 0 {name=l69 sig_type=std_logic lab=T7}
N 300 760 300 740 {lab=VDD}
C {devices/lab_pin.sym} 300 740 1 0 {name=l70 sig_type=std_logic lab=VDD}
N 300 920 300 940 {lab=VSS}
C {devices/lab_pin.sym} 300 940 3 0 {name=l71 sig_type=std_logic lab=VSS}
C {flash3_encoder.sym} 800 -100 0 0 {name=xenc}
N 700 -220 680 -220 {lab=T1}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l72 sig_type=std_logic lab=T1}
N 700 -180 680 -180 {lab=T2}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l73 sig_type=std_logic lab=T2}
N 700 -140 680 -140 {lab=T3}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l74 sig_type=std_logic lab=T3}
N 700 -100 680 -100 {lab=T4}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l75 sig_type=std_logic lab=T4}
N 700 -60 680 -60 {lab=T5}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l76 sig_type=std_logic lab=T5}
N 700 -20 680 -20 {lab=T6}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l77 sig_type=std_logic lab=T6}
N 700 20 680 20 {lab=T7}
C {devices/lab_pin.sym} 680 20 0 0 {name=l78 sig_type=std_logic lab=T7}
N 900 -140 920 -140 {lab=D0}
C {devices/lab_pin.sym} 920 -140 2 0 {name=l79 sig_type=std_logic lab=D0}
N 900 -100 920 -100 {lab=D1}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l80 sig_type=std_logic lab=D1}
N 900 -60 920 -60 {lab=D2}
C {devices/lab_pin.sym} 920 -60 2 0 {name=l81 sig_type=std_logic lab=D2}
N 800 -280 800 -300 {lab=VDD}
C {devices/lab_pin.sym} 800 -300 1 0 {name=l82 sig_type=std_logic lab=VDD}
N 800 80 800 100 {lab=VSS}
C {devices/lab_pin.sym} 800 100 3 0 {name=l83 sig_type=std_logic lab=VSS}
