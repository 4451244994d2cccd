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
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VAUX dir=inout}
L 4 -100 -20 -80 -20 {}
T {VAUX} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBP dir=out}
L 4 80 0 100 0 {}
T {VBP} 75 -6 0 1 0.2 0.2 {}
T {@symname} -30 -60 0 0 0.3 0.3 {}
T {@name} -30 45 0 0 0.2 0.2 {}
