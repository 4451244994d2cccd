v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output discharge} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VOUT}
C {devices/ipin.sym} -400 -660 0 0 {name=p2 lab=GOODB}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -650 0 0 {name=RD W=5.73 L=2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l2 lab=DRAIN}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l3 lab=VSS}
T {about 120 ohm: with the switch, VOUT follows a 1 us VIN edge through the 2 nF decoupling within 0.3 V} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=MDIS W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l4 lab=DRAIN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l5 lab=GOODB}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l7 lab=VSS}
T {on while power is not good, so a dipping VIN never leaves the pass p-well above its drain; 40/0.5 keeps it near 40 ohm at VAUX 2.6 V} 50 -510 0 0 0.2 0.2 {}
