PufferRail gate buffer bandwidth into the pass gate

.param vdd=1.8 vaux=3.3

* supplies through their sources
vin_src  vin_src  0 {vdd}
rin      vin_src  VIN 0.1
vaux_src vaux_src 0 {vaux}
raux     vaux_src VAUX 2

* bias the pull-up gate like the bias diode at its 0.5 uA
* MPU is 40 times this 4/4 diode, so it carries the fixed 20 uA.
xbias VBP VBP VAUX VAUX sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
ibias VBP 0 0.5u

* hold normal mode through the level shifters' output resistance
vlow  low_src  0 0
vhigh high_src 0 {vaux}
rtm   low_src  TM  10k
rtmb  high_src TMB 10k

* drive EA through an output resistance like the amplifier's
* 10 Mohm lies between the amplifier's output resistance at 50 mA and at no load.
vea_src ea_src 0 0.7 ac 1
rea     ea_src EA 10meg

* buffer on its fixed pull-up alone, with no mirror share
xbuf VAUX 0 EA DIO VBP TM TMB PGC pr_buf

* hold the unused DIO input at its usual level
vdio DIO 0 0.6

* gate bus and pass array as in pr_reg
rbus  PGC PG 20
cbusc PGC 0 0.5p
cbusp PG  0 0.5p
* The pass array stays schematic, so its one device from xschem/pr_pass.sch is placed here.
xpass VIN PG VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1750 nf=175 ad=255.2 as=255.2 pd=1811.04 ps=1811.04 nrd=0.0001657 nrs=0.0001657 sa=0 sb=0 sd=0

* hold VOUT on the decoupling at no load, where the divider draws 10 uA
cload VOUT vout_esr 2n
resr  vout_esr 0 0.2
idiv  VOUT 0 10u

.nodeset v(PGC)=1.6 v(PG)=1.6 v(VOUT)=1.2

.control
set num_threads=1
save EA PG PGC VOUT

* move EA until VOUT sits at 1.2 V
* The buffer and the follower each pass most of a step, so five steps settle it.
let ea_set = vector(2)
let ea_set[0] = 0.7
let step = 0
while step < 6
  alter vea_src dc = ea_set[0]
  op
  let ea_set[0] = ea_set[0] + (1.2 - v(VOUT)) * 1.25
  let step = step + 1
end
let ea_v = v(EA)
let pg_v = v(PG)
let vout_v = v(VOUT)
print ea_v pg_v vout_v

* take the gain from EA to the pass gate and its -3 dB point
ac dec 40 1k 2g
let gain_db = db(v(PG) / v(EA))
let flat_db = gain_db[0]
let edge_db = flat_db - 3
meas ac pole_hz when gain_db = edge_db fall = 1
let pole_mhz = pole_hz / 1e6
print flat_db
print pole_mhz
.endc
.end
