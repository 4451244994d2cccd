v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass array} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -660 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -650 0 0 {name=MN W=1750 L=0.5 nf=175 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VOUT}
T {1.75 mm: at 50 mA, 125 C and VIN 1.62 V its vdsat comes down to the 0.41 V across it (0.45 V at 1.5 mm), so gm over gds and the rejection hold; wider arrays work in weaker inversion at mid load and push the local loop past -6 dB} 50 -660 0 0 0.2 0.2 {}
T {isolated p-well tied to VOUT; the well and deep n-well junctions are not in the netlist (the kit diode models lose current in ngspice)} 50 -600 0 0 0.2 0.2 {}
