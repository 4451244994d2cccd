v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass replica} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=RD}
C {devices/ipin.sym} -400 -660 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} -400 -620 0 0 {name=p4 lab=VIN}
T {deep n-well under the isolated p-well; no device in the netlist} -360 -626 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -650 0 0 {name=MR W=1.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=RD}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VOUT}
T {1/1029 of the array width at the same L: a share just under 1/1000 holds the local loop under -6 dB at the cold crossings; own isolated p-well, body on VOUT as in the array} 50 -660 0 0 0.2 0.2 {}
