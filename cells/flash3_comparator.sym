v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=X dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=HB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=T dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -70 -25 0 0 0.2 0.2 {}
T {@name} 80 -80 0 1 0.2 0.2 {}
T {X} -75 -47.5 0 0 0.2 0.2 {}
T {PB} -75 -7.5 0 0 0.2 0.2 {}
T {HB} -75 32.5 0 0 0.2 0.2 {}
T {T} 75 -7.5 0 1 0.2 0.2 {}
T {VDD} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 42.5 0 0 0.2 0.2 {}
