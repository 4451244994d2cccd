* Known-offset bank of the DR4 testbench
* Written by scripts/dr4_offset.py: do not edit.

* split the offset's quarter steps between the sides
* One device of a DAC unit's W/L on one side is half an LSB, and two in series a quarter.
.param half_ea={floor(max(steps, 0) / 2)} quarter_ea={max(steps, 0) - 2 * half_ea}
.param half_dio={floor(max(-steps, 0) / 2)} quarter_dio={max(-steps, 0) - 2 * half_dio}

* sink from EA: half steps, then the quarter string
r_ea1_on  d_ea1 xdut.xcore.ea {1 <= half_ea ? 1 : 1e12}
r_ea1_off d_ea1 0 {1 <= half_ea ? 1e12 : 1}
x_ea1 d_ea1 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea2_on  d_ea2 xdut.xcore.ea {2 <= half_ea ? 1 : 1e12}
r_ea2_off d_ea2 0 {2 <= half_ea ? 1e12 : 1}
x_ea2 d_ea2 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea3_on  d_ea3 xdut.xcore.ea {3 <= half_ea ? 1 : 1e12}
r_ea3_off d_ea3 0 {3 <= half_ea ? 1e12 : 1}
x_ea3 d_ea3 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea4_on  d_ea4 xdut.xcore.ea {4 <= half_ea ? 1 : 1e12}
r_ea4_off d_ea4 0 {4 <= half_ea ? 1e12 : 1}
x_ea4 d_ea4 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea5_on  d_ea5 xdut.xcore.ea {5 <= half_ea ? 1 : 1e12}
r_ea5_off d_ea5 0 {5 <= half_ea ? 1e12 : 1}
x_ea5 d_ea5 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea6_on  d_ea6 xdut.xcore.ea {6 <= half_ea ? 1 : 1e12}
r_ea6_off d_ea6 0 {6 <= half_ea ? 1e12 : 1}
x_ea6 d_ea6 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea7_on  d_ea7 xdut.xcore.ea {7 <= half_ea ? 1 : 1e12}
r_ea7_off d_ea7 0 {7 <= half_ea ? 1e12 : 1}
x_ea7 d_ea7 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea8_on  d_ea8 xdut.xcore.ea {8 <= half_ea ? 1 : 1e12}
r_ea8_off d_ea8 0 {8 <= half_ea ? 1e12 : 1}
x_ea8 d_ea8 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea9_on  d_ea9 xdut.xcore.ea {9 <= half_ea ? 1 : 1e12}
r_ea9_off d_ea9 0 {9 <= half_ea ? 1e12 : 1}
x_ea9 d_ea9 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea10_on  d_ea10 xdut.xcore.ea {10 <= half_ea ? 1 : 1e12}
r_ea10_off d_ea10 0 {10 <= half_ea ? 1e12 : 1}
x_ea10 d_ea10 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea11_on  d_ea11 xdut.xcore.ea {11 <= half_ea ? 1 : 1e12}
r_ea11_off d_ea11 0 {11 <= half_ea ? 1e12 : 1}
x_ea11 d_ea11 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea12_on  d_ea12 xdut.xcore.ea {12 <= half_ea ? 1 : 1e12}
r_ea12_off d_ea12 0 {12 <= half_ea ? 1e12 : 1}
x_ea12 d_ea12 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea13_on  d_ea13 xdut.xcore.ea {13 <= half_ea ? 1 : 1e12}
r_ea13_off d_ea13 0 {13 <= half_ea ? 1e12 : 1}
x_ea13 d_ea13 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea14_on  d_ea14 xdut.xcore.ea {14 <= half_ea ? 1 : 1e12}
r_ea14_off d_ea14 0 {14 <= half_ea ? 1e12 : 1}
x_ea14 d_ea14 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea15_on  d_ea15 xdut.xcore.ea {15 <= half_ea ? 1 : 1e12}
r_ea15_off d_ea15 0 {15 <= half_ea ? 1e12 : 1}
x_ea15 d_ea15 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_ea16_on  d_ea16 xdut.xcore.ea {16 <= half_ea ? 1 : 1e12}
r_ea16_off d_ea16 0 {16 <= half_ea ? 1e12 : 1}
x_ea16 d_ea16 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_eaq_on  d_eaq xdut.xcore.ea {quarter_ea > 0 ? 1 : 1e12}
r_eaq_off d_eaq 0 {quarter_ea > 0 ? 1e12 : 1}
x_eaqa d_eaq xdut.xcore.dio s_eaq 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_eaqb s_eaq xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink from DIO: half steps, then the quarter string
r_dio1_on  d_dio1 xdut.xcore.dio {1 <= half_dio ? 1 : 1e12}
r_dio1_off d_dio1 0 {1 <= half_dio ? 1e12 : 1}
x_dio1 d_dio1 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio2_on  d_dio2 xdut.xcore.dio {2 <= half_dio ? 1 : 1e12}
r_dio2_off d_dio2 0 {2 <= half_dio ? 1e12 : 1}
x_dio2 d_dio2 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio3_on  d_dio3 xdut.xcore.dio {3 <= half_dio ? 1 : 1e12}
r_dio3_off d_dio3 0 {3 <= half_dio ? 1e12 : 1}
x_dio3 d_dio3 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio4_on  d_dio4 xdut.xcore.dio {4 <= half_dio ? 1 : 1e12}
r_dio4_off d_dio4 0 {4 <= half_dio ? 1e12 : 1}
x_dio4 d_dio4 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio5_on  d_dio5 xdut.xcore.dio {5 <= half_dio ? 1 : 1e12}
r_dio5_off d_dio5 0 {5 <= half_dio ? 1e12 : 1}
x_dio5 d_dio5 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio6_on  d_dio6 xdut.xcore.dio {6 <= half_dio ? 1 : 1e12}
r_dio6_off d_dio6 0 {6 <= half_dio ? 1e12 : 1}
x_dio6 d_dio6 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio7_on  d_dio7 xdut.xcore.dio {7 <= half_dio ? 1 : 1e12}
r_dio7_off d_dio7 0 {7 <= half_dio ? 1e12 : 1}
x_dio7 d_dio7 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio8_on  d_dio8 xdut.xcore.dio {8 <= half_dio ? 1 : 1e12}
r_dio8_off d_dio8 0 {8 <= half_dio ? 1e12 : 1}
x_dio8 d_dio8 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio9_on  d_dio9 xdut.xcore.dio {9 <= half_dio ? 1 : 1e12}
r_dio9_off d_dio9 0 {9 <= half_dio ? 1e12 : 1}
x_dio9 d_dio9 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio10_on  d_dio10 xdut.xcore.dio {10 <= half_dio ? 1 : 1e12}
r_dio10_off d_dio10 0 {10 <= half_dio ? 1e12 : 1}
x_dio10 d_dio10 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio11_on  d_dio11 xdut.xcore.dio {11 <= half_dio ? 1 : 1e12}
r_dio11_off d_dio11 0 {11 <= half_dio ? 1e12 : 1}
x_dio11 d_dio11 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio12_on  d_dio12 xdut.xcore.dio {12 <= half_dio ? 1 : 1e12}
r_dio12_off d_dio12 0 {12 <= half_dio ? 1e12 : 1}
x_dio12 d_dio12 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio13_on  d_dio13 xdut.xcore.dio {13 <= half_dio ? 1 : 1e12}
r_dio13_off d_dio13 0 {13 <= half_dio ? 1e12 : 1}
x_dio13 d_dio13 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio14_on  d_dio14 xdut.xcore.dio {14 <= half_dio ? 1 : 1e12}
r_dio14_off d_dio14 0 {14 <= half_dio ? 1e12 : 1}
x_dio14 d_dio14 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio15_on  d_dio15 xdut.xcore.dio {15 <= half_dio ? 1 : 1e12}
r_dio15_off d_dio15 0 {15 <= half_dio ? 1e12 : 1}
x_dio15 d_dio15 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dio16_on  d_dio16 xdut.xcore.dio {16 <= half_dio ? 1 : 1e12}
r_dio16_off d_dio16 0 {16 <= half_dio ? 1e12 : 1}
x_dio16 d_dio16 xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
r_dioq_on  d_dioq xdut.xcore.dio {quarter_dio > 0 ? 1 : 1e12}
r_dioq_off d_dioq 0 {quarter_dio > 0 ? 1e12 : 1}
x_dioqa d_dioq xdut.xcore.dio s_dioq 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_dioqb s_dioq xdut.xcore.dio 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
