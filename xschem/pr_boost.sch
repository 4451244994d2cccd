v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up tail boost} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -400 -620 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -400 -580 0 0 {name=p6 lab=TM}
C {devices/opin.sym} -400 -560 0 0 {name=p7 lab=TAIL}

T {tail and trim gate} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -650 0 0 {name=MTB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=VAUX}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=TBS}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VAUX}
T {half the bias diode: the largest boost, about 0.25 uA} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -520 0 0 {name=MSW W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l5 lab=TBS}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l6 lab=TM}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l7 lab=TB}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l8 lab=VAUX}
T {off in trim, when FB sits near 0 V} 50 -530 0 0 0.2 0.2 {}

T {offset pair} 400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -650 0 0 {name=MBA W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l9 lab=TB}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l11 lab=NA}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l12 lab=VAUX}
T {one unit on FB} 450 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -520 0 0 {name=MBB W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l13 lab=TB}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l14 lab=REF}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l16 lab=VAUX}
T {four units on REF: FB must fall n VT ln 4 below REF before the FB side wins} 450 -530 0 0 0.2 0.2 {}

T {difference, one sign only} 400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -320 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l20 lab=VSS}
T {REF side's diode, matched to MNS at L = 4} 450 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MNS W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l21 lab=NA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=VSS}
T {takes the REF side's current out of NA; when it wins, NA falls to VSS and MNY carries nothing} 450 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=MNY W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l25 lab=NA}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l26 lab=NA}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l28 lab=VSS}
T {carries the FB side's excess} 450 -90 0 0 0.2 0.2 {}

T {boost into the amplifier tail} 1000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -650 0 0 {name=MNO W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l30 lab=NA}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l32 lab=VSS}
T {copies MNY 1:1} 1050 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -520 0 0 {name=MPD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l33 lab=VAUX}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l35 lab=PD}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l36 lab=VAUX}
T {diode for the copy into TAIL} 1050 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MPO W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l37 lab=VAUX}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l38 lab=PD}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l40 lab=VAUX}
T {1:1 twice, so the boost is the FB side's excess; the pair steers it into EA} 1050 -410 0 0 0.2 0.2 {}
