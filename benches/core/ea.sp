PufferRail amplifier DC gain into the gate buffer

.param vdd=1.8 vaux=3.3

* supplies and reference through their sources
vin_src  vin_src  0 {vdd}
rin      vin_src  VIN 0.1
vaux_src vaux_src 0 {vaux}
raux     vaux_src VAUX 2
vref_src ref_src  0 0.6
rref     ref_src  REF 1k

* bias the tail and pull-up gates like the bias diode at its 0.5 uA
xbias VBP VBP VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
ibias VBP 0 0.5u

* hold normal mode through the level shifters' output resistance
vlow  low_src  0 0
vhigh high_src 0 {vaux}
rtm   low_src  TM  10k
rtmb  high_src TMB 10k
req   low_src  EQ  10k

* amplifier, gate buffer and pass array as in pr_core
xea   VAUX 0 REF FB VBP TM TMB EQ TAIL EA DIO pr_ea
xbuf  VAUX 0 EA DIO VBP TM TMB PG pr_buf
* The pass array stays schematic, so its one device from xschem/pr_pass.sch is placed here.
xpass VIN PG VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1750 nf=175 ad=255.2 as=255.2 pd=1811.04 ps=1811.04 nrd=0.0001657 nrs=0.0001657 sa=0 sb=0 sd=0
cbus  PG 0 1p

* load the output and divide it back to FB
iload VOUT 0 0
rdiv1 VOUT FBD 60k
rdiv2 FBD  0   60k

* close the loop through rloop, or drive FB from vfb_src through rfb
rloop   FBD    FB 1
vfb_src fb_src 0  0.6
rfb     fb_src FB 1e12

* copy the mirror's tail and buffer shares from the replica current in irep
* Unit 10/1 devices as in pr_mirror. The tail share runs through the 64/4 clamp on VBP.
xunit RD RD VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
irep  RD 0 10n
xpu1  PG RD VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xpu2  PG RD VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xpu3  PG RD VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xpu4  PG RD VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xshare SHARE RD VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xclamp TAIL_SENSE VBP SHARE VAUX sky130_fd_pr__pfet_g5v0d10v5 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0
vtail_sense TAIL_SENSE TAIL 0

.nodeset v(PG)=1.9 v(VOUT)=1.2 v(FB)=0.6 v(FBD)=0.6

.control
set num_threads=1
save EA DIO TAIL FB PG VOUT vtail_sense#branch

* take each load's operating point in the closed loop, then the gain of a 100 uV step in FB
* The replica carries 1.7/1750 of the pass current, the load plus the divider's 10 uA.
* Vectors made before the first analysis sit in the constant plot, so they outlive each op.
let loads = vector(3)
let loads[1] = 10m
let loads[2] = 50m
let fb_loop = vector(3)
let ea_loop = vector(3)
let dio_loop = vector(3)
let pg_loop = vector(3)
let tail_v = vector(3)
let share_ua = vector(3)
let ea_up = vector(3)
let ea_down = vector(3)
let index = 0
while index < 3
  let replica = (loads[index] + 10u) * 1.7 / 1750
  alter iload dc = loads[index]
  alter irep dc = replica
  alter rloop = 1
  alter rfb = 1e12
  op
  let fb_loop[index] = v(FB)
  let ea_loop[index] = v(EA)
  let dio_loop[index] = v(DIO)
  let pg_loop[index] = v(PG)

  alter rloop = 1e12
  alter rfb = 1k
  let fb_up = fb_loop[index] + 50u
  alter vfb_src dc = fb_up
  op
  let ea_up[index] = v(EA)
  let tail_v[index] = v(TAIL)
  let share_ua[index] = i(vtail_sense) * 1e6
  let fb_down = fb_loop[index] - 50u
  alter vfb_src dc = fb_down
  op
  let ea_down[index] = v(EA)
  let index = index + 1
end

* report each load, then the least gain
let gain_step_db = db((ea_down - ea_up) / 100u)
let ea_dio_v = ea_loop - dio_loop
print fb_loop ea_loop ea_dio_v pg_loop tail_v share_ua gain_step_db
let gain_db = vecmin(gain_step_db)
print gain_db
.endc
.end
