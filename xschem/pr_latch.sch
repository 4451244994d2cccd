v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM core} -20 -120 0 0 0.4 0.4 {}
T {clock gate, self reset and decision latch} 1580 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VAUX}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=CLKA}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=TM}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=CMP}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1s lab=VAUX}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1g lab=TMB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1d lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1b lab=VAUX}
T {0.42/20 for a 1-2 uA tail} -60 45 0 0 0.2 0.2 {}
T {The tail stays on for all of trim. TAIL then never steps, and the pair's channel charge stays off INP and INN.} -60 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l2s lab=TAIL}
C {devices/lab_pin.sym} 280 400 0 0 {name=l2g lab=INP}
C {devices/lab_pin.sym} 320 430 0 1 {name=l2d lab=XP}
C {devices/lab_pin.sym} 320 400 0 1 {name=l2b lab=VAUX}
T {4/4, 16 um2 for 4.4 mV sigma, 4 um wide to keep Miller kickback low} 240 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l3s lab=TAIL}
C {devices/lab_pin.sym} 580 400 0 0 {name=l3g lab=INN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l3d lab=XN}
C {devices/lab_pin.sym} 620 400 0 1 {name=l3b lab=VAUX}
T {matches M2} 540 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=M4 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l4s lab=XP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l4g lab=OUTN}
C {devices/lab_pin.sym} 320 630 0 1 {name=l4d lab=OUTP}
C {devices/lab_pin.sym} 320 600 0 1 {name=l4b lab=XP}
T {own well on XP removes body effect and keeps XP below TAIL} 240 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l5s lab=XN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l5g lab=OUTP}
C {devices/lab_pin.sym} 620 630 0 1 {name=l5d lab=OUTN}
C {devices/lab_pin.sym} 620 600 0 1 {name=l5b lab=XN}
T {own well on XN} 540 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l6d lab=OUTP}
C {devices/lab_pin.sym} 280 800 0 0 {name=l6g lab=OUTN}
C {devices/lab_pin.sym} 320 830 0 1 {name=l6s lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l6b lab=VSS}
T {1/1, offset reaches the input divided by 40} 240 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M7 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l7d lab=OUTN}
C {devices/lab_pin.sym} 580 800 0 0 {name=l7g lab=OUTP}
C {devices/lab_pin.sym} 620 830 0 1 {name=l7s lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l7b lab=VSS}
T {matches M6} 540 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l8d lab=XP}
C {devices/lab_pin.sym} 880 400 0 0 {name=l8g lab=RST}
C {devices/lab_pin.sym} 920 430 0 1 {name=l8s lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l8b lab=VSS}
T {min reset, least charge injection} 840 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l9d lab=XN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l9g lab=RST}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l9s lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l9b lab=VSS}
T {matches M8} 1140 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l10d lab=OUTP}
C {devices/lab_pin.sym} 880 800 0 0 {name=l10g lab=RST}
C {devices/lab_pin.sym} 920 830 0 1 {name=l10s lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l10b lab=VSS}
T {min reset} 840 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l11d lab=OUTN}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l11g lab=RST}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l11s lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l11b lab=VSS}
T {matches M10} 1140 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l12s lab=VAUX}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l12g lab=TM}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l12d lab=TMB}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l12b lab=VAUX}
T {logic, 1 um PMOS} 1540 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l13d lab=TMB}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l13g lab=TM}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l13s lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l13b lab=VSS}
T {logic, min NMOS} 1540 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l14s lab=VAUX}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l14g lab=TMB}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l14d lab=ARM_P}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l14b lab=VAUX}
T {2-stack, 2 um, TMB on top so CLKA draws no supply charge} 1840 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 200 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l15s lab=ARM_P}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l15g lab=CLKA}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l15d lab=ARM}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l15b lab=VAUX}
T {2-stack, 2 um} 1840 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 400 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l16d lab=ARM}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l16g lab=CLKA}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l16s lab=VSS}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l16b lab=VSS}
T {logic, min NMOS} 1840 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 400 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l17d lab=ARM}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l17g lab=TMB}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l17s lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l17b lab=VSS}
T {logic, min NMOS} 2140 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l18s lab=VAUX}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l18g lab=OUTP}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l18d lab=OUTPB}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l18b lab=VAUX}
T {same load on OUTP and OUTN in every state} 1540 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 800 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l19d lab=OUTPB}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l19g lab=OUTP}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l19s lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l19b lab=VSS}
T {logic, min NMOS} 1540 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 600 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l20s lab=VAUX}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l20g lab=OUTN}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l20d lab=OUTNB}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l20b lab=VAUX}
T {matches M18} 1840 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 800 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l21d lab=OUTNB}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l21g lab=OUTN}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l21s lab=VSS}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l21b lab=VSS}
T {matches M19} 1840 845 0 0 0.2 0.2 {}

