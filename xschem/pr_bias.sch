v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PufferRail bias reference} -400 -560 0 0 0.4 0.4 {}
T {beta multiplier} -20 -400 0 0 0.3 0.3 {}
T {start-up} 480 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -460 0 0 {name=p3 lab=VBP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VAUX}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VAUX}
T {4/4: VBP diode, the unit every block copies} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=VAUX}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=ngate}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=VAUX}
T {4/4: 1:1 with M4} 240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 W=80 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=ngate}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 lab=rtop}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
T {8 fingers of M1: K = 8} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l13 lab=ngate}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=ngate}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 lab=VSS}
T {10/2: weak inversion at 0.5 uA} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 50 0 0 {name=R1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 20 0 0 {name=l17 lab=rtop}
C {devices/lab_pin.sym} 20 80 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 0 50 0 0 {name=l19 lab=VSS}
T {160k: n VT ln8 / R = 0.5 uA at 27 C} 40 40 0 0 0.2 0.2 {}
T {The start-up chain stays near strong inversion so that it still gives 9 nA at ss, -40 C and 3.0 V
in the zero state. A chain of single diodes gives 0.3 nA there and takes hundreds of us to restart.} 480 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -450 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l20 lab=VAUX}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l21 lab=drop3}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l22 lab=drop1}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l23 lab=VAUX}
T {M5-M7: one 0.42/60 diode in three 0.42/20 pieces} 380 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -350 0 0 {name=M6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l24 lab=drop1}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l25 lab=drop3}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l26 lab=drop2}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l27 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -250 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l28 lab=drop2}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l29 lab=drop3}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l30 lab=drop3}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l31 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -450 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l32 lab=drop3}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l33 lab=ngate}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l34 lab=feed1}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l35 lab=VAUX}
T {M8-M10: 0.42/60 under ngate, 28 nA at most once running (ff, 125 C)} 740 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -350 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l36 lab=feed1}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l37 lab=ngate}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l38 lab=feed2}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l39 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -250 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l40 lab=feed2}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l41 lab=ngate}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l42 lab=kick}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l43 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -50 0 0 {name=M11 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l44 lab=kick}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l45 lab=ngate}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l47 lab=VSS}
T {2/2: copies 0.1 uA, holds kick near 0 V once running} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -50 0 0 {name=M12 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l48 lab=kick}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l49 lab=kick}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l51 lab=VSS}
T {0.5/1 diode: sets the M13 gate from the chain current} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -50 0 0 {name=M13 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l52 lab=kick_bar}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l53 lab=kick}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l55 lab=VSS}
T {5/1: 10x M12, beats M14 while kick is up} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -350 0 0 {name=M14 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l56 lab=VAUX}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l57 lab=VBP}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l58 lab=kick_bar}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l59 lab=VAUX}
T {1/4 copy: off in the zero state, holds kick_bar at VAUX once running} 940 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M15 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l60 lab=VAUX}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l61 lab=kick_bar}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l62 lab=ngate}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l63 lab=VAUX}
T {1/1: some uA into ngate, which M2 multiplies into the VBP load} 940 -240 0 0 0.2 0.2 {}
