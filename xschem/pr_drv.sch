v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -260 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=A}
C {devices/opin.sym} -200 -200 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=MID}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VIN}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=MID}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=MID}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 lab=MID}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l16 lab=VSS}
T {minimum size, about 2 fF on the bridge} -60 -300 0 0 0.2 0.2 {}
T {1.0 ns rise, 0.7 ns fall into 50 fF at slow} 240 -300 0 0 0.2 0.2 {}
