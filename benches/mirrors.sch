v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirrors: 1:k ratio testbench} -720 -500 0 0 0.5 0.5 {}
T {Every output is held at V(IN) by a 0 V ammeter from a copy of V(IN).
Each ammeter reads positive when its output carries its intended current.} -720 -450 0 0 0.3 0.3 {}
C {devices/vsource.sym} -720 -300 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
N -720 -330 -720 -350 {lab=VDD}
C {devices/lab_pin.sym} -720 -350 1 0 {name=p2 sig_type=std_logic lab=VDD}
N -720 -270 -720 -250 {lab=GND}
C {devices/gnd.sym} -720 -250 0 0 {name=l4 lab=GND}
C {devices/isource.sym} -560 -300 0 0 {name=Inmir value=10n}
N -560 -330 -560 -350 {lab=VDD}
C {devices/lab_pin.sym} -560 -350 1 0 {name=p7 sig_type=std_logic lab=VDD}
N -560 -270 -560 -250 {lab=nmir_feed}
C {devices/lab_pin.sym} -560 -250 3 0 {name=p9 sig_type=std_logic lab=nmir_feed}
C {devices/ammeter.sym} -560 -160 0 0 {name=Vnmir_iin savecurrent=false}
N -560 -190 -560 -210 {lab=nmir_feed}
C {devices/lab_pin.sym} -560 -210 1 0 {name=p12 sig_type=std_logic lab=nmir_feed}
N -560 -130 -560 -110 {lab=nmir_in}
C {devices/lab_pin.sym} -560 -110 3 0 {name=p14 sig_type=std_logic lab=nmir_in}
C {prims_nmirror_1_4.sym} -300 -160 0 0 {name=x1}
N -400 -180 -420 -180 {lab=nmir_in}
C {devices/lab_pin.sym} -420 -180 0 0 {name=p17 sig_type=std_logic lab=nmir_in}
N -200 -180 -180 -180 {lab=nmir_out1}
C {devices/lab_pin.sym} -180 -180 2 0 {name=p19 sig_type=std_logic lab=nmir_out1}
N -300 -100 -300 -80 {lab=GND}
C {devices/gnd.sym} -300 -80 0 0 {name=l21 lab=GND}
C {devices/vcvs.sym} -20 -300 0 0 {name=Enmir value=1}
N -20 -330 -20 -350 {lab=nmir_copy}
C {devices/lab_pin.sym} -20 -350 1 0 {name=p24 sig_type=std_logic lab=nmir_copy}
N -20 -270 -20 -250 {lab=GND}
C {devices/gnd.sym} -20 -250 0 0 {name=l26 lab=GND}
N -60 -320 -80 -320 {lab=nmir_in}
C {devices/lab_pin.sym} -80 -320 0 0 {name=p28 sig_type=std_logic lab=nmir_in}
N -60 -280 -80 -280 {lab=GND}
C {devices/gnd.sym} -80 -280 0 0 {name=l30 lab=GND}
C {devices/ammeter.sym} 100 -160 0 0 {name=Vnmir_iout1 savecurrent=false}
N 100 -190 100 -210 {lab=nmir_copy}
C {devices/lab_pin.sym} 100 -210 1 0 {name=p33 sig_type=std_logic lab=nmir_copy}
N 100 -130 100 -110 {lab=nmir_out1}
C {devices/lab_pin.sym} 100 -110 3 0 {name=p35 sig_type=std_logic lab=nmir_out1}
C {devices/ammeter.sym} -560 240 0 0 {name=Vpmir_iin savecurrent=false}
N -560 210 -560 190 {lab=pmir_in}
C {devices/lab_pin.sym} -560 190 1 0 {name=p38 sig_type=std_logic lab=pmir_in}
N -560 270 -560 290 {lab=pmir_feed}
C {devices/lab_pin.sym} -560 290 3 0 {name=p40 sig_type=std_logic lab=pmir_feed}
C {devices/isource.sym} -560 380 0 0 {name=Ipmir value=10n}
N -560 350 -560 330 {lab=pmir_feed}
C {devices/lab_pin.sym} -560 330 1 0 {name=p43 sig_type=std_logic lab=pmir_feed}
N -560 410 -560 430 {lab=GND}
C {devices/gnd.sym} -560 430 0 0 {name=l45 lab=GND}
C {prims_pmirror_ref7.sym} -300 300 0 0 {name=x2}
N -400 230 -420 230 {lab=pmir_in}
C {devices/lab_pin.sym} -420 230 0 0 {name=p48 sig_type=std_logic lab=pmir_in}
N -200 230 -180 230 {lab=pmir_out1}
C {devices/lab_pin.sym} -180 230 2 0 {name=p50 sig_type=std_logic lab=pmir_out1}
N -200 250 -180 250 {lab=pmir_out2}
C {devices/lab_pin.sym} -180 250 2 0 {name=p52 sig_type=std_logic lab=pmir_out2}
N -200 270 -180 270 {lab=pmir_out3}
C {devices/lab_pin.sym} -180 270 2 0 {name=p54 sig_type=std_logic lab=pmir_out3}
N -200 290 -180 290 {lab=pmir_out4}
C {devices/lab_pin.sym} -180 290 2 0 {name=p56 sig_type=std_logic lab=pmir_out4}
N -200 310 -180 310 {lab=pmir_out5}
C {devices/lab_pin.sym} -180 310 2 0 {name=p58 sig_type=std_logic lab=pmir_out5}
N -200 330 -180 330 {lab=pmir_out6}
C {devices/lab_pin.sym} -180 330 2 0 {name=p60 sig_type=std_logic lab=pmir_out6}
N -200 350 -180 350 {lab=pmir_out7}
C {devices/lab_pin.sym} -180 350 2 0 {name=p62 sig_type=std_logic lab=pmir_out7}
N -300 180 -300 160 {lab=VDD}
C {devices/lab_pin.sym} -300 160 1 0 {name=p64 sig_type=std_logic lab=VDD}
C {devices/vcvs.sym} -20 500 0 0 {name=Epmir value=1}
N -20 470 -20 450 {lab=pmir_copy}
C {devices/lab_pin.sym} -20 450 1 0 {name=p67 sig_type=std_logic lab=pmir_copy}
N -20 530 -20 550 {lab=GND}
C {devices/gnd.sym} -20 550 0 0 {name=l69 lab=GND}
N -60 480 -80 480 {lab=pmir_in}
C {devices/lab_pin.sym} -80 480 0 0 {name=p71 sig_type=std_logic lab=pmir_in}
N -60 520 -80 520 {lab=GND}
C {devices/gnd.sym} -80 520 0 0 {name=l73 lab=GND}
C {devices/ammeter.sym} 100 300 0 0 {name=Vpmir_iout1 savecurrent=false}
N 100 270 100 250 {lab=pmir_out1}
C {devices/lab_pin.sym} 100 250 1 0 {name=p76 sig_type=std_logic lab=pmir_out1}
N 100 330 100 350 {lab=pmir_copy}
C {devices/lab_pin.sym} 100 350 3 0 {name=p78 sig_type=std_logic lab=pmir_copy}
C {devices/ammeter.sym} 210 300 0 0 {name=Vpmir_iout2 savecurrent=false}
N 210 270 210 250 {lab=pmir_out2}
C {devices/lab_pin.sym} 210 250 1 0 {name=p81 sig_type=std_logic lab=pmir_out2}
N 210 330 210 350 {lab=pmir_copy}
C {devices/lab_pin.sym} 210 350 3 0 {name=p83 sig_type=std_logic lab=pmir_copy}
C {devices/ammeter.sym} 320 300 0 0 {name=Vpmir_iout3 savecurrent=false}
N 320 270 320 250 {lab=pmir_out3}
C {devices/lab_pin.sym} 320 250 1 0 {name=p86 sig_type=std_logic lab=pmir_out3}
N 320 330 320 350 {lab=pmir_copy}
C {devices/lab_pin.sym} 320 350 3 0 {name=p88 sig_type=std_logic lab=pmir_copy}
C {devices/ammeter.sym} 430 300 0 0 {name=Vpmir_iout4 savecurrent=false}
N 430 270 430 250 {lab=pmir_out4}
C {devices/lab_pin.sym} 430 250 1 0 {name=p91 sig_type=std_logic lab=pmir_out4}
N 430 330 430 350 {lab=pmir_copy}
C {devices/lab_pin.sym} 430 350 3 0 {name=p93 sig_type=std_logic lab=pmir_copy}
C {devices/ammeter.sym} 540 300 0 0 {name=Vpmir_iout5 savecurrent=false}
N 540 270 540 250 {lab=pmir_out5}
C {devices/lab_pin.sym} 540 250 1 0 {name=p96 sig_type=std_logic lab=pmir_out5}
N 540 330 540 350 {lab=pmir_copy}
C {devices/lab_pin.sym} 540 350 3 0 {name=p98 sig_type=std_logic lab=pmir_copy}
C {devices/ammeter.sym} 650 300 0 0 {name=Vpmir_iout6 savecurrent=false}
N 650 270 650 250 {lab=pmir_out6}
C {devices/lab_pin.sym} 650 250 1 0 {name=p101 sig_type=std_logic lab=pmir_out6}
N 650 330 650 350 {lab=pmir_copy}
C {devices/lab_pin.sym} 650 350 3 0 {name=p103 sig_type=std_logic lab=pmir_copy}
C {devices/ammeter.sym} 760 300 0 0 {name=Vpmir_iout7 savecurrent=false}
N 760 270 760 250 {lab=pmir_out7}
C {devices/lab_pin.sym} 760 250 1 0 {name=p106 sig_type=std_logic lab=pmir_out7}
N 760 330 760 350 {lab=pmir_copy}
C {devices/lab_pin.sym} 760 350 3 0 {name=p108 sig_type=std_logic lab=pmir_copy}
C {devices/ammeter.sym} -560 940 0 0 {name=Vpden_iin savecurrent=false}
N -560 910 -560 890 {lab=pden_in}
C {devices/lab_pin.sym} -560 890 1 0 {name=p1038 sig_type=std_logic lab=pden_in}
N -560 970 -560 990 {lab=pden_feed}
C {devices/lab_pin.sym} -560 990 3 0 {name=p1040 sig_type=std_logic lab=pden_feed}
C {devices/isource.sym} -560 1080 0 0 {name=Ipden value=10n}
N -560 1050 -560 1030 {lab=pden_feed}
C {devices/lab_pin.sym} -560 1030 1 0 {name=p1043 sig_type=std_logic lab=pden_feed}
N -560 1110 -560 1130 {lab=GND}
C {devices/gnd.sym} -560 1130 0 0 {name=l1045 lab=GND}
C {prims_pdense_ref7.sym} -300 1000 0 0 {name=x3}
N -400 930 -420 930 {lab=pden_in}
C {devices/lab_pin.sym} -420 930 0 0 {name=p1048 sig_type=std_logic lab=pden_in}
N -200 930 -180 930 {lab=pden_out1}
C {devices/lab_pin.sym} -180 930 2 0 {name=p1050 sig_type=std_logic lab=pden_out1}
N -200 950 -180 950 {lab=pden_out2}
C {devices/lab_pin.sym} -180 950 2 0 {name=p1052 sig_type=std_logic lab=pden_out2}
N -200 970 -180 970 {lab=pden_out3}
C {devices/lab_pin.sym} -180 970 2 0 {name=p1054 sig_type=std_logic lab=pden_out3}
N -200 990 -180 990 {lab=pden_out4}
C {devices/lab_pin.sym} -180 990 2 0 {name=p1056 sig_type=std_logic lab=pden_out4}
N -200 1010 -180 1010 {lab=pden_out5}
C {devices/lab_pin.sym} -180 1010 2 0 {name=p1058 sig_type=std_logic lab=pden_out5}
N -200 1030 -180 1030 {lab=pden_out6}
C {devices/lab_pin.sym} -180 1030 2 0 {name=p1060 sig_type=std_logic lab=pden_out6}
N -200 1050 -180 1050 {lab=pden_out7}
C {devices/lab_pin.sym} -180 1050 2 0 {name=p1062 sig_type=std_logic lab=pden_out7}
N -300 880 -300 860 {lab=VDD}
C {devices/lab_pin.sym} -300 860 1 0 {name=p1064 sig_type=std_logic lab=VDD}
C {devices/vcvs.sym} -20 1200 0 0 {name=Epden value=1}
N -20 1170 -20 1150 {lab=pden_copy}
C {devices/lab_pin.sym} -20 1150 1 0 {name=p1067 sig_type=std_logic lab=pden_copy}
N -20 1230 -20 1250 {lab=GND}
C {devices/gnd.sym} -20 1250 0 0 {name=l1069 lab=GND}
N -60 1180 -80 1180 {lab=pden_in}
C {devices/lab_pin.sym} -80 1180 0 0 {name=p1071 sig_type=std_logic lab=pden_in}
N -60 1220 -80 1220 {lab=GND}
C {devices/gnd.sym} -80 1220 0 0 {name=l1073 lab=GND}
C {devices/ammeter.sym} 100 1000 0 0 {name=Vpden_iout1 savecurrent=false}
N 100 970 100 950 {lab=pden_out1}
C {devices/lab_pin.sym} 100 950 1 0 {name=p1076 sig_type=std_logic lab=pden_out1}
N 100 1030 100 1050 {lab=pden_copy}
C {devices/lab_pin.sym} 100 1050 3 0 {name=p1078 sig_type=std_logic lab=pden_copy}
C {devices/ammeter.sym} 210 1000 0 0 {name=Vpden_iout2 savecurrent=false}
N 210 970 210 950 {lab=pden_out2}
C {devices/lab_pin.sym} 210 950 1 0 {name=p1081 sig_type=std_logic lab=pden_out2}
N 210 1030 210 1050 {lab=pden_copy}
C {devices/lab_pin.sym} 210 1050 3 0 {name=p1083 sig_type=std_logic lab=pden_copy}
C {devices/ammeter.sym} 320 1000 0 0 {name=Vpden_iout3 savecurrent=false}
N 320 970 320 950 {lab=pden_out3}
C {devices/lab_pin.sym} 320 950 1 0 {name=p1086 sig_type=std_logic lab=pden_out3}
N 320 1030 320 1050 {lab=pden_copy}
C {devices/lab_pin.sym} 320 1050 3 0 {name=p1088 sig_type=std_logic lab=pden_copy}
C {devices/ammeter.sym} 430 1000 0 0 {name=Vpden_iout4 savecurrent=false}
N 430 970 430 950 {lab=pden_out4}
C {devices/lab_pin.sym} 430 950 1 0 {name=p1091 sig_type=std_logic lab=pden_out4}
N 430 1030 430 1050 {lab=pden_copy}
C {devices/lab_pin.sym} 430 1050 3 0 {name=p1093 sig_type=std_logic lab=pden_copy}
C {devices/ammeter.sym} 540 1000 0 0 {name=Vpden_iout5 savecurrent=false}
N 540 970 540 950 {lab=pden_out5}
C {devices/lab_pin.sym} 540 950 1 0 {name=p1096 sig_type=std_logic lab=pden_out5}
N 540 1030 540 1050 {lab=pden_copy}
C {devices/lab_pin.sym} 540 1050 3 0 {name=p1098 sig_type=std_logic lab=pden_copy}
C {devices/ammeter.sym} 650 1000 0 0 {name=Vpden_iout6 savecurrent=false}
N 650 970 650 950 {lab=pden_out6}
C {devices/lab_pin.sym} 650 950 1 0 {name=p1101 sig_type=std_logic lab=pden_out6}
N 650 1030 650 1050 {lab=pden_copy}
C {devices/lab_pin.sym} 650 1050 3 0 {name=p1103 sig_type=std_logic lab=pden_copy}
C {devices/ammeter.sym} 760 1000 0 0 {name=Vpden_iout7 savecurrent=false}
N 760 970 760 950 {lab=pden_out7}
C {devices/lab_pin.sym} 760 950 1 0 {name=p1106 sig_type=std_logic lab=pden_out7}
N 760 1030 760 1050 {lab=pden_copy}
C {devices/lab_pin.sym} 760 1050 3 0 {name=p1108 sig_type=std_logic lab=pden_copy}
C {devices/code_shown.sym} 260 -420 0 0 {name=s1 only_toplevel=false value=".param vdd=1.2
.control
set num_threads=1
set numdgt=9
op
let nmir_iin = i(Vnmir_iin)
let nmir_iout1 = i(Vnmir_iout1)
let pmir_iin = i(Vpmir_iin)
let pmir_iout1 = i(Vpmir_iout1)
let pmir_iout2 = i(Vpmir_iout2)
let pmir_iout3 = i(Vpmir_iout3)
let pmir_iout4 = i(Vpmir_iout4)
let pmir_iout5 = i(Vpmir_iout5)
let pmir_iout6 = i(Vpmir_iout6)
let pmir_iout7 = i(Vpmir_iout7)
let pden_iin = i(Vpden_iin)
let pden_iout1 = i(Vpden_iout1)
let pden_iout2 = i(Vpden_iout2)
let pden_iout3 = i(Vpden_iout3)
let pden_iout4 = i(Vpden_iout4)
let pden_iout5 = i(Vpden_iout5)
let pden_iout6 = i(Vpden_iout6)
let pden_iout7 = i(Vpden_iout7)
print nmir_iin
print nmir_iout1
print pmir_iin
print pmir_iout1
print pmir_iout2
print pmir_iout3
print pmir_iout4
print pmir_iout5
print pmir_iout6
print pmir_iout7
print pden_iin
print pden_iout1
print pden_iout2
print pden_iout3
print pden_iout4
print pden_iout5
print pden_iout6
print pden_iout7
.endc"}
