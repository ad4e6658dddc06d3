v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=IN dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=OK1 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=K1 dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=OK2 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=K2 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=OK3 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=K3 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=OK4 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=K4 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=OK5 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=K5 dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=OK6 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=K6 dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=OK7 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=K7 dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=HB dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IN} -75 -97.5 0 0 0.2 0.2 {}
T {D} -75 -77.5 0 0 0.2 0.2 {}
T {OK1} -75 -57.5 0 0 0.2 0.2 {}
T {OK2} -75 -37.5 0 0 0.2 0.2 {}
T {OK3} -75 -17.5 0 0 0.2 0.2 {}
T {OK4} -75 2.5 0 0 0.2 0.2 {}
T {OK5} -75 22.5 0 0 0.2 0.2 {}
T {OK6} -75 42.5 0 0 0.2 0.2 {}
T {OK7} -75 62.5 0 0 0.2 0.2 {}
T {HB} -75 82.5 0 0 0.2 0.2 {}
T {K1} 75 -97.5 0 1 0.2 0.2 {}
T {K2} 75 -77.5 0 1 0.2 0.2 {}
T {K3} 75 -57.5 0 1 0.2 0.2 {}
T {K4} 75 -37.5 0 1 0.2 0.2 {}
T {K5} 75 -17.5 0 1 0.2 0.2 {}
T {K6} 75 2.5 0 1 0.2 0.2 {}
T {K7} 75 22.5 0 1 0.2 0.2 {}
T {VDD} 5 -117.5 0 0 0.2 0.2 {}
T {VSS} 5 102.5 0 0 0.2 0.2 {}
T {@symname} -70 80 0 0 0.2 0.2 {}
T {@name} 80 -140 0 1 0.2 0.2 {}
T {cascodes 1 ... 7 units} -70 60 0 0 0.2 0.2 {}
