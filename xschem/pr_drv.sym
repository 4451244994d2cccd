v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VIN dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {VIN} 4 -46 0 0 0.2 0.2 {}
T {VSS} 4 32 0 0 0.2 0.2 {}
T {A} -36 -14 0 0 0.2 0.2 {}
T {Y} 36 -14 0 1 0.2 0.2 {}
T {@symname} -30 6 0 0 0.2 0.2 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
