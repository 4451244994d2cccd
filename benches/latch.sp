pr_latch decision at 1 mV

.param vcm=0.5 vd=1m
.option method=gear

* supplies
vvin VIN 0 {vdd}
vvaux VAUX 0 {vaux}

* clock and trim mode through their drivers
vclk clk_drive 0 PULSE({vaux} 0 3u 15n 15n 5u 10u)
rclk clk_drive CLKA 1k
vtm tm_drive 0 PWL(0 0 1u 0 1.015u {vaux})
rtm tm_drive TM 1k

* inputs, +1 mV for the first evaluation and -1 mV for the second
vinp inp_drive 0 PWL(0 {vcm+vd/2} 10u {vcm+vd/2} 10.01u {vcm-vd/2})
vinn inn_drive 0 PWL(0 {vcm-vd/2} 10u {vcm-vd/2} 10.01u {vcm+vd/2})
rinp inp_drive INP 100k
rinn inn_drive INN 100k
cinp INP 0 0.3p
cinn INN 0 0.3p

xlatch VIN VAUX 0 INP INN CLKA TM CMP pr_latch
ccmp CMP 0 10f

* Keep the step under the regeneration time constant. Longer steps can hold
* the latch at its metastable point in the simulator.
.tran 0.1n 18u
.save v(CMP) v(CLKA) v(INP) v(INN)

* read the decisions
.meas tran cmp_first find v(CMP) at=7.5u
.meas tran cmp_second find v(CMP) at=17.5u
.meas tran latch_ok param='(cmp_first > 0.5*vdd) * (cmp_second < 0.5*vdd)'

* time CMP keeps its old level after each falling clock edge
.meas tran clk_first when v(CLKA)='0.5*vaux' fall=1
.meas tran clk_second when v(CLKA)='0.5*vaux' fall=2
.meas tran old_first integ par('v(CMP) < 0.5*vdd') from=3u to=8u
.meas tran old_second integ par('v(CMP) > 0.5*vdd') from=13u to=18u
.meas tran t_resolve_ns param='1e9*max(old_first - (clk_first - 3u), old_second - (clk_second - 13u))'

.end
