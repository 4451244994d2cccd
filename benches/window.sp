PufferRail stability above the release window

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 iload=3m pghold=2.2 rhold=1e15

* break both loops at the sense input
* The release path senses the same divider, so one break opens the main loop and the sink loop.
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
vbreak VSENSE VOUT dc 0 ac 1
iload VOUT 0 {iload}

* hold PG for the operating point only
* The choke holds the gate at DC and leaves it to the buffer at every frequency of the sweep,
* so the load below the pass current keeps VOUT above the window and the sink conducting.
vpg pg_hold 0 {pghold}
rpg pg_hold pg_choke {rhold}
lpg pg_choke xdut.pg 1e6

.nodeset v(xdut.pg)=2.2 v(VOUT)=1.2 v(xdut.fb)=0.6
.option reltol=1e-6 vntol=1e-9 itl1=5000

.control
set wr_singlescale
set appendwrite
shell rm -f window.txt

* find PG for 3 mA in regulation, then hold it there
op
let pg_set = v(xdut.pg)
echo "PG for 3 mA: $&pg_set V"
alterparam pghold = $&pg_set
alterparam rhold = 1

* sweep the load below the pass current
foreach load 0.5m 1.5m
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
