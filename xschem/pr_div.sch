v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 -660 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=VSS}
T {ten equal 12 kohm segments, 10 uA at 1.2 V; R1 and R2 of five each for ratio matching} 0 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -650 0 0 {name=R1 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l1a lab=VOUT}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l1b lab=A1}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -650 0 0 {name=R2 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -680 0 0 {name=l2a lab=A1}
C {devices/lab_pin.sym} 120 -620 0 0 {name=l2b lab=A2}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l2c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -650 0 0 {name=R3 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -680 0 0 {name=l3a lab=A2}
C {devices/lab_pin.sym} 240 -620 0 0 {name=l3b lab=A3}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -650 0 0 {name=R4 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -680 0 0 {name=l4a lab=A3}
C {devices/lab_pin.sym} 360 -620 0 0 {name=l4b lab=A4}
C {devices/lab_pin.sym} 340 -650 0 0 {name=l4c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -650 0 0 {name=R5 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -680 0 0 {name=l5a lab=A4}
C {devices/lab_pin.sym} 480 -620 0 0 {name=l5b lab=FB}
C {devices/lab_pin.sym} 460 -650 0 0 {name=l5c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -650 0 0 {name=R6 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -680 0 0 {name=l6a lab=FB}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l6b lab=B1}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l6c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -650 0 0 {name=R7 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -680 0 0 {name=l7a lab=B1}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l7b lab=B2}
C {devices/lab_pin.sym} 700 -650 0 0 {name=l7c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -650 0 0 {name=R8 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -680 0 0 {name=l8a lab=B2}
C {devices/lab_pin.sym} 840 -620 0 0 {name=l8b lab=B3}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l8c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -650 0 0 {name=R9 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -680 0 0 {name=l9a lab=B3}
C {devices/lab_pin.sym} 960 -620 0 0 {name=l9b lab=B4}
C {devices/lab_pin.sym} 940 -650 0 0 {name=l9c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -650 0 0 {name=R10 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -680 0 0 {name=l10a lab=B4}
C {devices/lab_pin.sym} 1080 -620 0 0 {name=l10b lab=VSS}
C {devices/lab_pin.sym} 1060 -650 0 0 {name=l10c lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -450 0 0 {name=C1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l11 lab=VOUT}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l12 lab=FB}
T {5 pF: over four times the FB node, zero near 530 kHz at the mid-load crossover} 30 -460 0 0 0.2 0.2 {}
