pr_latch decisions after an opposite one

.param vcm=0.9 vbig=100m vsmall=1m
.option method=gear

* supplies
vvin VIN 0 {vdd}
vvaux VAUX 0 {vaux}

* clock at 100 kHz and trim mode through their drivers
* CLKA falls at 5 us and every 10 us after, so decision k is made at 5 us + k * 10 us.
vclk clk_drive 0 PULSE({vaux} 0 5u 15n 15n 5u 10u)
rclk clk_drive CLKA 1k
vtm tm_drive 0 PWL(0 0 1u 0 1.015u {vaux})
rtm tm_drive TM 1k

* inputs, each new value applied 0.5 us after the decision before it
* Decisions: +100 mV from the reset state, -100 mV, +1 mV, +100 mV, -1 mV.
vea ea_drive 0 PWL(0 {vcm+vbig/2} 5.5u {vcm+vbig/2} 5.51u {vcm-vbig/2} 15.5u {vcm-vbig/2}
+ 15.51u {vcm+vsmall/2} 25.5u {vcm+vsmall/2} 25.51u {vcm+vbig/2} 35.5u {vcm+vbig/2}
+ 35.51u {vcm-vsmall/2})
vdio dio_drive 0 PWL(0 {vcm-vbig/2} 5.5u {vcm-vbig/2} 5.51u {vcm+vbig/2} 15.5u {vcm+vbig/2}
+ 15.51u {vcm-vsmall/2} 25.5u {vcm-vsmall/2} 25.51u {vcm-vbig/2} 35.5u {vcm-vbig/2}
+ 35.51u {vcm+vsmall/2})

* source impedance of the amplifier in trim
* 10 Mohm is its differential output resistance. With the latch's own gate the nodes settle
* with about 1.6 us, so a 101 mV step is within 0.3 mV by the next decision.
rea ea_drive EA 10meg
cea EA 0 100f
rdio dio_drive DIO 10meg
cdio DIO 0 100f

xlatch VIN VAUX 0 EA DIO CLKA TM CMP pr_latch
ccmp CMP 0 5f

.control
save v(CMP) v(EA) v(DIO) v(VIN)
set wrong = 0
set kick = 0
foreach cm 0.5 0.9 1.3
  alterparam vcm = $cm
  reset
  tran 1n 50u

  * read each decision just before the rising edge that the logic samples
  meas tran cmp0 find v(CMP) at=9.8u
  meas tran cmp1 find v(CMP) at=19.8u
  meas tran cmp2 find v(CMP) at=29.8u
  meas tran cmp3 find v(CMP) at=39.8u
  meas tran cmp4 find v(CMP) at=49.8u
  let supply = v(VIN)
  let half = 0.5 * supply[0]
  let miss = (cmp0 lt half) + (cmp1 gt half) + (cmp2 lt half) + (cmp3 lt half) + (cmp4 gt half)
  echo "vcm $cm: wrong decisions $&miss"
  let total = $wrong + miss
  set wrong = "$&total"

  * largest kick of EA against DIO at the two 1 mV decisions
  let vdiff = v(EA) - v(DIO)
  meas tran kick_small_p max vdiff from=25u to=25.5u
  meas tran kick_small_n min vdiff from=45u to=45.5u
  let largest = max(abs(kick_small_p - 1m), abs(kick_small_n + 1m)) * 1000
  if largest gt $kick
    set kick = "$&largest"
  end
end

* report
let wrong_decisions = $wrong
let kick_mv = $kick
print wrong_decisions kick_mv
.endc
.end
