v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
T {Written by scripts/make_symbols.py from pr_clkgate.sch} -80 170 0 0 0.15 0.15 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 90 -50 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout}
T {VIN} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
T {CLK} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=EQ dir=in}
T {EQ} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM_MODE dir=in}
T {TRIM_MODE} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=LCLK dir=out}
T {LCLK} -75 94 0 0 0.15 0.15 {}
