v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim latch} -400 -280 0 0 0.5 0.5 {}
T {StrongARM core} -20 -120 0 0 0.4 0.4 {}
T {clock gate} 1480 -120 0 0 0.4 0.4 {}
T {decision latch and VIN output} 1480 380 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VAUX}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=EA}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=DIO}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=CLKA}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=TM}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=CMP}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1s lab=VAUX}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1g lab=TMB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1d lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1b lab=VAUX}
T {0.42/20, about 1 uA; on for all of trim, so TAIL does not step at the clock} 240 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 200 0 0 {name=M2 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l2s lab=TAIL}
C {devices/lab_pin.sym} 130 200 0 0 {name=l2g lab=EA}
C {devices/lab_pin.sym} 170 230 0 1 {name=l2d lab=XP}
C {devices/lab_pin.sym} 170 200 0 1 {name=l2b lab=VAUX}
T {8/4: 32 um2, with the latch pairs 3.8 mV offset sigma} 90 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 200 0 0 {name=M3 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 170 0 1 {name=l3s lab=TAIL}
C {devices/lab_pin.sym} 430 200 0 0 {name=l3g lab=DIO}
C {devices/lab_pin.sym} 470 230 0 1 {name=l3d lab=XN}
C {devices/lab_pin.sym} 470 200 0 1 {name=l3b lab=VAUX}
T {matches M2} 390 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 400 0 0 {name=M4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 170 370 0 1 {name=l4s lab=XP}
C {devices/lab_pin.sym} 130 400 0 0 {name=l4g lab=OUTN}
C {devices/lab_pin.sym} 170 430 0 1 {name=l4d lab=OUTP}
C {devices/lab_pin.sym} 170 400 0 1 {name=l4b lab=VAUX}
T {2/2: 4 um2, so the latch pairs add little to the offset} 90 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 400 0 0 {name=M5 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 1 {name=l5s lab=XN}
C {devices/lab_pin.sym} 430 400 0 0 {name=l5g lab=OUTP}
C {devices/lab_pin.sym} 470 430 0 1 {name=l5d lab=OUTN}
C {devices/lab_pin.sym} 470 400 0 1 {name=l5b lab=VAUX}
T {matches M4} 390 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 600 0 0 {name=M6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 170 570 0 1 {name=l6d lab=OUTP}
C {devices/lab_pin.sym} 130 600 0 0 {name=l6g lab=OUTN}
C {devices/lab_pin.sym} 170 630 0 1 {name=l6s lab=VSS}
C {devices/lab_pin.sym} 170 600 0 1 {name=l6b lab=VSS}
T {2/2, as M4} 90 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 600 0 0 {name=M7 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 570 0 1 {name=l7d lab=OUTN}
C {devices/lab_pin.sym} 430 600 0 0 {name=l7g lab=OUTP}
C {devices/lab_pin.sym} 470 630 0 1 {name=l7s lab=VSS}
C {devices/lab_pin.sym} 470 600 0 1 {name=l7b lab=VSS}
T {matches M6} 390 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 200 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 1 {name=l8d lab=XP}
C {devices/lab_pin.sym} 730 200 0 0 {name=l8g lab=RST}
C {devices/lab_pin.sym} 770 230 0 1 {name=l8s lab=VSS}
C {devices/lab_pin.sym} 770 200 0 1 {name=l8b lab=VSS}
T {minimum: least charge onto XP} 690 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 200 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l9d lab=XN}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l9g lab=RST}
C {devices/lab_pin.sym} 1070 230 0 1 {name=l9s lab=VSS}
C {devices/lab_pin.sym} 1070 200 0 1 {name=l9b lab=VSS}
T {matches M8} 990 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 600 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 1 {name=l10d lab=OUTP}
C {devices/lab_pin.sym} 730 600 0 0 {name=l10g lab=RST}
C {devices/lab_pin.sym} 770 630 0 1 {name=l10s lab=VSS}
C {devices/lab_pin.sym} 770 600 0 1 {name=l10b lab=VSS}
T {minimum} 690 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 600 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1070 570 0 1 {name=l11d lab=OUTN}
C {devices/lab_pin.sym} 1030 600 0 0 {name=l11g lab=RST}
C {devices/lab_pin.sym} 1070 630 0 1 {name=l11s lab=VSS}
C {devices/lab_pin.sym} 1070 600 0 1 {name=l11b lab=VSS}
T {matches M10} 990 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l12s lab=VAUX}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12g lab=TM}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l12d lab=TMB}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l12b lab=VAUX}
T {logic, 1 um PMOS} 1440 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l13d lab=TMB}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l13g lab=TM}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l13s lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l13b lab=VSS}
T {logic, minimum NMOS} 1440 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l14s lab=VAUX}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14g lab=CLKA}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l14d lab=CLKB}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l14b lab=VAUX}
T {logic, 1 um PMOS} 1740 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l15d lab=CLKB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l15g lab=CLKA}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l15s lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l15b lab=VSS}
T {logic, minimum NMOS} 1740 245 0 0 0.2 0.2 {}

