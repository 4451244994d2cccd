v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC} -400 -960 0 0 0.5 0.5 {}
T {Written by scripts/pr_dac_sch.py: 32 equal units in binary groups, each group switched to EA or DIO} -400 -900 0 0 0.25 0.25 {}
T {unit W/L 0.42/20 is 1/286 of the load mirror: 0.125 mV of input offset in weak inversion, so a code step moves 0.25 mV} -400 -870 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=EA}
C {devices/iopin.sym} -400 -760 0 0 {name=p3 lab=DIO}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=T4}
C {devices/ipin.sym} -400 -720 0 0 {name=p5 lab=T3}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=T2}
C {devices/ipin.sym} -400 -680 0 0 {name=p7 lab=T1}
C {devices/ipin.sym} -400 -660 0 0 {name=p8 lab=T0}
C {devices/ipin.sym} -400 -640 0 0 {name=p9 lab=TB4}
C {devices/ipin.sym} -400 -620 0 0 {name=p10 lab=TB3}
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=TB2}
C {devices/ipin.sym} -400 -580 0 0 {name=p12 lab=TB1}
C {devices/ipin.sym} -400 -560 0 0 {name=p13 lab=TB0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -700 0 0 {name=MU0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l_MU0_0 lab=DIO}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l_MU0_1 lab=DIO}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l_MU0_2 lab=VSS}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l_MU0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -500 0 0 {name=MU0_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l_MU0_0_0 lab=D0}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l_MU0_0_1 lab=DIO}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l_MU0_0_2 lab=VSS}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l_MU0_0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MSE0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l_MSE0_0 lab=EA}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l_MSE0_1 lab=T0}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l_MSE0_2 lab=D0}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l_MSE0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -440 0 0 {name=MSD0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l_MSD0_0 lab=DIO}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l_MSD0_1 lab=TB0}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l_MSD0_2 lab=D0}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l_MSD0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=MU1_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l_MU1_0_0 lab=D1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l_MU1_0_1 lab=DIO}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l_MU1_0_2 lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l_MU1_0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -300 0 0 {name=MU1_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l_MU1_1_0 lab=D1}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l_MU1_1_1 lab=DIO}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l_MU1_1_2 lab=VSS}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l_MU1_1_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -360 0 0 {name=MSE1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l_MSE1_0 lab=EA}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l_MSE1_1 lab=T1}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l_MSE1_2 lab=D1}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l_MSE1_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=MSD1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l_MSD1_0 lab=DIO}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l_MSD1_1 lab=TB1}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l_MSD1_2 lab=D1}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l_MSD1_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=MU2_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l_MU2_0_0 lab=D2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_MU2_0_1 lab=DIO}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l_MU2_0_2 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l_MU2_0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -100 0 0 {name=MU2_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l_MU2_1_0 lab=D2}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l_MU2_1_1 lab=DIO}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l_MU2_1_2 lab=VSS}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l_MU2_1_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -100 0 0 {name=MU2_2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l_MU2_2_0 lab=D2}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l_MU2_2_1 lab=DIO}
C {devices/lab_pin.sym} 380 -70 0 0 {name=l_MU2_2_2 lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l_MU2_2_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -100 0 0 {name=MU2_3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l_MU2_3_0 lab=D2}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l_MU2_3_1 lab=DIO}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l_MU2_3_2 lab=VSS}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l_MU2_3_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -160 0 0 {name=MSE2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l_MSE2_0 lab=EA}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l_MSE2_1 lab=T2}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l_MSE2_2 lab=D2}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l_MSE2_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -40 0 0 {name=MSD2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l_MSD2_0 lab=DIO}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l_MSD2_1 lab=TB2}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l_MSD2_2 lab=D2}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l_MSD2_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MU3_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MU3_0_0 lab=D3}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MU3_0_1 lab=DIO}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MU3_0_2 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MU3_0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 100 0 0 {name=MU3_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l_MU3_1_0 lab=D3}
C {devices/lab_pin.sym} 260 100 0 0 {name=l_MU3_1_1 lab=DIO}
C {devices/lab_pin.sym} 300 130 0 0 {name=l_MU3_1_2 lab=VSS}
C {devices/lab_pin.sym} 300 100 0 0 {name=l_MU3_1_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 100 0 0 {name=MU3_2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=l_MU3_2_0 lab=D3}
C {devices/lab_pin.sym} 340 100 0 0 {name=l_MU3_2_1 lab=DIO}
C {devices/lab_pin.sym} 380 130 0 0 {name=l_MU3_2_2 lab=VSS}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MU3_2_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 100 0 0 {name=MU3_3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=l_MU3_3_0 lab=D3}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MU3_3_1 lab=DIO}
C {devices/lab_pin.sym} 460 130 0 0 {name=l_MU3_3_2 lab=VSS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l_MU3_3_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 100 0 0 {name=MU3_4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l_MU3_4_0 lab=D3}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MU3_4_1 lab=DIO}
C {devices/lab_pin.sym} 540 130 0 0 {name=l_MU3_4_2 lab=VSS}
C {devices/lab_pin.sym} 540 100 0 0 {name=l_MU3_4_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MU3_5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MU3_5_0 lab=D3}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MU3_5_1 lab=DIO}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MU3_5_2 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MU3_5_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 100 0 0 {name=MU3_6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l_MU3_6_0 lab=D3}
C {devices/lab_pin.sym} 660 100 0 0 {name=l_MU3_6_1 lab=DIO}
C {devices/lab_pin.sym} 700 130 0 0 {name=l_MU3_6_2 lab=VSS}
C {devices/lab_pin.sym} 700 100 0 0 {name=l_MU3_6_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 100 0 0 {name=MU3_7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 0 {name=l_MU3_7_0 lab=D3}
C {devices/lab_pin.sym} 740 100 0 0 {name=l_MU3_7_1 lab=DIO}
C {devices/lab_pin.sym} 780 130 0 0 {name=l_MU3_7_2 lab=VSS}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MU3_7_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 40 0 0 {name=MSE3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l_MSE3_0 lab=EA}
C {devices/lab_pin.sym} -20 40 0 0 {name=l_MSE3_1 lab=T3}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MSE3_2 lab=D3}
C {devices/lab_pin.sym} 20 40 0 0 {name=l_MSE3_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MSD3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MSD3_0 lab=DIO}
C {devices/lab_pin.sym} -20 160 0 0 {name=l_MSD3_1 lab=TB3}
C {devices/lab_pin.sym} 20 190 0 0 {name=l_MSD3_2 lab=D3}
C {devices/lab_pin.sym} 20 160 0 0 {name=l_MSD3_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MU4_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l_MU4_0_0 lab=D4}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MU4_0_1 lab=DIO}
C {devices/lab_pin.sym} 220 330 0 0 {name=l_MU4_0_2 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l_MU4_0_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 300 0 0 {name=MU4_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l_MU4_1_0 lab=D4}
C {devices/lab_pin.sym} 260 300 0 0 {name=l_MU4_1_1 lab=DIO}
C {devices/lab_pin.sym} 300 330 0 0 {name=l_MU4_1_2 lab=VSS}
C {devices/lab_pin.sym} 300 300 0 0 {name=l_MU4_1_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 300 0 0 {name=MU4_2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l_MU4_2_0 lab=D4}
C {devices/lab_pin.sym} 340 300 0 0 {name=l_MU4_2_1 lab=DIO}
C {devices/lab_pin.sym} 380 330 0 0 {name=l_MU4_2_2 lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l_MU4_2_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 300 0 0 {name=MU4_3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 0 {name=l_MU4_3_0 lab=D4}
C {devices/lab_pin.sym} 420 300 0 0 {name=l_MU4_3_1 lab=DIO}
C {devices/lab_pin.sym} 460 330 0 0 {name=l_MU4_3_2 lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l_MU4_3_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 300 0 0 {name=MU4_4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MU4_4_0 lab=D4}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MU4_4_1 lab=DIO}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MU4_4_2 lab=VSS}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MU4_4_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MU4_5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l_MU4_5_0 lab=D4}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_MU4_5_1 lab=DIO}
C {devices/lab_pin.sym} 620 330 0 0 {name=l_MU4_5_2 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l_MU4_5_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 300 0 0 {name=MU4_6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l_MU4_6_0 lab=D4}
C {devices/lab_pin.sym} 660 300 0 0 {name=l_MU4_6_1 lab=DIO}
C {devices/lab_pin.sym} 700 330 0 0 {name=l_MU4_6_2 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l_MU4_6_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 300 0 0 {name=MU4_7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 270 0 0 {name=l_MU4_7_0 lab=D4}
C {devices/lab_pin.sym} 740 300 0 0 {name=l_MU4_7_1 lab=DIO}
C {devices/lab_pin.sym} 780 330 0 0 {name=l_MU4_7_2 lab=VSS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l_MU4_7_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=MU4_8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l_MU4_8_0 lab=D4}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_MU4_8_1 lab=DIO}
C {devices/lab_pin.sym} 860 330 0 0 {name=l_MU4_8_2 lab=VSS}
C {devices/lab_pin.sym} 860 300 0 0 {name=l_MU4_8_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 300 0 0 {name=MU4_9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 0 {name=l_MU4_9_0 lab=D4}
C {devices/lab_pin.sym} 900 300 0 0 {name=l_MU4_9_1 lab=DIO}
C {devices/lab_pin.sym} 940 330 0 0 {name=l_MU4_9_2 lab=VSS}
C {devices/lab_pin.sym} 940 300 0 0 {name=l_MU4_9_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MU4_10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l_MU4_10_0 lab=D4}
C {devices/lab_pin.sym} 980 300 0 0 {name=l_MU4_10_1 lab=DIO}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l_MU4_10_2 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l_MU4_10_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 300 0 0 {name=MU4_11 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l_MU4_11_0 lab=D4}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MU4_11_1 lab=DIO}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l_MU4_11_2 lab=VSS}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l_MU4_11_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 300 0 0 {name=MU4_12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l_MU4_12_0 lab=D4}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MU4_12_1 lab=DIO}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l_MU4_12_2 lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l_MU4_12_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 300 0 0 {name=MU4_13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l_MU4_13_0 lab=D4}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l_MU4_13_1 lab=DIO}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l_MU4_13_2 lab=VSS}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l_MU4_13_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 300 0 0 {name=MU4_14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l_MU4_14_0 lab=D4}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l_MU4_14_1 lab=DIO}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l_MU4_14_2 lab=VSS}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l_MU4_14_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MU4_15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l_MU4_15_0 lab=D4}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l_MU4_15_1 lab=DIO}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l_MU4_15_2 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l_MU4_15_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MSE4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l_MSE4_0 lab=EA}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_MSE4_1 lab=T4}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MSE4_2 lab=D4}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_MSE4_3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=MSD4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MSD4_0 lab=DIO}
C {devices/lab_pin.sym} -20 360 0 0 {name=l_MSD4_1 lab=TB4}
C {devices/lab_pin.sym} 20 390 0 0 {name=l_MSD4_2 lab=D4}
C {devices/lab_pin.sym} 20 360 0 0 {name=l_MSD4_3 lab=VSS}
