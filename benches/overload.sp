PufferRail overload removed

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0

xdut VIN VAUX 0 VOUT VOUT REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg

* remove 150 mA in 100 ns, the largest current limit
iload VOUT 0 pwl(0 150m 10u 150m 10.1u 0)

.nodeset v(xdut.pg)=2.6 v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save VOUT
tran 10n 120u

* measure the peak and the return within 2 %
meas tran vout_peak_v max v(VOUT) from=10u to=120u
* A trace still outside the band at the end reads 110 us, over the limit.
let outside = time * (abs(v(VOUT) - 1.2) gt 0.024) * (time gt 10u)
let return_us = (vecmax(outside) - 10u) * 1e6
let return_us = return_us * (return_us gt 0)
print vout_peak_v return_us
.endc
.end
