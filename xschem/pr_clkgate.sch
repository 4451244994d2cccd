v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim latch clock gate} -400 -460 0 0 0.5 0.5 {}
T {Written by scripts/pr_clkgate_sch.py} -400 -420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=EQ}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=TRIM_MODE}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=LCLK}
T {LCLK = CLK or EQ or not TRIM_MODE: the latch stays in reset while EA and DIO are shorted, so its reset edge never lands on a trial,} 0 -480 0 0 0.25 0.25 {}
T {and it stays in reset outside trim, where TMB holds NORB low and CLK only moves the gates of M1 and M4} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=M1 W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=lM1d lab=VIN}
C {devices/lab_pin.sym} -20 -440 0 0 {name=lM1g lab=CLK}
C {devices/lab_pin.sym} 20 -410 0 0 {name=lM1s lab=MID1}
C {devices/lab_pin.sym} 20 -440 0 0 {name=lM1b lab=VIN}
T {three in series, three times the inverter's PMOS} -60 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2 W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=lM2d lab=MID1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lM2g lab=EQ}
C {devices/lab_pin.sym} 20 -270 0 0 {name=lM2s lab=MID2}
C {devices/lab_pin.sym} 20 -300 0 0 {name=lM2b lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M3 W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=lM3d lab=MID2}
C {devices/lab_pin.sym} -20 -160 0 0 {name=lM3g lab=TMB}
C {devices/lab_pin.sym} 20 -130 0 0 {name=lM3s lab=NORB}
C {devices/lab_pin.sym} 20 -160 0 0 {name=lM3b lab=VIN}
T {CLK at the top, so outside trim the stack's nodes stay at VIN} -60 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM4d lab=NORB}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM4g lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM4s lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM4b lab=VSS}
T {minimum} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM5d lab=NORB}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM5g lab=EQ}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM5s lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM5b lab=VSS}
T {minimum} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM6d lab=NORB}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM6g lab=TMB}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM6s lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM6b lab=VSS}
T {minimum} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 0 {name=lM7d lab=VIN}
C {devices/lab_pin.sym} 880 -160 0 0 {name=lM7g lab=TRIM_MODE}
C {devices/lab_pin.sym} 920 -130 0 0 {name=lM7s lab=TMB}
C {devices/lab_pin.sym} 920 -160 0 0 {name=lM7b lab=VIN}
T {static, minimum inverter} 840 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM8d lab=TMB}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM8g lab=TRIM_MODE}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM8s lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM8b lab=VSS}
T {minimum} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=lM9d lab=VIN}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=lM9g lab=NORB}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=lM9s lab=LCLK}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=lM9b lab=VIN}
T {as pr_drv's output stage, into the shifter} 1140 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lM10d lab=LCLK}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lM10g lab=NORB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lM10s lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lM10b lab=VSS}
T {minimum} 1140 45 0 0 0.2 0.2 {}
