v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** flash3 is defined by its generated subcircuit"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IIN dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IREF dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=T1 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=T2 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=T3 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=T4 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=T5 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=T6 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=T7 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=D0 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=D1 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=D2 dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {@symname} -70 -25 0 0 0.2 0.2 {}
T {@name} 80 -150 0 1 0.2 0.2 {}
T {IIN} -75 -107.5 0 0 0.2 0.2 {}
T {IREF} -75 -67.5 0 0 0.2 0.2 {}
T {T1} 75 -107.5 0 1 0.2 0.2 {}
T {T2} 75 -87.5 0 1 0.2 0.2 {}
T {T3} 75 -67.5 0 1 0.2 0.2 {}
T {T4} 75 -47.5 0 1 0.2 0.2 {}
T {T5} 75 -27.5 0 1 0.2 0.2 {}
T {T6} 75 -7.5 0 1 0.2 0.2 {}
T {T7} 75 12.5 0 1 0.2 0.2 {}
T {D0} 75 32.5 0 1 0.2 0.2 {}
T {D1} 75 52.5 0 1 0.2 0.2 {}
T {D2} 75 72.5 0 1 0.2 0.2 {}
T {VDD} 5 -127.5 0 0 0.2 0.2 {}
T {VSS} 5 107.5 0 0 0.2 0.2 {}
