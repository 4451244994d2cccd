PufferRail mirror buffer share against its unit ratio

.param vdd=1.8 vaux=3.3

* supplies through their sources
vin_src  vin_src  0 {vdd}
rin      vin_src  VIN 0.1
vaux_src vaux_src 0 {vaux}
raux     vaux_src VAUX 2

* bias the clamp gate like the bias diode at its 0.5 uA
xbias VBP VBP VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
ibias VBP 0 0.5u

* turn the shares on through the level shifter's output resistance
vhigh high_src 0 {vaux}
rtmb  high_src TMB 10k

* draw the replica drain current out of RD
irep RD 0 10u

* hold normal mode through the level shifters' output resistance
vlow low_src 0 0
rtm  low_src TM 10k

* drive the gate buffer from EA, with the share through a sense source into PG
* EA is moved until the source that holds PG supplies nothing, so that the follower
* carries the pull-up and the share as in the regulator.
vea_src ea_src 0 1.2
rea     ea_src EA 10k
vdio    DIO 0 0.6
xbuf    VAUX 0 EA DIO VBP TM TMB PG pr_buf
vsense  PU PG 0
vpu_src pu_src 0 2.0
rpu     pu_src PG 10

* hold TAIL near the amplifier's tail
vtail_src tail_src 0 1.8
rtail     tail_src TAIL 1k

xmirror VAUX RD VBP TMB PU TAIL EA pr_mirror

* find the pass gate level of each load on a pass array of its own, VOUT held at 1.2 V
vgate_src PGS 0 2.0
vout_src  VOUT 0 1.2
* The pass array stays schematic, so its one device from xschem/pr_pass.sch is placed here.
xpass VIN PGS VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1750 nf=175 ad=255.2 as=255.2 pd=1811.04 ps=1811.04 nrd=0.0001657 nrs=0.0001657 sa=0 sb=0 sd=0

.control
set num_threads=1
save RD PU EA xmirror.x vpu_src#branch vsense#branch vin_src#branch

* find the gate level of each load by bisection
* The replica carries 1.7/1750 of the pass current, so 1, 10 and 50 uA stand for about 1, 10 and 50 mA.
* Vectors made before the first analysis sit in the constant plot, so they outlive each op.
let replica = vector(3)
let replica[0] = 1u
let replica[1] = 10u
let replica[2] = 50u
let pg_level = vector(3)
let bounds = vector(2)
let share_ua = vector(3)
let rd_v = vector(3)
let ea_v = vector(3)
let x_v = vector(3)
let index = 0
while index < 3
  let bounds[0] = 1.0
  let bounds[1] = 3.2
  let step = 0
  while step < 24
    let middle = (bounds[0] + bounds[1]) / 2
    alter vgate_src dc = middle
    op
    if -i(vin_src) > replica[index] * 1750 / 1.7
      let bounds[1] = middle
    else
      let bounds[0] = middle
    end
    let step = step + 1
  end
  let pg_level[index] = (bounds[0] + bounds[1]) / 2
  let index = index + 1
end

* step the replica current with PG held at the gate level of its load
let index = 0
while index < 3
  alter irep dc = replica[index]
  alter vpu_src dc = pg_level[index]
  let bounds[0] = 0
  let bounds[1] = 3
  let step = 0
  while step < 24
    let middle = (bounds[0] + bounds[1]) / 2
    alter vea_src dc = middle
    op
    if i(vpu_src) > 0
      let bounds[1] = middle
    else
      let bounds[0] = middle
    end
    let step = step + 1
  end
  let share_ua[index] = i(vsense) * 1e6
  let rd_v[index] = v(RD)
  let ea_v[index] = v(EA)
  let x_v[index] = v(xmirror.x)
  let index = index + 1
end

* compare each share with seven units of the diode
let error_pct = (share_ua / (7 * replica * 1e6) - 1) * 100
print pg_level ea_v x_v rd_v share_ua error_pct
let share_error_pct = vecmax(abs(error_pct))
print share_error_pct
.endc
.end
