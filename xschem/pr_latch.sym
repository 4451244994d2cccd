v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VIN dir=inout}
L 4 0 -120 0 -100 {}
T {VIN} 5 -95 0 0 0.2 0.2 {}
B 5 57.5 -122.5 62.5 -117.5 {name=VAUX dir=inout}
L 4 60 -120 60 -100 {}
T {VAUX} 65 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=EA dir=in}
L 4 -140 -60 -120 -60 {}
T {EA} -115 -65 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=DIO dir=in}
L 4 -140 -20 -120 -20 {}
T {DIO} -115 -25 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=CLKA dir=in}
L 4 -140 20 -120 20 {}
T {CLKA} -115 15 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=TM dir=in}
L 4 -140 60 -120 60 {}
T {TM} -115 55 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=CMP dir=out}
L 4 120 0 140 0 {}
T {CMP} 115 -5 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
