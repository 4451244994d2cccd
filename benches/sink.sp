PufferRail release sink in regulation

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 iload=0

xdut VIN VAUX 0 VOUT VOUT REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 {iload}

.nodeset v(xdut.pg)=1.8 v(VOUT)=1.2 v(xdut.fb)=0.6
.option reltol=1e-6 vntol=1e-9 itl1=5000

.control
* solve each load and keep the largest sink and EA pull-down currents
set worst_sink = 0
set worst_ea = 0
foreach load 0 1m 10m 50m
  alterparam iload = $load
  reset
  op
  let sink = abs(@m.xdut.xcore.xrelease.xms.msky130_fd_pr__nfet_g5v0d10v5[id])
  let pull = abs(@m.xdut.xcore.xrelease.xme.msky130_fd_pr__nfet_g5v0d10v5[id])
  echo "load $load: VOUT $&v(VOUT) V, sink gate $&v(xdut.xcore.xrelease.g) V, sink $&sink A, EA pull-down $&pull A"
  if sink > $worst_sink
    set worst_sink = "$&sink"
  end
  if pull > $worst_ea
    set worst_ea = "$&pull"
  end
end
let sink_max_na = $worst_sink * 1e9
let ea_pull_max_na = $worst_ea * 1e9
print sink_max_na ea_pull_max_na
.endc
.end
