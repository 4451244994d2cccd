v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate buffer} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=EA}
C {devices/ipin.sym} -400 -620 0 0 {name=p4 lab=DIO}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -400 -580 0 0 {name=p6 lab=TM}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=TMB}
C {devices/iopin.sym} -400 -540 0 0 {name=p8 lab=PG}

T {gate transmission gate, open in trim} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -650 0 0 {name=MTN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=EA}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=TMB}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=BG}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VSS}
T {EA below 1.5 V: the NMOS carries the signal} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -520 0 0 {name=MTP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l5 lab=EA}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l6 lab=TM}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l7 lab=BG}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l8 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -390 0 0 {name=MPK W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l9 lab=BG}
C {devices/lab_pin.sym} -20 -390 0 0 {name=l10 lab=TM}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l12 lab=VSS}
T {holds the follower gate at VSS in trim, with Cc; L = 2 keeps its leakage at 125 C off the gain} 50 -400 0 0 0.2 0.2 {}

T {source follower and pull-up} 400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -520 0 0 {name=MSF W=400 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l13 lab=PG}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l14 lab=BG}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l16 lab=PG}
T {own n-well on PG: with the well on VAUX the body effect lifts PG above the no-load level at tt; W/L 400 holds the local loop through the replica under -6 dB, and its VSG keeps EA 0.2 V under the amplifier ceiling at 50 mA and ff 125 C} 450 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -650 0 0 {name=MPU W=160 L=4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l17 lab=VAUX}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l19 lab=PG}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l20 lab=VAUX}
T {fixed 20 uA: 40 times the bias diode; sets the gate slew at light load} 450 -660 0 0 0.2 0.2 {}

T {pass gate clamp} 400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -320 0 0 {name=MCL W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l22 lab=TM}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l24 lab=VSS}
T {holds PG near VSS against the pull-up and the mirror share} 450 -330 0 0 0.2 0.2 {}