T {DONE rises only once the decision latch agrees with OUTP/OUTN} 2440 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 0 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l22s lab=VAUX}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22g lab=OUTNB}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l22d lab=DONE_P1}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l22b lab=VAUX}
T {2-stack, 2 um} 2440 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 200 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l23s lab=DONE_P1}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l23g lab=QB}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l23d lab=DONE}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l23b lab=VAUX}
T {2-stack, 2 um} 2440 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l24s lab=VAUX}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l24g lab=OUTPB}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l24d lab=DONE_P2}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l24b lab=VAUX}
T {2-stack, 2 um} 2740 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 200 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l25s lab=DONE_P2}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l25g lab=Q}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l25d lab=DONE}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l25b lab=VAUX}
T {2-stack, 2 um} 2740 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 0 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l26s lab=VAUX}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l26g lab=DONEB}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l26d lab=DONE}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l26b lab=VAUX}
T {logic, 1 um PMOS} 3040 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 400 0 0 {name=M27 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l27d lab=DONE}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l27g lab=OUTNB}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l27s lab=DONE_N1}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l27b lab=VSS}
T {3-stack, 3x min} 2440 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 400 0 0 {name=M28 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l28d lab=DONE}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l28g lab=QB}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l28s lab=DONE_N1}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l28b lab=VSS}
T {3-stack, 3x min} 2740 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 600 0 0 {name=M29 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l29d lab=DONE_N1}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l29g lab=OUTPB}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l29s lab=DONE_N2}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l29b lab=VSS}
T {3-stack, 3x min} 2440 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 600 0 0 {name=M30 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l30d lab=DONE_N1}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l30g lab=Q}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l30s lab=DONE_N2}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l30b lab=VSS}
T {3-stack, 3x min} 2740 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 800 0 0 {name=M31 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l31d lab=DONE_N2}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l31g lab=DONEB}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l31s lab=VSS}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l31b lab=VSS}
T {3-stack, 3x min} 2440 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l32s lab=VAUX}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l32g lab=ARM}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l32d lab=DONEB}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l32b lab=VAUX}
T {logic, 1 um PMOS} 3340 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 0 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l33s lab=VAUX}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l33g lab=DONE}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l33d lab=DONEB}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l33b lab=VAUX}
T {logic, 1 um PMOS} 3640 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 200 0 0 {name=M34 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l34d lab=DONEB}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l34g lab=ARM}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l34s lab=DONEB_N}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l34b lab=VSS}
T {2-stack, 2x min} 3340 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 400 0 0 {name=M35 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l35d lab=DONEB_N}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l35g lab=DONE}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l35s lab=VSS}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l35b lab=VSS}
T {2-stack, 2x min} 3340 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=M36 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l36s lab=VAUX}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l36g lab=ARM}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l36d lab=RST}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l36b lab=VAUX}
T {logic, 1 um PMOS} 3940 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 0 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l37s lab=VAUX}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l37g lab=DONEB}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l37d lab=RST}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l37b lab=VAUX}
T {logic, 1 um PMOS} 4240 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 200 0 0 {name=M38 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l38d lab=RST}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l38g lab=ARM}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l38s lab=RST_N}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l38b lab=VSS}
T {2-stack, 2x min} 3940 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 400 0 0 {name=M39 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l39d lab=RST_N}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l39g lab=DONEB}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l39s lab=VSS}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l39b lab=VSS}
T {2-stack, 2x min} 3940 445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 600 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l40s lab=VAUX}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l40g lab=OUTNB}
C {devices/lab_pin.sym} 3420 630 0 1 {name=l40d lab=Q}
C {devices/lab_pin.sym} 3420 600 0 1 {name=l40b lab=VAUX}
T {logic, 1 um PMOS} 3340 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 600 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3720 570 0 1 {name=l41s lab=VAUX}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l41g lab=QB}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l41d lab=Q}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l41b lab=VAUX}
T {logic, 1 um PMOS} 3640 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 800 0 0 {name=M42 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 770 0 1 {name=l42d lab=Q}
C {devices/lab_pin.sym} 3380 800 0 0 {name=l42g lab=OUTNB}
C {devices/lab_pin.sym} 3420 830 0 1 {name=l42s lab=Q_N}
C {devices/lab_pin.sym} 3420 800 0 1 {name=l42b lab=VSS}
T {2-stack, 2x min} 3340 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 1000 0 0 {name=M43 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 970 0 1 {name=l43d lab=Q_N}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l43g lab=QB}
C {devices/lab_pin.sym} 3420 1030 0 1 {name=l43s lab=VSS}
C {devices/lab_pin.sym} 3420 1000 0 1 {name=l43b lab=VSS}
T {2-stack, 2x min} 3340 1045 0 0 0.2 0.2 {}

T {TM low holds QB high and CMP low} 3940 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 600 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l44s lab=VAUX}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l44g lab=OUTPB}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l44d lab=QB}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l44b lab=VAUX}
T {logic, 1 um PMOS} 3940 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 600 0 0 {name=M45 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4320 570 0 1 {name=l45s lab=VAUX}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l45g lab=Q}
C {devices/lab_pin.sym} 4320 630 0 1 {name=l45d lab=QB}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l45b lab=VAUX}
T {logic, 1 um PMOS} 4240 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 600 0 0 {name=M46 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4620 570 0 1 {name=l46s lab=VAUX}
C {devices/lab_pin.sym} 4580 600 0 0 {name=l46g lab=TM}
C {devices/lab_pin.sym} 4620 630 0 1 {name=l46d lab=QB}
C {devices/lab_pin.sym} 4620 600 0 1 {name=l46b lab=VAUX}
T {logic, 1 um PMOS} 4540 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 800 0 0 {name=M47 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4020 770 0 1 {name=l47d lab=QB}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l47g lab=OUTPB}
C {devices/lab_pin.sym} 4020 830 0 1 {name=l47s lab=QB_N1}
C {devices/lab_pin.sym} 4020 800 0 1 {name=l47b lab=VSS}
T {3-stack, 3x min} 3940 845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 1000 0 0 {name=M48 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l48d lab=QB_N1}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l48g lab=Q}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l48s lab=QB_N2}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l48b lab=VSS}
T {3-stack, 3x min} 3940 1045 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 1200 0 0 {name=M49 W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l49d lab=QB_N2}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l49g lab=TM}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l49s lab=VSS}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l49b lab=VSS}
T {3-stack, 3x min} 3940 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 600 0 0 {name=M50 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l50s lab=VIN}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l50g lab=QB}
C {devices/lab_pin.sym} 4920 630 0 1 {name=l50d lab=CMP}
C {devices/lab_pin.sym} 4920 600 0 1 {name=l50b lab=VIN}
T {2 um for 1.62 V drive at slow, 5 V oxide for the VAUX gate} 4840 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 800 0 0 {name=M51 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 770 0 1 {name=l51d lab=CMP}
C {devices/lab_pin.sym} 4880 800 0 0 {name=l51g lab=QB}
C {devices/lab_pin.sym} 4920 830 0 1 {name=l51s lab=VSS}
C {devices/lab_pin.sym} 4920 800 0 1 {name=l51b lab=VSS}
T {logic, min NMOS} 4840 845 0 0 0.2 0.2 {}
