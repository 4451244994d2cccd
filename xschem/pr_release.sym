v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 200 -80 200 -80 -20 {}
T {Written by scripts/make_symbols.py from pr_release.sch} -80 230 0 0 0.15 0.15 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 90 -50 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VAUX dir=inout}
T {VAUX} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VOUT dir=inout}
T {VOUT} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=REF dir=in}
T {REF} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TAPL dir=in}
T {TAPL} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=EA dir=inout}
T {EA} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VBP dir=in}
T {VBP} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TM dir=in}
T {TM} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=GOODB dir=in}
T {GOODB} -75 154 0 0 0.15 0.15 {}
