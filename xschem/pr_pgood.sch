v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PufferRail power good} -600 -1000 0 0 0.4 0.4 {}
T {VAUX divider} -40 -900 0 0 0.3 0.3 {}
T {VIN divider} 360 -900 0 0 0.3 0.3 {}
T {threshold detectors} 760 -900 0 0 0.3 0.3 {}
T {bias current sense} 1160 -900 0 0 0.3 0.3 {}
T {VAUX logic} 1660 -900 0 0 0.3 0.3 {}
T {VIN output} 2460 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -880 0 0 {name=p2 lab=VAUX}
C {devices/iopin.sym} -600 -860 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -600 -840 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -600 -820 0 0 {name=p5 lab=GOOD}
C {devices/opin.sym} -600 -800 0 0 {name=p6 lab=GOODB}
C {devices/opin.sym} -600 -780 0 0 {name=p7 lab=PGOOD}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R1 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l1 lab=VAUX}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l2 lab=vaux_div1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l3 lab=VSS}
T {R1-R11: 600k units, 6.8M keeps the divider near 0.5 uA} 30 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -720 0 0 {name=R2 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l4 lab=vaux_div1}
C {devices/lab_pin.sym} 0 -690 0 0 {name=l5 lab=vaux_div2}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -640 0 0 {name=R3 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -670 0 0 {name=l7 lab=vaux_div2}
C {devices/lab_pin.sym} 0 -610 0 0 {name=l8 lab=vaux_div3}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -560 0 0 {name=R4 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l10 lab=vaux_div3}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l11 lab=vaux_div4}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -480 0 0 {name=R5 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l13 lab=vaux_div4}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l14 lab=vaux_div5}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R6 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l16 lab=vaux_div5}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l17 lab=vaux_tap}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 lab=VSS}
T {tap at 5/11: rises at 2.71 V} 30 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=R7 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l19 lab=vaux_tap}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l20 lab=vaux_div7}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=R8 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l22 lab=vaux_div7}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l23 lab=vaux_div8}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R9 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l25 lab=vaux_div8}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l26 lab=vaux_div9}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R10 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l28 lab=vaux_div9}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l29 lab=vaux_div10}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R11 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l31 lab=vaux_div10}
C {devices/lab_pin.sym} 0 30 0 0 {name=l32 lab=vaux_div11}
C {devices/lab_pin.sym} -20 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R12 W=0.35 L=214 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l34 lab=vaux_div11}
C {devices/lab_pin.sym} 0 110 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -20 80 0 0 {name=l36 lab=VSS}
T {214k: 0.1 V of hysteresis, shorted while VAUX is low} 30 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 80 0 0 {name=M1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 140 50 0 0 {name=l37 lab=vaux_div11}
C {devices/lab_pin.sym} 100 80 0 0 {name=l38 lab=vaux_bad}
C {devices/lab_pin.sym} 140 110 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 140 80 0 0 {name=l40 lab=VSS}
T {1/1: a few kohm across 214k} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -800 0 0 {name=R13 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -830 0 0 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 400 -770 0 0 {name=l42 lab=vin_tap}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l43 lab=VSS}
T {R13-R20: 440k units, 3.5M from VIN} 430 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -720 0 0 {name=R14 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -750 0 0 {name=l44 lab=vin_tap}
C {devices/lab_pin.sym} 400 -690 0 0 {name=l45 lab=vin_div2}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l46 lab=VSS}
T {tap at 6/7: rises at 1.44 V} 430 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -640 0 0 {name=R15 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -670 0 0 {name=l47 lab=vin_div2}
C {devices/lab_pin.sym} 400 -610 0 0 {name=l48 lab=vin_div3}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -560 0 0 {name=R16 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -590 0 0 {name=l50 lab=vin_div3}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l51 lab=vin_div4}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -480 0 0 {name=R17 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l53 lab=vin_div4}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l54 lab=vin_div5}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R18 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l56 lab=vin_div5}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l57 lab=vin_div6}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -320 0 0 {name=R19 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l59 lab=vin_div6}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l60 lab=vin_div7}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -240 0 0 {name=R20 W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l62 lab=vin_div7}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l64 lab=VSS}
T {one unit of hysteresis, shorted while VIN is low} 430 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -240 0 0 {name=M2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l65 lab=vin_div7}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l66 lab=vin_bad}
C {devices/lab_pin.sym} 540 -210 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l68 lab=VSS}
T {1/1: a few kohm across 440k} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -800 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l69 lab=VAUX}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l70 lab=VBP}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l71 lab=vaux_sense}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l72 lab=VAUX}
T {2/4: about 0.33 uA load} 840 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -650 0 0 {name=M4 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -680 0 0 {name=l73 lab=vaux_sense}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l74 lab=vaux_tap}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l75 lab=vaux_degen}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l76 lab=VSS}
T {10/2: weak inversion, its Vgs falls with temperature as fast as 0.33 uA x 1.1M rises} 840 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -800 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l77 lab=VAUX}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l78 lab=VBP}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l79 lab=vin_sense}
C {devices/lab_pin.sym} 1020 -800 0 0 {name=l80 lab=VAUX}
T {as M3} 1040 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -650 0 0 {name=M6 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 0 {name=l81 lab=vin_sense}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l82 lab=vin_tap}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l83 lab=vin_degen}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l84 lab=VSS}
T {as M4} 1040 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -800 0 0 {name=M7 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l85 lab=VAUX}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l86 lab=VBP}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l87 lab=bias_gate}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l88 lab=VAUX}
T {4/4: 1:1 copy of the bias} 1240 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -650 0 0 {name=M8 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -680 0 0 {name=l89 lab=bias_gate}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l90 lab=bias_gate}
C {devices/lab_pin.sym} 1220 -620 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l92 lab=VSS}
T {10/2: replica of the core diode} 1240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -800 0 0 {name=M9 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l93 lab=VAUX}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l94 lab=VBP}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l95 lab=bias_sense}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l96 lab=VAUX}
T {4/4: 1:1 copy against M10} 1440 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -650 0 0 {name=M10 W=30 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -680 0 0 {name=l97 lab=bias_sense}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l98 lab=bias_gate}
C {devices/lab_pin.sym} 1420 -620 0 0 {name=l99 lab=bias_rtop}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l100 lab=VSS}
T {3 fingers of M8 over R21: sinks more than M9 below ln3/ln8 = 0.53 of full current} 1440 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -540 0 0 {name=R21 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l101 lab=bias_rtop}
C {devices/lab_pin.sym} 1420 -510 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1400 -540 0 0 {name=l103 lab=VSS}
T {160k: same as the core resistor} 1440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -800 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -830 0 0 {name=l104 lab=VAUX}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l105 lab=vaux_sense}
C {devices/lab_pin.sym} 1720 -770 0 0 {name=l106 lab=vaux_ok}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l107 lab=VAUX}
T {M11-M22: small 5 V inverters} 1660 -860 0 0 0.2 0.2 {}
T {M12 at 0.42/8, M16 at 0.42/1: the sense nodes only come down to I x 1.1M, about 0.4 V.
M16 is still off there, and trips vin_ok near mid-rail, so a VIN dip reaches the discharge 70 ns sooner} 1660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -700 0 0 {name=M12 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -730 0 0 {name=l108 lab=vaux_ok}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l109 lab=vaux_sense}
C {devices/lab_pin.sym} 1720 -670 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1720 -700 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -800 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -830 0 0 {name=l112 lab=VAUX}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l113 lab=vaux_ok}
C {devices/lab_pin.sym} 1920 -770 0 0 {name=l114 lab=vaux_bad}
C {devices/lab_pin.sym} 1920 -800 0 0 {name=l115 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -700 0 0 {name=M14 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -730 0 0 {name=l116 lab=vaux_bad}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l117 lab=vaux_ok}
C {devices/lab_pin.sym} 1920 -670 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1920 -700 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -800 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -830 0 0 {name=l120 lab=VAUX}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l121 lab=vin_sense}
C {devices/lab_pin.sym} 2120 -770 0 0 {name=l122 lab=vin_ok}
C {devices/lab_pin.sym} 2120 -800 0 0 {name=l123 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -700 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l124 lab=vin_ok}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l125 lab=vin_sense}
C {devices/lab_pin.sym} 2120 -670 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2120 -700 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -800 0 0 {name=M17 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -830 0 0 {name=l128 lab=VAUX}
C {devices/lab_pin.sym} 2280 -800 0 0 {name=l129 lab=vin_ok}
C {devices/lab_pin.sym} 2320 -770 0 0 {name=l130 lab=vin_bad}
C {devices/lab_pin.sym} 2320 -800 0 0 {name=l131 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -700 0 0 {name=M18 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -730 0 0 {name=l132 lab=vin_bad}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l133 lab=vin_ok}
C {devices/lab_pin.sym} 2320 -670 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 2320 -700 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -800 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -830 0 0 {name=l136 lab=VAUX}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l137 lab=bias_sense}
C {devices/lab_pin.sym} 2520 -770 0 0 {name=l138 lab=bias_bad}
C {devices/lab_pin.sym} 2520 -800 0 0 {name=l139 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -700 0 0 {name=M20 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -730 0 0 {name=l140 lab=bias_bad}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l141 lab=bias_sense}
C {devices/lab_pin.sym} 2520 -670 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2520 -700 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -800 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -830 0 0 {name=l144 lab=VAUX}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l145 lab=bias_bad}
C {devices/lab_pin.sym} 2720 -770 0 0 {name=l146 lab=bias_ok}
C {devices/lab_pin.sym} 2720 -800 0 0 {name=l147 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -700 0 0 {name=M22 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -730 0 0 {name=l148 lab=bias_ok}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l149 lab=bias_bad}
C {devices/lab_pin.sym} 2720 -670 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2720 -700 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -450 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l152 lab=VAUX}
C {devices/lab_pin.sym} 1680 -450 0 0 {name=l153 lab=vaux_ok}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l154 lab=good_n}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l155 lab=VAUX}
T {M23-M28: NAND3, 2/0.5 in the stack} 1660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -450 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l156 lab=VAUX}
C {devices/lab_pin.sym} 1880 -450 0 0 {name=l157 lab=vin_ok}
C {devices/lab_pin.sym} 1920 -420 0 0 {name=l158 lab=good_n}
C {devices/lab_pin.sym} 1920 -450 0 0 {name=l159 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -450 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l160 lab=VAUX}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=l161 lab=bias_ok}
C {devices/lab_pin.sym} 2120 -420 0 0 {name=l162 lab=good_n}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l163 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -450 0 0 {name=M26 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -480 0 0 {name=l164 lab=good_n}
C {devices/lab_pin.sym} 2280 -450 0 0 {name=l165 lab=vaux_ok}
C {devices/lab_pin.sym} 2320 -420 0 0 {name=l166 lab=nand_mid1}
C {devices/lab_pin.sym} 2320 -450 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -350 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -380 0 0 {name=l168 lab=nand_mid1}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=l169 lab=vin_ok}
C {devices/lab_pin.sym} 2320 -320 0 0 {name=l170 lab=nand_mid2}
C {devices/lab_pin.sym} 2320 -350 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -250 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -280 0 0 {name=l172 lab=nand_mid2}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l173 lab=bias_ok}
C {devices/lab_pin.sym} 2320 -220 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 2320 -250 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -450 0 0 {name=M29 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -480 0 0 {name=l176 lab=VAUX}
C {devices/lab_pin.sym} 2480 -450 0 0 {name=l177 lab=good_n}
C {devices/lab_pin.sym} 2520 -420 0 0 {name=l178 lab=GOOD}
C {devices/lab_pin.sym} 2520 -450 0 0 {name=l179 lab=VAUX}
T {M29-M32: 4/2 drive 0.2 pF of switch gates} 2460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -350 0 0 {name=M30 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -380 0 0 {name=l180 lab=GOOD}
C {devices/lab_pin.sym} 2480 -350 0 0 {name=l181 lab=good_n}
C {devices/lab_pin.sym} 2520 -320 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2520 -350 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -450 0 0 {name=M31 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -480 0 0 {name=l184 lab=VAUX}
C {devices/lab_pin.sym} 2680 -450 0 0 {name=l185 lab=GOOD}
C {devices/lab_pin.sym} 2720 -420 0 0 {name=l186 lab=GOODB}
C {devices/lab_pin.sym} 2720 -450 0 0 {name=l187 lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -350 0 0 {name=M32 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -380 0 0 {name=l188 lab=GOODB}
C {devices/lab_pin.sym} 2680 -350 0 0 {name=l189 lab=GOOD}
C {devices/lab_pin.sym} 2720 -320 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 2720 -350 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -150 0 0 {name=M33 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l192 lab=VIN}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l193 lab=GOOD}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l194 lab=pgood_n}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l195 lab=VIN}
T {M33-M36: 2/1 on VIN, 5 V gates take GOOD at VAUX level} 2460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -50 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -80 0 0 {name=l196 lab=pgood_n}
C {devices/lab_pin.sym} 2480 -50 0 0 {name=l197 lab=GOOD}
C {devices/lab_pin.sym} 2520 -20 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2520 -50 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -150 0 0 {name=M35 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -180 0 0 {name=l200 lab=VIN}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l201 lab=pgood_n}
C {devices/lab_pin.sym} 2720 -120 0 0 {name=l202 lab=PGOOD}
C {devices/lab_pin.sym} 2720 -150 0 0 {name=l203 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -50 0 0 {name=M36 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -80 0 0 {name=l204 lab=PGOOD}
C {devices/lab_pin.sym} 2680 -50 0 0 {name=l205 lab=pgood_n}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2720 -50 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -540 0 0 {name=R22 W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l208 lab=vaux_degen}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l210 lab=VSS}
T {1.1M: trip at 1.23 V +-2% over process, temperature and R corner} 840 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -540 0 0 {name=R23 W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l211 lab=vin_degen}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 1000 -540 0 0 {name=l213 lab=VSS}
T {as R22} 1040 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -800 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l214 lab=VAUX}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l215 lab=bias_ok}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l216 lab=vaux_sense}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l217 lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -650 0 0 {name=M38 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 0 {name=l218 lab=VAUX}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l219 lab=bias_ok}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l220 lab=vin_sense}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l221 lab=VAUX}
T {M37, M38: with no bias the detectors read good, since their loads are VBP copies.
Hold both sense nodes at bad until bias_ok, so GOOD cannot pulse while the bias starts.} 560 -900 0 0 0.2 0.2 {}
