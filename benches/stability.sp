PufferRail main loop stability

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 iload=10m

* break the loop at the sense input
* The source drives the divider, whose input impedance is far above the output's.
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
vbreak VSENSE VOUT dc 0 ac 1
iload VOUT 0 {iload}

.nodeset v(xdut.pg)=1.8 v(VOUT)=1.2 v(xdut.fb)=0.6

* solve the operating point tightly at every load
* With ngspice's 100 iterations the point at 4 mA and slow fell through gmin and source stepping
* to a transient op, which left it 2.6 degrees off; at the default tolerance more iterations alone
* let Newton stop short of the point.
.option reltol=1e-6 vntol=1e-9 itl1=5000

.control
set wr_singlescale
set appendwrite
shell rm -f loop.txt

* sweep the load, three points a decade and dense where the pass leaves weak inversion
foreach load 0 30u 100u 300u 1m 2m 3m 4m 5m 7m 10m 20m 30m 50m
  alterparam iload = $load
  reset
  ac dec 40 100 1g
  let loop_gain = -v(VOUT) / v(VSENSE)
  let load_current = real(loop_gain) * 0 + $load
  wrdata loop.txt loop_gain load_current
end
.endc
.end
