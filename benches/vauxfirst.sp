PufferRail power-up with VAUX first and VIN held at 0 V

.include ../spice/pufferrail.spice
.param vdd=1.8 vaux=3.3

* bring VAUX up first and hold VIN at 0 V for 300 us
vin_src  vin_src  0 pwl(0 0 300u 0 310u {vdd})
lin      vin_src  vin_pkg 1n
rin      vin_pkg  VIN 0.1
vaux_src vaux_src 0 pwl(0 0 10u {vaux})
raux     vaux_src VAUX 2
vref_src ref_src  0 0.6
rref     ref_src  REF 1k
vhalf    half     0 {vdd/2}

* tie EN to VIN and run the clock from the start
* The clock source keeps running while VIN is off, as a clock from another domain would.
ren      VIN EN 1k
vclk_src clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk     clk_src CLK 1k

xdut VIN VAUX 0 VOUT REF CLK EN READY pufferrail
rgrid  VOUT vdecap 0.2
xdecap vdecap 0 sky130_fd_pr__cap_mim_m3_1 W=1000 L=1000 MF=1
cready READY 0 5f

* solve with KLU
* It takes about three quarters of the time of the default sparse solver on this bench.
.option klu

.control
save VOUT VIN VAUX READY half vin_src vaux_src#branch xdut.xreg.pg xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
tran 0.1u 750u

* read the quiet phase with VIN off
let pwell_drive = v(VOUT) - v(VIN)
let ivaux_ua = -1e6 * i(vaux_src)
meas tran ivaux_off_ua max ivaux_ua from=50u to=300u
meas tran vout_off_v max v(VOUT) from=20u to=300u
meas tran pg_off_v max v(xdut.xreg.pg) from=20u to=300u
meas tran pwell_over_drain_v max pwell_drive from=20u to=310u

* time from VIN up to VOUT within 2 % for good
* VOUT may never pass 1.224 V, so that time starts at zero. A failed measure leaves the value it had.
meas tran t_vin_s when v(vin_src)=1.5 rise=1
meas tran t_low_s when v(VOUT)=1.176 rise=last from=300u to=740u
let t_high_s = 0
meas tran t_high_s when v(VOUT)=1.224 fall=last from=300u to=740u
meas tran vout_end_v avg v(VOUT) from=720u to=740u
let return_us = 1e6 * (max(t_low_s, t_high_s) - t_vin_s)
let vout_end_err_pct = 100 * abs(vout_end_v - 1.2) / 1.2
let last = length(READY) - 1
let ready_after = v(READY)[last] gt half[last]

* read the code that the search left
let found = 0
let weight = 16
foreach bit xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
  let level = v($bit)
  if level[last] > half[last]
    let found = found + weight
  end
  let weight = weight / 2
end
let vauxfirst_code_error_lsb = abs(found - 16)
print ivaux_off_ua vout_off_v pg_off_v pwell_over_drain_v found
print return_us vout_end_err_pct ready_after vauxfirst_code_error_lsb
.endc
.end
