v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -400 -620 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -400 -580 0 0 {name=p6 lab=TM}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=TMB}
C {devices/ipin.sym} -400 -540 0 0 {name=p8 lab=EQ}
C {devices/iopin.sym} -400 -520 0 0 {name=p9 lab=TAIL}
C {devices/opin.sym} -400 -500 0 0 {name=p10 lab=EA}
C {devices/iopin.sym} -400 -480 0 0 {name=p11 lab=DIO}

T {input select} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -650 0 0 {name=MSF W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=INM}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=TMB}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=FB}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VSS}
T {small: gate load only, FB stays fast} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -520 0 0 {name=MSR W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l5 lab=INM}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l6 lab=TM}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l7 lab=REF}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l8 lab=VSS}
T {twin of MSF, so both inputs see one switch in trim} 50 -530 0 0 0.2 0.2 {}

T {input pair, n-well on VAUX} 400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -650 0 0 {name=MP1 W=100 L=6 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l10 lab=REF}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l11 lab=DIO}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l12 lab=VAUX}
T {600 um2 for 1 mV offset sigma; weak inversion up to the 4 uA clamp; body on VAUX lifts the tail and the EA ceiling at ff} 450 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -520 0 0 {name=MP2 W=100 L=6 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l14 lab=INM}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l15 lab=EA}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l16 lab=VAUX}
T {FB side drives EA} 450 -530 0 0 0.2 0.2 {}

T {load mirror} 400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -320 0 0 {name=MN1 W=60 L=10 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l17 lab=DIO}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l18 lab=DIO}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l20 lab=VSS}
T {W/L 6 puts the DAC unit (0.42/20) at 1/286; 600 um2 for matching} 450 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MN2 W=60 L=10 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l21 lab=EA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=DIO}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=VSS}

T {tail sources} 1000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -650 0 0 {name=MT0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 0 {name=l25 lab=VAUX}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l27 lab=TSTACK}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l28 lab=VAUX}
T {fixed 5 nA: two in series make W/L 1/95 of the bias diode at the kit's longest L; with the 10 nA no-load share it sets the crossover near 8 kHz, under the 20 kHz output pole even hot} 1050 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -270 0 0 {name=MT0B W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l51 lab=TSTACK}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l52 lab=VBP}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l53 lab=TAIL}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l54 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -520 0 0 {name=MT1 W=32 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l29 lab=VAUX}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l31 lab=TTRIM}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l32 lab=VAUX}
T {trim tail 4 uA: 8 times the bias diode} 1050 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MT2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l33 lab=TTRIM}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l34 lab=TMB}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l36 lab=VAUX}
T {trim tail switch} 1050 -410 0 0 0.2 0.2 {}

T {compensation and trim switches} 1600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -520 0 0 {name=CC W=56 L=39 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -550 0 0 {name=l37 lab=CTOP}
C {devices/lab_pin.sym} 1600 -490 0 0 {name=l38 lab=VSS}
T {4.4 pF: no-load crossover 7 kHz, so the DIO pole of the load mirror and trim DAC stays clear of it} 1630 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -650 0 0 {name=MCC W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=l39 lab=EA}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l40 lab=TMB}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l41 lab=CTOP}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=l42 lab=VSS}
T {1.5 kohm on: its zero sits above 30 MHz} 1650 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -380 0 0 {name=MCP W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -410 0 0 {name=l43 lab=CTOP}
C {devices/lab_pin.sym} 1580 -380 0 0 {name=l44 lab=TM}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l46 lab=VSS}
T {holds Cc at VSS in trim: EA restarts from zero at release and VOUT rises under the loop, not 0.15 V past it; L = 2 keeps its leakage at 125 C off the gain} 1650 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -250 0 0 {name=MEQ W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l47 lab=EA}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l48 lab=EQ}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l49 lab=DIO}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l50 lab=VSS}
T {minimum size: its charge lands on the small EA node when it opens} 1650 -260 0 0 0.2 0.2 {}
