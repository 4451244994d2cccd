PufferRail replica share of the pass current

.param vdd=1.8 vaux=3.3

* supplies through their sources
vin_src  vin_src  0 {vdd}
rin      vin_src  VIN 0.1
vaux_src vaux_src 0 {vaux}
raux     vaux_src VAUX 2

* drive the shared gate through the gate bus
vpg_src pg_src 0 2.0
rbus    pg_src PG 20

* pass array and replica on one gate and one source
* The pass array stays schematic, so its one device from xschem/pr_pass.sch is placed here.
xpass VIN PG VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1750 nf=175 ad=255.2 as=255.2 pd=1811.04 ps=1811.04 nrd=0.0001657 nrs=0.0001657 sa=0 sb=0 sd=0
xrep  RD_SENSE PG VOUT VIN pr_rep

* hold the replica drain at the mirror diode's level
* A copy of the pr_mirror diode (10/1) takes the replica current from VAUX.
xdiode RD RD VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
vrd_sense RD RD_SENSE 0

* load the output with 10 mA
iload VOUT 0 10m

.nodeset v(VOUT)=1.2 v(RD)=2.2

.control
set num_threads=1
save VOUT RD PG vin_src#branch vrd_sense#branch

* move the gate until VOUT sits at 1.2 V
* The follower passes nearly all of a gate step to VOUT, so four steps settle it.
let pg_set = vector(2)
let pg_set[0] = 2.0
let step = 0
while step < 5
  alter vpg_src dc = pg_set[0]
  op
  let pg_set[0] = pg_set[0] + 1.2 - v(VOUT)
  let step = step + 1
end

* take the share
let pass_ma = -i(vin_src) * 1e3
let replica_ua = i(vrd_sense) * 1e6
let share_ppm = i(vrd_sense) / -i(vin_src) * 1e6
let vout_v = v(VOUT)
let rd_v = v(RD)
print vout_v rd_v pass_ma replica_ua
print share_ppm
.endc
.end
