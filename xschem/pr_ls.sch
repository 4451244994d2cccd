v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PufferRail VIN to VAUX level shifter} -400 -560 0 0 0.4 0.4 {}
T {VIN side} -20 -460 0 0 0.3 0.3 {}
T {cross-coupled latch} 380 -460 0 0 0.3 0.3 {}
T {output buffers} 980 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=VAUX}
C {devices/iopin.sym} -400 -460 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=A}
C {devices/ipin.sym} -400 -420 0 0 {name=p5 lab=FORCE}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=Y}
C {devices/opin.sym} -400 -380 0 0 {name=p7 lab=YB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=M1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l3 lab=a_bar}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l4 lab=VIN}
T {1/0.35: 1.8 V device, L=0.15 leaks 0.2 uA at ff 125 C} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l5 lab=a_bar}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l8 lab=VSS}
T {0.5/0.35: drives only the M7 gate} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=VAUX}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=FORCE}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 lab=force_bar}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=VAUX}
T {M3-M4: minimum 5 V inverter for the M8 gate} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M4 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=force_bar}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=FORCE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -350 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l17 lab=VAUX}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l18 lab=latch_b}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l19 lab=latch_a}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l20 lab=VAUX}
T {0.42/1: weak, M5 wins by 8x at ss -40 C, VIN 1.62 V, VAUX 3.6 V} 440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -350 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l21 lab=VAUX}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l22 lab=latch_a}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l23 lab=latch_b}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l24 lab=VAUX}
T {as M9} 740 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l25 lab=latch_a}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l28 lab=VSS}
T {4/0.5: only VIN on its gate} 440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -50 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l29 lab=latch_a}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l30 lab=FORCE}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l32 lab=VSS}
T {2/0.5: FORCE is at VAUX level} 440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l33 lab=latch_b}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l34 lab=a_bar}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l35 lab=latch_foot}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l36 lab=VSS}
T {as M5} 740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -50 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l37 lab=latch_foot}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l38 lab=force_bar}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l40 lab=VSS}
T {4/0.5: opens the M7 side while FORCE is high} 740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -350 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l41 lab=VAUX}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l42 lab=latch_a}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l43 lab=Y}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l44 lab=VAUX}
T {M11-M14: 2/1, edges of a few ns into 0.2 pF} 1040 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -250 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l45 lab=Y}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l46 lab=latch_a}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -350 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l49 lab=VAUX}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l50 lab=latch_b}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l51 lab=YB}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l52 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -250 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l53 lab=YB}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l54 lab=latch_b}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l56 lab=VSS}