T {RST is low only while TM is high and CLKA low} 2040 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l16s lab=VAUX}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l16g lab=TM}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l16d lab=RST}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16b lab=VAUX}
T {logic, 1 um PMOS} 2040 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M17 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17s lab=VAUX}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l17g lab=CLKB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l17d lab=RST}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l17b lab=VAUX}
T {logic, 1 um PMOS} 2340 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=M18 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l18d lab=RST}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l18g lab=CLKB}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l18s lab=RST_N}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l18b lab=VSS}
T {2-stack, 2x minimum} 2040 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=M19 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l19d lab=RST_N}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l19g lab=TM}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l19s lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l19b lab=VSS}
T {2-stack, 2x minimum} 2040 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l20s lab=VAUX}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l20g lab=OUTP}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l20d lab=OUTPB}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l20b lab=VAUX}
T {buffer: OUTP and OUTN see the same load in every state} 1440 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 800 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l21d lab=OUTPB}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l21g lab=OUTP}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l21s lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l21b lab=VSS}
T {logic, minimum NMOS} 1440 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l22s lab=VAUX}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l22g lab=OUTN}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l22d lab=OUTNB}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l22b lab=VAUX}
T {matches M20} 1740 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l23d lab=OUTNB}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l23g lab=OUTN}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l23s lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l23b lab=VSS}
T {matches M21} 1740 845 0 0 0.2 0.2 {}

T {Q follows the last output to rise and holds through reset} 2040 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l24s lab=VAUX}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l24g lab=OUTNB}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l24d lab=Q}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l24b lab=VAUX}
T {logic, 1 um PMOS} 2040 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l25s lab=VAUX}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l25g lab=QB}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l25d lab=Q}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l25b lab=VAUX}
T {logic, 1 um PMOS} 2340 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 800 0 0 {name=M26 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l26d lab=Q}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l26g lab=OUTNB}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l26s lab=Q_N}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l26b lab=VSS}
T {2-stack, 2x minimum} 2040 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1000 0 0 {name=M27 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l27d lab=Q_N}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l27g lab=QB}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l27s lab=VSS}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l27b lab=VSS}
T {2-stack, 2x minimum} 2040 1045 0 0 0.2 0.2 {}

T {TM low holds QB high and CMP low} 2640 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 600 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l28s lab=VAUX}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l28g lab=OUTPB}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l28d lab=QB}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l28b lab=VAUX}
T {logic, 1 um PMOS} 2640 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 600 0 0 {name=M29 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l29s lab=VAUX}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l29g lab=Q}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l29d lab=QB}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l29b lab=VAUX}
T {logic, 1 um PMOS} 2940 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 600 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l30s lab=VAUX}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l30g lab=TM}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l30d lab=QB}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l30b lab=VAUX}
T {logic, 1 um PMOS} 3240 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 800 0 0 {name=M31 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l31d lab=QB}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l31g lab=OUTPB}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l31s lab=QB_N1}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l31b lab=VSS}
T {3-stack, 3x minimum} 2640 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1000 0 0 {name=M32 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l32d lab=QB_N1}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l32g lab=Q}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l32s lab=QB_N2}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l32b lab=VSS}
T {3-stack, 3x minimum} 2640 1045 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1200 0 0 {name=M33 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l33d lab=QB_N2}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l33g lab=TM}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l33s lab=VSS}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l33b lab=VSS}
T {3-stack, 3x minimum} 2640 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 600 0 0 {name=M34 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l34s lab=VIN}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l34g lab=QB}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l34d lab=CMP}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l34b lab=VIN}
T {2 um for 1.62 V drive at slow, 5 V oxide for the VAUX gate} 3540 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 800 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l35d lab=CMP}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l35g lab=QB}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l35s lab=VSS}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l35b lab=VSS}
T {logic, minimum NMOS} 3540 845 0 0 0.2 0.2 {}
