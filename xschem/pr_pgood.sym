v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIN dir=inout}
L 4 -100 -60 -80 -60 {}
T {VIN} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VAUX dir=inout}
L 4 -100 -20 -80 -20 {}
T {VAUX} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
L 4 -100 60 -80 60 {}
T {VBP} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=GOOD dir=out}
L 4 80 -40 100 -40 {}
T {GOOD} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=GOODB dir=out}
L 4 80 0 100 0 {}
T {GOODB} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PGOOD dir=out}
L 4 80 40 100 40 {}
T {PGOOD} 75 34 0 1 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} -30 85 0 0 0.2 0.2 {}
