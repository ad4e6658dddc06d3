v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
B 5 -102.5 18.5 -97.5 22.5 {name=OUT1 dir=inout}
B 5 -102.5 38.5 -97.5 42.5 {name=OUT2 dir=inout}
B 5 -102.5 58.5 -97.5 62.5 {name=VSS dir=inout}
L 4 -80 -40 80 -40 {}
