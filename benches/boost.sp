PufferRail start-up boost current into the amplifier tail

.param vdd=1.8 vaux=3.3

* supplies and reference through their sources
vaux_src vaux_src 0 {vaux}
raux     vaux_src VAUX 2
vref_src ref_src  0 0.6
rref     ref_src  REF 1k
vfb_src  fb_src   0 0.6
rfb      fb_src   FB 1k
vtm_src  tm_src   0 0
rtm      tm_src   TM 10k

* bias from its own cell
xbias VAUX 0 VBP pr_bias

* hold the tail at its level in regulation and read the boost through vtail
* The main pair's tail sits 1.5 to 1.9 V over the corners and loads.
xboost VAUX 0 REF FB VBP TM TAIL pr_boost
vtail  TAIL 0 1.7

.control
set num_threads=1

* read the boost in normal mode at FB levels of regulation and above
* Vectors made before the first analysis sit in the constant plot, so they outlive each op.
* FB at REF - 10 mV covers the trim residual and the amplifier's systematic offset.
let fb_levels = vector(4)
let fb_levels[0] = 0.59
let fb_levels[1] = 0.6
let fb_levels[2] = 0.65
let fb_levels[3] = 0.9
let boost_na = vector(4)
let boost_reg_na = vector(1)
let boost_start_ua = vector(1)
let boost_trim_na = vector(1)
let index = 0
while index < 4
  let level = fb_levels[index]
  alter vfb_src dc = level
  op
  let boost_na[index] = i(vtail) * 1e9
  let index = index + 1
end
print fb_levels boost_na
let boost_reg_na[0] = vecmax(abs(boost_na))

* read it with FB at 0 V, as just after release, in normal mode and in trim
alter vfb_src dc = 0
op
let boost_start_ua[0] = i(vtail) * 1e6
let vaux_level = v(VAUX)
alter vtm_src dc = vaux_level
op
let boost_trim_na[0] = abs(i(vtail)) * 1e9
print boost_reg_na boost_start_ua boost_trim_na
.endc
.end
