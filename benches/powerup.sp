PufferRail power-up with its trim logic

.include ../spice/pufferrail.spice
.param vdd=1.8 vaux=3.3

* ramp both supplies from zero
vin_src  vin_src  0 pwl(0 0 10u {vdd})
lin      vin_src  vin_pkg 1n
rin      vin_pkg  VIN 0.1
vaux_src vaux_src 0 pwl(0 0 10u {vaux})
raux     vaux_src VAUX 2
vref_src ref_src  0 0.6
rref     ref_src  REF 1k

* enable after the supplies, clock at 100 kHz
ven_src  en_src  0 pwl(0 0 30u 0 30.005u {vdd})
ren      en_src  EN 1k
vclk_src clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk     clk_src CLK 1k

* load the output with the decoupling and a core current staircase
xdut VIN VAUX 0 VOUT REF CLK EN READY pufferrail
rgrid  VOUT vdecap 0.2
xdecap vdecap 0 sky130_fd_pr__cap_mim_m3_1 W=1000 L=1000 MF=1
vload  VOUT vload 0
* Each load after the first is held 60 us, which measure.py needs for its plateau (five 10 us windows)
* and in which VOUT and the supply current settle to the digits printed.
iload  vload 0 pwl(0 0 450u 0 451u 1m 510u 1m 511u 10m 570u 10m 571u 25m 630u 25m 631u 50m)
cready READY 0 5f

* solve with the default sparse solver
* KLU reuses its first pivot order, and with some mismatch draws Newton then needs four times the
* iterations during the trim search and after the first load step (doc/failures/klu-stale-pivots.md).

.control
set wr_singlescale
save VOUT READY EN vin_src#branch vaux_src#branch vload#branch
tran 50n 690u
let supply_current = -(vin_src#branch + vaux_src#branch)
wrdata powerup.txt v(VOUT) supply_current vload#branch v(EN) v(READY)
.endc
.end
