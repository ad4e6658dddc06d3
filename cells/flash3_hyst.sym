v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -70 -25 0 0 0.2 0.2 {}
T {@name} 80 -60 0 1 0.2 0.2 {}
T {10 units} -20 10 0 0 0.2 0.2 {}
T {IN} -75 -7.5 0 0 0.2 0.2 {}
T {VSS} 5 22.5 0 0 0.2 0.2 {}
