PufferRail input rejection

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=1

xdut VIN VAUX 0 VOUT VOUT REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 50m

.nodeset v(xdut.pg)=2.2 v(VOUT)=1.2 v(xdut.fb)=0.6

.control
ac dec 20 100 10meg

* take the rejection from the source, ahead of the package
let rejection_db = -db(v(VOUT) / v(vin_src))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1meg_db find rejection_db at=1meg
meas ac psrr_min_db min rejection_db from=100 to=10meg

* keep the curve for the datasheet
set wr_singlescale
wrdata psrr.txt rejection_db
.endc
.end
