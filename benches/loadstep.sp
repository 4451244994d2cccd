PufferRail load step

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0

xdut VIN VAUX 0 VOUT VOUT REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg

* step the core current 0.5 to 50 mA in 1 us
iload VOUT 0 pwl(0 0.5m 40u 0.5m 41u 50m 80u 50m 81u 0.5m)

.nodeset v(xdut.pg)=1.8 v(VOUT)=1.2 v(xdut.fb)=0.6

.control
set wr_singlescale
save VOUT xdut.pg
tran 5n 120u
wrdata loadstep.txt v(VOUT) v(xdut.pg)

* measure the dip and the release peak
meas tran vout_before avg v(VOUT) from=38u to=40u
meas tran vout_dip min v(VOUT) from=40u to=80u
meas tran vout_after avg v(VOUT) from=78u to=80u
meas tran vout_peak max v(VOUT) from=80u to=120u
let undershoot_mv = (vout_before - vout_dip) * 1000
let overshoot_mv = (vout_peak - vout_after) * 1000
print undershoot_mv overshoot_mv
.endc
.end
