PufferRail VIN dips with EN held high

.include ../spice/pufferrail.spice
.param vdd=1.8 vaux=3.3 iload=0 edge=1u

* bring both supplies up, then dip VIN to 0.3 V and to 1.2 V for 20 us each
vin_src  vin_src  0 pwl(0 0 10u {vdd} 400u {vdd} {400u+edge} 0.3 {420u+edge} 0.3 {420u+2*edge} {vdd}
+ 900u {vdd} {900u+edge} 1.2 {920u+edge} 1.2 {920u+2*edge} {vdd})
lin      vin_src  vin_pkg 1n
rin      vin_pkg  VIN 0.1
vaux_src vaux_src 0 pwl(0 0 10u {vaux})
raux     vaux_src VAUX 2
vref_src ref_src  0 0.6
rref     ref_src  REF 1k
vhalf    half     0 {vdd/2}

* hold EN high from its own source through the dips
ven_src  en_src  0 pwl(0 0 30u 0 30.005u {vdd})
ren      en_src  EN 1k
vclk_src clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk     clk_src CLK 1k

xdut VIN VAUX 0 VOUT REF CLK EN READY pufferrail
rgrid  VOUT vdecap 0.2
xdecap vdecap 0 sky130_fd_pr__cap_mim_m3_1 W=1000 L=1000 MF=1
iload  VOUT 0 {iload}
cready READY 0 5f

* solve with the default sparse solver
* KLU reuses its first pivot order, and at fast with 10 mA it took 845 s against 62 s for the same
* figures; over the twelve cases the sparse solver takes 28 CPU-minutes against KLU's 50.
.option sparse

.control
save VOUT VIN VAUX READY half vin_src vin_src#branch vaux_src#branch xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
tran 0.1u 1.4m

* read each dip: VOUT above VIN, the supply currents and the return within 2 %
let pwell_drive = v(VOUT) - v(VIN)
let ivin_ma = -1000 * i(vin_src)
let ivaux_ma = -1000 * i(vaux_src)
meas tran vout_pre1_v avg v(VOUT) from=380u to=400u
meas tran vout_pre2_v avg v(VOUT) from=880u to=900u
meas tran pwell_over_drain1_v max pwell_drive from=400u to=500u
meas tran pwell_over_drain2_v max pwell_drive from=900u to=1000u
meas tran ivin_dip1_ma max ivin_ma from=400u to=500u
meas tran ivin_dip2_ma max ivin_ma from=900u to=1000u
meas tran ivaux_dip1_ma max ivaux_ma from=400u to=500u
meas tran ivaux_dip2_ma max ivaux_ma from=900u to=1000u
meas tran ready_low1 min v(READY) from=400u to=480u
meas tran ready_low2 min v(READY) from=900u to=980u
meas tran t_end1_s when v(vin_src)=1.5 rise=1 from=400u to=880u
meas tran t_end2_s when v(vin_src)=1.5 rise=1 from=900u to=1.38m
meas tran t_low1_s when v(VOUT)=1.176 rise=last from=400u to=880u
meas tran t_low2_s when v(VOUT)=1.176 rise=last from=900u to=1.38m
meas tran vout_end1_v avg v(VOUT) from=860u to=880u
meas tran vout_end2_v avg v(VOUT) from=1.36m to=1.38m
meas tran vout_max1_v max v(VOUT) from=430u to=880u
meas tran vout_max2_v max v(VOUT) from=930u to=1.38m

* VOUT may never pass 1.224 V after a dip, so those two times start at zero
* A failed measure leaves the value it had.
let t_high1_s = 0
let t_high2_s = 0
meas tran t_high1_s when v(VOUT)=1.224 fall=last from=400u to=880u
meas tran t_high2_s when v(VOUT)=1.224 fall=last from=900u to=1.38m

* read the code before and after each dip
let half_level = v(half)[0]
let code = vector(3)
let index = 0
foreach at 390u 870u 1.37m
  let sample = 0
  let weight = 16
  foreach bit xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
    meas tran level find v($bit) at=$at
    if level > half_level
      let sample = sample + weight
    end
    let weight = weight / 2
  end
  let code[index] = sample
  let index = index + 1
end

* time from the end of each dip to VOUT within 2 % for good
let return1 = max(t_low1_s, t_high1_s) - t_end1_s
let return2 = max(t_low2_s, t_high2_s) - t_end2_s
let return_us = 1e6 * max(return1, return2)
let pwell_over_drain_v = max(pwell_over_drain1_v, pwell_over_drain2_v)
let code_change_lsb = max(abs(code[1] - code[0]), abs(code[2] - code[0]))
let ready_after = v(READY)[length(READY) - 1] gt half_level
let vout_end_err_pct = 100 * max(abs(vout_end1_v - 1.2), abs(vout_end2_v - 1.2)) / 1.2
let reset_seen = (ready_low1 lt half_level) * (ready_low2 lt half_level)
print code ivin_dip1_ma ivin_dip2_ma ivaux_dip1_ma ivaux_dip2_ma vout_max1_v vout_max2_v
print return_us pwell_over_drain_v code_change_lsb ready_after vout_end_err_pct reset_seen
.endc
.end
