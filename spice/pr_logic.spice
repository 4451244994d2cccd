* PufferRail trim logic

.subckt pr_logic VIN VSS EN CLK PGOOD CMP READY TRIM_MODE EQ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* sense the inputs against VSS
ainputs [%vd(EN VSS) %vd(PGOOD VSS) %vd(CLK VSS) %vd(CMP VSS)]
+ [en_bit pgood_bit clk_bit cmp_bit] logic_in
* Levels between the thresholds read as unknown, which the two-state shim ignores,
* so the band between them acts as hysteresis.
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}

* run trim_sar through Verilator
* Signoff writes the project root for $ROOT, and a hand run needs a copy with the
* path filled in. The Verilator shim keeps its output state in static memory, so a
* deck must hold one pr_logic instance only.
asar [en_bit pgood_bit clk_bit cmp_bit]
+ [ready_bit trim_mode_bit eq_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit] trim_logic
.model trim_logic d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"

* drive flop outputs onto the gate inputs
* Edges are those of a dfrtp_1 into a few fF at the slow corner.
aoutputs [ready_bit trim_mode_bit eq_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit]
+ [%vd(ready_level VSS) %vd(trim_mode_level VSS) %vd(eq_level VSS) %vd(trim4_level VSS)
+ %vd(trim3_level VSS) %vd(trim2_level VSS) %vd(trim1_level VSS) %vd(trim0_level VSS)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=60p t_fall=60p

* buffer every output
xready     VIN VSS ready_level     READY     pr_drv
xtrim_mode VIN VSS trim_mode_level TRIM_MODE pr_drv
xeq        VIN VSS eq_level        EQ        pr_drv
xtrim4     VIN VSS trim4_level     TRIM4     pr_drv
xtrim3     VIN VSS trim3_level     TRIM3     pr_drv
xtrim2     VIN VSS trim2_level     TRIM2     pr_drv
xtrim1     VIN VSS trim1_level     TRIM1     pr_drv
xtrim0     VIN VSS trim0_level     TRIM0     pr_drv

.ends pr_logic
