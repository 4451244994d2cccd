* Trim search logic and bench code levels

* run the search through the logic
ven_src  en_src  0 pwl(0 0 30u 0 30.005u {vdd})
ren      en_src  EN 1k
vclk_src clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk     clk_src CLK 1k
xlogic VIN 0 EN CLK PGOOD CMP READY LMODE LEQ L4 L3 L2 L1 L0 pr_logic
cready READY 0 5f

* hand the trim pins to the logic or to fixed bench levels
* Both paths stay in the circuit, so every later analysis keeps this sample's mismatch.
rl4 L4 TRIM4 {logic_ohms}
rl3 L3 TRIM3 {logic_ohms}
rl2 L2 TRIM2 {logic_ohms}
rl1 L1 TRIM1 {logic_ohms}
rl0 L0 TRIM0 {logic_ohms}
rlm LMODE TRIM_MODE {logic_ohms}
rle LEQ EQ {logic_ohms}
vb4 b4 0 {code4*vdd}
vb3 b3 0 {code3*vdd}
vb2 b2 0 {code2*vdd}
vb1 b1 0 {code1*vdd}
vb0 b0 0 {code0*vdd}
vbm bm 0 {mode*vdd}
rb4 b4 TRIM4 {bench_ohms}
rb3 b3 TRIM3 {bench_ohms}
rb2 b2 TRIM2 {bench_ohms}
rb1 b1 TRIM1 {bench_ohms}
rb0 b0 TRIM0 {bench_ohms}
rbm bm TRIM_MODE {bench_ohms}
rbe 0 EQ {bench_ohms}
