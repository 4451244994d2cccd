PufferRail power-up with EN tied to VIN and a late, slow VAUX

.include ../spice/pufferrail.spice
.param vdd=1.8 vaux=3.3

* bring VIN up first, then ramp VAUX over 3 ms
vin_src  vin_src  0 pwl(0 0 10u {vdd})
lin      vin_src  vin_pkg 1n
rin      vin_pkg  VIN 0.1
vaux_src vaux_src 0 pwl(0 0 50u 0 3.05m {vaux})
raux     vaux_src VAUX 2
vref_src ref_src  0 0.6
rref     ref_src  REF 1k
vhalf    half     0 {vdd/2}

* tie EN to VIN and run the clock from the start
ren      VIN EN 1k
vclk_src clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk     clk_src CLK 1k

xdut VIN VAUX 0 VOUT REF CLK EN READY pufferrail
rgrid  VOUT vdecap 0.2
xdecap vdecap 0 sky130_fd_pr__cap_mim_m3_1 W=1000 L=1000 MF=1
cready READY 0 5f

* solve with KLU
* It takes about two thirds of the time of the default sparse solver on this netlist.
.option klu

.control
save VOUT VAUX READY half xdut.eq xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
tran 0.2u 3.3m

* find VAUX when the search took its first decision
meas tran vaux_search_v find v(VAUX) when v(xdut.eq)=v(half) fall=last
meas tran t_ready_s when v(READY)=v(half) rise=last
meas tran vout_late_v avg v(VOUT) from=3.28m to=3.3m

* read the code that the search left
let last = length(READY) - 1
let found = 0
let weight = 16
foreach bit xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
  let level = v($bit)
  if level[last] > half[last]
    let found = found + weight
  end
  let weight = weight / 2
end

* compare with code 16, the best code of a nominal sample
let late_code_error_lsb = abs(found - 16)
let t_ready_ms = t_ready_s * 1000
print found late_code_error_lsb t_ready_ms
.endc
.end
