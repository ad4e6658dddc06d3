v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 0 -120 0 -100 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IN dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=OUT1 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT2 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT3 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT4 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=OUT5 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=OUT6 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=OUT7 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=OUT8 dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {IN} -75 -77.5 0 0 0.2 0.2 {}
T {D} -75 -57.5 0 0 0.2 0.2 {}
T {OUT1} 75 -77.5 0 1 0.2 0.2 {}
T {OUT2} 75 -57.5 0 1 0.2 0.2 {}
T {OUT3} 75 -37.5 0 1 0.2 0.2 {}
T {OUT4} 75 -17.5 0 1 0.2 0.2 {}
T {OUT5} 75 2.5 0 1 0.2 0.2 {}
T {OUT6} 75 22.5 0 1 0.2 0.2 {}
T {OUT7} 75 42.5 0 1 0.2 0.2 {}
T {OUT8} 75 62.5 0 1 0.2 0.2 {}
T {VDD} 5 -97.5 0 0 0.2 0.2 {}
T {@symname} -70 60 0 0 0.2 0.2 {}
T {@name} 80 -120 0 1 0.2 0.2 {}
T {1 : 1 ... 7 units, cascoded diode} -70 40 0 0 0.2 0.2 {}
