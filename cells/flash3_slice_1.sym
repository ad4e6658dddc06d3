v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** flash3_slice_1 is defined by its generated subcircuit"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IIN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=IREF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=T dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -70 -5 0 0 0.2 0.2 {}
T {@name} 80 -80 0 1 0.2 0.2 {}
T {k = 1} -20 15 0 0 0.2 0.2 {}
T {IIN} -75 -37.5 0 0 0.2 0.2 {}
T {IREF} -75 22.5 0 0 0.2 0.2 {}
T {T} 75 -7.5 0 1 0.2 0.2 {}
T {VDD} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 42.5 0 0 0.2 0.2 {}
