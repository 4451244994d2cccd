v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Release path} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} -400 -620 0 0 {name=p4 lab=REF}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=TAPL}
C {devices/iopin.sym} -400 -580 0 0 {name=p6 lab=EA}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -400 -540 0 0 {name=p8 lab=TM}
C {devices/ipin.sym} -400 -520 0 0 {name=p9 lab=GOODB}

T {tail, off in trim and while power is not good} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -650 0 0 {name=MT W=32 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=VAUX}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=TS1}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VAUX}
T {eight times the bias diode (4/4): about 4 uA, so Y rises within about 100 ns of the trip} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -520 0 0 {name=MGT W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l5 lab=TS1}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l6 lab=TM}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l7 lab=TS2}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l8 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -390 0 0 {name=MGG W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l9 lab=TS2}
C {devices/lab_pin.sym} -20 -390 0 0 {name=l10 lab=GOODB}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l11 lab=TS}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l12 lab=VAUX}

T {detector pair, n-well on VAUX} 400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -650 0 0 {name=MPR W=40 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l13 lab=TS}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l14 lab=REF}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l15 lab=DR}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l16 lab=VAUX}
T {160 um2 a side: about 1.4 mV offset sigma from the pair alone} 450 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -520 0 0 {name=MPT W=40 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l17 lab=TS}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l18 lab=TAPL}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l19 lab=DT}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l20 lab=VAUX}
T {tap side takes the whole tail inside the window} 450 -530 0 0 0.2 0.2 {}

T {diode loads} 400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -320 0 0 {name=MNR W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l21 lab=DR}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l22 lab=DR}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MNT W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l25 lab=DT}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=DT}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l28 lab=VSS}

T {output stage, REF side up and tap side down} 800 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -650 0 0 {name=MNC W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -680 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l30 lab=DR}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l32 lab=VSS}
T {copies the REF side 1:1 onto the PMOS diode} 850 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -520 0 0 {name=MPD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l33 lab=VAUX}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 820 -490 0 0 {name=l35 lab=PD}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l36 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -390 0 0 {name=MPY W=10 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l37 lab=VAUX}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l38 lab=PD}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l39 lab=Y}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l40 lab=VAUX}
T {gain of five: Y slews at up to 20 uA; inside the window the stage idles at five times the REF-side share} 850 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -260 0 0 {name=MNY W=10 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l41 lab=Y}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l42 lab=DT}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l44 lab=VSS}

T {current gain to the sink} 1200 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -650 0 0 {name=MYD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -680 0 0 {name=lya lab=Y}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=lyb lab=Y}
C {devices/lab_pin.sym} 1220 -620 0 0 {name=lyc lab=VSS}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=lyd lab=VSS}
T {carries the excess of the REF side over the tap side, nothing inside the window} 1250 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -520 0 0 {name=ME W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=lea lab=EA}
C {devices/lab_pin.sym} 2380 -520 0 0 {name=leb lab=G}
C {devices/lab_pin.sym} 2420 -490 0 0 {name=lec lab=VSS}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=led lab=VSS}
T {1/100 of MGD: EA is pulled in step with the sink current, and nothing leaks into EA at rest, where the gate sits at VSS} 2450 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -390 0 0 {name=MK W=20 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=lka lab=PK}
C {devices/lab_pin.sym} 1180 -390 0 0 {name=lkb lab=Y}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=lkc lab=VSS}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=lkd lab=VSS}
T {ten times Y into the sink driver} 1250 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -650 0 0 {name=MPK W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=lpa lab=VAUX}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=lpb lab=PK}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=lpc lab=PK}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=lpd lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -520 0 0 {name=MPG W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -550 0 0 {name=lqa lab=VAUX}
C {devices/lab_pin.sym} 1580 -520 0 0 {name=lqb lab=PK}
C {devices/lab_pin.sym} 1620 -490 0 0 {name=lqc lab=G}
C {devices/lab_pin.sym} 1620 -520 0 0 {name=lqd lab=VAUX}
T {six times MPK: more gain here costs the sink loop its margin at a few mA of pass current} 1650 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -260 0 0 {name=MPB W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -290 0 0 {name=lba lab=VAUX}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=lbb lab=VBP}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=lbc lab=PK}
C {devices/lab_pin.sym} 1620 -260 0 0 {name=lbd lab=VAUX}
T {0.5 uA against MK: the sink stays off until Y carries 50 nA; at rest MPB has no drop and no current} 1650 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -390 0 0 {name=MGD W=320 L=0.8 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=lga lab=G}
C {devices/lab_pin.sym} 1580 -390 0 0 {name=lgb lab=G}
C {devices/lab_pin.sym} 1620 -360 0 0 {name=lgc lab=VSS}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=lgd lab=VSS}
T {wide diode: the sink gate pole stays above the crossover of the sink loop} 1650 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -130 0 0 {name=RG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=lr1 lab=G}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=lr2 lab=VSS}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=lr3 lab=VSS}
T {about 100 kohm: takes the sink gate to VSS in a few hundred ns, where the diode alone would leave it near its threshold} 1630 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -650 0 0 {name=MNG W=20 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -680 0 0 {name=lna lab=G}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=lnb lab=DT}
C {devices/lab_pin.sym} 2020 -620 0 0 {name=lnc lab=VSS}
C {devices/lab_pin.sym} 2020 -650 0 0 {name=lnd lab=VSS}
T {tap-side copy: empties the sink gate as soon as VOUT is back inside the window} 2050 -660 0 0 0.2 0.2 {}
T {gating} 2000 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -320 0 0 {name=MYT W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l52 lab=Y}
C {devices/lab_pin.sym} 1980 -320 0 0 {name=l53 lab=TM}
C {devices/lab_pin.sym} 2020 -290 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -200 0 0 {name=MYG W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l56 lab=Y}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l57 lab=GOODB}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l59 lab=VSS}
T {hold Y low, so every copy of it stays off} 2050 -210 0 0 0.2 0.2 {}

T {sink and EA pull-down} 2400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -650 0 0 {name=MS W=1500 L=0.8 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -680 0 0 {name=lsa lab=VOUT}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=lsb lab=G}
C {devices/lab_pin.sym} 2420 -620 0 0 {name=lsc lab=VSS}
C {devices/lab_pin.sym} 2420 -650 0 0 {name=lsd lab=VSS}
T {4.7 times MGD; L = 0.8 keeps the leakage at ff, 125 C under 100 nA} 2450 -660 0 0 0.2 0.2 {}
