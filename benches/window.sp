PufferRail stability above the release window

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 iload=-100u

* break both loops at the sense input
* The release path senses the same divider, so one break opens the main loop and the sink loop.
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
vbreak VSENSE VOUT dc 0 ac 1
iload VOUT 0 {iload}

.nodeset v(xdut.pg)=1.2 v(VOUT)=1.24 v(xdut.fb)=0.62
.option reltol=1e-6 vntol=1e-9 itl1=5000

.control
set wr_singlescale
set appendwrite
shell rm -f window.txt

* feed VOUT more than the pass lets through at its lowest gate, so the sink holds it
foreach load -100u -1m
  alterparam iload = $load
  reset
  op
  echo "load $load: VOUT $&v(VOUT) V, EA $&v(xdut.xcore.ea) V, sink gate $&v(xdut.xcore.xrelease.g) V"
  ac dec 20 100 1g
  let loop_gain = -v(VOUT) / v(VSENSE)
  let load_current = real(loop_gain) * 0 + $load
  wrdata window.txt loop_gain load_current
end
.endc
.end
