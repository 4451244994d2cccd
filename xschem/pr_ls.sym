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
B 5 -102.5 -32.5 -97.5 -27.5 {name=VAUX dir=inout}
L 4 -100 -30 -80 -30 {}
T {VAUX} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {VSS} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=A dir=in}
L 4 -100 30 -80 30 {}
T {A} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=FORCE dir=in}
L 4 -100 60 -80 60 {}
T {FORCE} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
L 4 80 -20 100 -20 {}
T {Y} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=YB dir=out}
L 4 80 20 100 20 {}
T {YB} 75 14 0 1 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} -30 85 0 0 0.2 0.2 {}
