PufferRail bias start-up and power good
* Models, temperature, vdd, vaux and the cells come from the sign-off header.

.param tstart=2u
.param tramp=1u
.param thold=200u
.csparam tstart={tstart}
.csparam tramp={tramp}
.csparam thold={thold}

* supplies
Vaux_src vaux_src 0 PWL(0 0 {tstart} 0 {tstart+tramp} {vaux} {tstart+tramp+thold} {vaux} {tstart+2*tramp+thold} 0)
Raux vaux_src vaux 10
Vin_src vin_src 0 {vdd}
Rin vin_src vin 10

* cells under test, each VAUX pin through its own ammeter
Vaux_bias vaux vaux_bias 0
Xbias vaux_bias 0 vbp pr_bias
Vaux_pgood vaux vaux_pgood 0
Xpgood vin vaux_pgood 0 vbp good goodb pgood pr_pgood

* bias current sense, one 4/4 copy into an NMOS diode
Xsense sense vbp vaux vaux sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
Vsense sense sense_diode 0
Xsense_diode sense_diode sense_diode 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* The other blocks copy VBP with about 240 um of 4 um long PMOS (pull-up, clamp, tails),
* which loads VBP with a few pF.
Xcopies 0 vbp vaux vaux sky130_fd_pr__pfet_g5v0d10v5 W=240 L=4 nf=24
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* switch gates on the power-good outputs
Cgood good 0 0.2p
Cgoodb goodb 0 0.2p
Cpgood pgood 0 50f

.save v(vaux) v(good) i(vsense) i(vaux_bias) i(vaux_pgood) i(vin_src)

.control
set num_threads=1

* fast ramp
echo "bias: VAUX ramp of 1 us"
tran 20n 300u 0 50n
let t_down = tstart + tramp + thold
let t_end = t_down - 2u
meas tran vaux_end_fast find v(vaux) at=$&t_end
meas tran ibias_end_fast find i(vsense) at=$&t_end
let before_down = time lt t_down
let vaux_out = (abs(v(vaux) / vaux_end_fast - 1) gt 0.05) * before_down
let ibias_out = (abs(i(vsense) / ibias_end_fast - 1) gt 0.05) * before_down
let settle = vecmax(ibias_out * time) - vecmax(vaux_out * time)
* A bias that ends below 0.1 uA never started, and counts as the whole run.
let t_start_fast_us = 1e6 * settle * (settle gt 0) + 0
if ibias_end_fast < 0.1u
  let t_start_fast_us = 1e6 * t_down
end
* GOOD counts as high above half of VAUX, once VAUX has passed 1 V, so that a glitch
* while VAUX ramps shows as an early edge. Samples with GOOD low are pushed 1 s out.
let good_high = (v(good) gt 0.5 * v(vaux)) * (v(vaux) gt 1)
let t_good_up_fast_us = 1e6 * (vecmin(time + (1 - good_high) * 1) - tstart)
let t_good_down_fast_us = 1e6 * (vecmax(good_high * time) - t_down)
let ibias_fast_ua = 1e6 * ibias_end_fast
print t_start_fast_us ibias_fast_ua t_good_up_fast_us t_good_down_fast_us
set fast_start = "$&t_start_fast_us"

* slow ramp
echo "bias: VAUX ramp of 1 ms"
alterparam tramp=1m
alterparam thold=300u
reset
tran 1u 2.4m 0 2u
let t_down = tstart + tramp + thold
let t_end = t_down - 2u
meas tran vaux_end_slow find v(vaux) at=$&t_end
meas tran ibias_end_slow find i(vsense) at=$&t_end
meas tran iaux_bias_slow find i(vaux_bias) at=$&t_end
meas tran iaux_pgood_slow find i(vaux_pgood) at=$&t_end
meas tran iin_slow find i(vin_src) at=$&t_end
let before_down = time lt t_down
let vaux_out = (abs(v(vaux) / vaux_end_slow - 1) gt 0.05) * before_down
let ibias_out = (abs(i(vsense) / ibias_end_slow - 1) gt 0.05) * before_down
let settle = vecmax(ibias_out * time) - vecmax(vaux_out * time)
let t_start_slow_us = 1e6 * settle * (settle gt 0) + 0
if ibias_end_slow < 0.1u
  let t_start_slow_us = 1e6 * t_down
end
let good_high = (v(good) gt 0.5 * v(vaux)) * (v(vaux) gt 1)
let t_good_up_slow_us = 1e6 * (vecmin(time + (1 - good_high) * 1) - tstart)
let t_good_down_slow_us = 1e6 * (vecmax(good_high * time) - t_down)
* Read the thresholds as the lowest VAUX with GOOD high, before and after the fall.
let vaux_good_up = vecmin(v(vaux) + (1 - good_high * before_down) * 100)
let vaux_good_down = vecmin(v(vaux) + (1 - good_high) * 100)
let ibias_slow_ua = 1e6 * ibias_end_slow
let iq_bias_ua = 1e6 * iaux_bias_slow
let iq_pgood_ua = 1e6 * (iaux_pgood_slow - iin_slow)
print t_start_slow_us ibias_slow_ua t_good_up_slow_us t_good_down_slow_us
print vaux_good_up vaux_good_down iq_bias_ua iq_pgood_ua

* worst of the two ramps
let t_start_us = $fast_start
if t_start_slow_us > t_start_us
  let t_start_us = t_start_slow_us
end
print t_start_us
.endc

.end
