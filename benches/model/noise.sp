PufferRail output noise

.include ${header}
.include ${netlist}
.include ${levels}
.include ${root}/benches/supplies.spice
.include ${root}/benches/controls.spice
.param vin_ac=1

xdut VIN VAUX 0 VOUT VOUT REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 0

.nodeset v(xdut.pg)=2.2 v(VOUT)=1.2 v(xdut.fb)=0.6

* keep the sparse solver, since KLU breaks .noise
.option sparse

* let Newton run longer before gmin stepping
* At slow and 10 mA the default 100 iterations fell through gmin and source stepping to a transient op.
.option itl1=1000

.control
set num_threads=1

* write power densities, so that a negative contribution keeps its sign
set sqrnoise
set filetype=ascii

${steps}
.endc
.end
