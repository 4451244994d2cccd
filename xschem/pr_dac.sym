v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 280 -80 280 -80 -20 {}
T {Written by scripts/make_symbols.py from pr_dac.sch} -80 310 0 0 0.15 0.15 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 90 -50 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
T {VSS} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EA dir=inout}
T {EA} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DIO dir=inout}
T {DIO} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T4 dir=in}
T {T4} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T3 dir=in}
T {T3} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T2 dir=in}
T {T2} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T1 dir=in}
T {T1} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T0 dir=in}
T {T0} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TB4 dir=in}
T {TB4} -75 154 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=TB3 dir=in}
T {TB3} -75 174 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=TB2 dir=in}
T {TB2} -75 194 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=TB1 dir=in}
T {TB1} -75 214 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=TB0 dir=in}
T {TB0} -75 234 0 0 0.15 0.15 {}
