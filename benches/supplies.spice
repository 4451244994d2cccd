* Bench supplies and load

* feed VIN through its package
vin_src  vin_src  0 dc {vdd} ac {vin_ac}
lin      vin_src  vin_pkg 1n
rin      vin_pkg  VIN 0.1

* feed VAUX and REF through their sources
vaux_src vaux_src 0 {vaux}
raux     vaux_src VAUX 2
vref_src ref_src  0 0.6
rref     ref_src  REF 1k

* load the output with the core decoupling
* 2 nF of MIM behind the lumped grid resistance, in parallel with the core current.
rgrid  VOUT vdecap 0.2
xdecap vdecap 0 sky130_fd_pr__cap_mim_m3_1 W=1000 L=1000 MF=1
