v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 0 -110 0 -90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT1 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT2 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT3 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT4 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUT5 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=OUT6 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=OUT7 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=OUT8 dir=inout}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
T {@symname} -70 -25 0 0 0.2 0.2 {}
T {@name} 80 -110 0 1 0.2 0.2 {}
T {1 : 1 ... 7 units} -50 10 0 0 0.2 0.2 {}
T {IN} -75 -67.5 0 0 0.2 0.2 {}
T {OUT1} 75 -67.5 0 1 0.2 0.2 {}
T {OUT2} 75 -47.5 0 1 0.2 0.2 {}
T {OUT3} 75 -27.5 0 1 0.2 0.2 {}
T {OUT4} 75 -7.5 0 1 0.2 0.2 {}
T {OUT5} 75 12.5 0 1 0.2 0.2 {}
T {OUT6} 75 32.5 0 1 0.2 0.2 {}
T {OUT7} 75 52.5 0 1 0.2 0.2 {}
T {OUT8} 75 72.5 0 1 0.2 0.2 {}
T {VDD} 5 -87.5 0 0 0.2 0.2 {}
