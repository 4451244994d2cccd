v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Adaptive-bias mirror} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=RD}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -620 0 0 {name=p4 lab=TMB}
C {devices/opin.sym} -400 -600 0 0 {name=p5 lab=PU}
C {devices/opin.sym} -400 -580 0 0 {name=p6 lab=TAIL}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=EA}

T {replica diode and its drain matching} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -650 0 0 {name=MD W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=VAUX}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=RD}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VAUX}
T {takes 0 to 49 uA, about 1/1000 of the load; drain on X, not RD, so that its VSD follows the units'} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -520 0 0 {name=MOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l5 lab=VAUX}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l6 lab=TMB}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l7 lab=RD}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l8 lab=VAUX}
T {turns both shares off in trim and while power is not good} 50 -530 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -260 0 0 {name=MC W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l51 lab=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l52 lab=EA}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l53 lab=RD}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l54 lab=X}
T {drain matching: a small copy of the follower, gate on EA, so X sits within 0.1 V of PG wherever PG is above RD (the slow corner, heavy loads); own n-well on X like the follower's on PG; 10/0.5 keeps its gate coupling from RD into EA small for the load step} 50 -270 0 0 0.2 0.2 {}
T {buffer share, 7 units: 0.7 % of the load} 400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -650 0 0 {name=MB1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l9 lab=VAUX}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l10 lab=RD}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l11 lab=PU}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l12 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -520 0 0 {name=MB2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l13 lab=VAUX}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l14 lab=RD}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l15 lab=PU}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l16 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -390 0 0 {name=MB3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l17 lab=VAUX}
C {devices/lab_pin.sym} 380 -390 0 0 {name=l18 lab=RD}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l19 lab=PU}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l20 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -260 0 0 {name=MB4 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l21 lab=VAUX}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l22 lab=RD}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l23 lab=PU}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l24 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -130 0 0 {name=MB5 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l121 lab=VAUX}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l122 lab=RD}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l123 lab=PU}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l124 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MB6 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l131 lab=VAUX}
C {devices/lab_pin.sym} 380 0 0 0 {name=l132 lab=RD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l133 lab=PU}
C {devices/lab_pin.sym} 420 0 0 0 {name=l134 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 130 0 0 {name=MB7 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 100 0 0 {name=l141 lab=VAUX}
C {devices/lab_pin.sym} 380 130 0 0 {name=l142 lab=RD}
C {devices/lab_pin.sym} 420 160 0 0 {name=l143 lab=PU}
C {devices/lab_pin.sym} 420 130 0 0 {name=l144 lab=VAUX}
T {seven units: the gate slew for the load step; the replica ratio keeps the local loop under -6 dB} 450 -270 0 0 0.2 0.2 {}

T {tail share, 1 unit through a clamp} 1000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -650 0 0 {name=MS W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 0 {name=l25 lab=VAUX}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l26 lab=RD}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l27 lab=SHARE}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l28 lab=VAUX}
T {0.1 % of the load} 1050 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -520 0 0 {name=MCLAMP W=64 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l29 lab=SHARE}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l32 lab=VAUX}
T {16 times the bias diode; its source sits below VAUX, so it holds the tail share to about 3 uA at 10 mA and 4.6 uA at 50 mA, which gives the amplifier the gain at 10 kHz that the rejection at full load needs} 1050 -530 0 0 0.2 0.2 {}
