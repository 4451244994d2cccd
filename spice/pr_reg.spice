* PufferRail regulator without its logic

.include pr_core.spice

.subckt pr_ctl VIN VAUX VSS CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ PGOOD VBP TM TMB EQA CLKA
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 GOODB

* bias and power-good
xbias  VAUX VSS VBP pr_bias
xpgood VIN VAUX VSS VBP GOOD GOODB PGOOD pr_pgood

* shift the controls to VAUX
* Every shifter is forced high while power is not good, the trim mode with them. With VIN
* absent an unforced latch floats near VAUX less a threshold, and its output stage then
* draws about 45 uA from VAUX.
xls4    VIN VAUX VSS TRIM4     GOODB T4   TB4   pr_ls
xls3    VIN VAUX VSS TRIM3     GOODB T3   TB3   pr_ls
xls2    VIN VAUX VSS TRIM2     GOODB T2   TB2   pr_ls
xls1    VIN VAUX VSS TRIM1     GOODB T1   TB1   pr_ls
xls0    VIN VAUX VSS TRIM0     GOODB T0   TB0   pr_ls
xlsmode VIN VAUX VSS TRIM_MODE GOODB TM   TMB   pr_ls
xlseq   VIN VAUX VSS EQ        GOODB EQA  EQAB  pr_ls
xlsclk  VIN VAUX VSS LCLK      GOODB CLKA CLKAB pr_ls

* hold the trim latch in reset while EA and DIO are shorted, and outside trim
* Its reset edge then always falls inside the short, and only the evaluation edge lands on a trial.
* In regulation neither the clock's shifter nor the latch switches, so CLK does not reach VOUT.
xclkgate VIN VSS CLK EQ TRIM_MODE LCLK pr_clkgate

.ends pr_ctl

.subckt pr_reg VIN VAUX VSS VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TRIM_MODE EQ CMP PGOOD

* bias, power-good and level shifters
xctl VIN VAUX VSS CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ PGOOD VBP TM TMB EQA CLKA
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 GOODB pr_ctl

* core, pass array and divider
xcore VIN VAUX VSS VOUT REF FB VBP TM TMB EQA CLKA
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 PGC PG CMP pr_core
xpass VIN PG VOUT pr_pass
xdiv  VSENSE FB VSS pr_div

* discharge VOUT while power is not good
xdis  VOUT GOODB VSS pr_discharge

* estimate the gate bus
* The array's own gate capacitance is in its model, so only the bus is added here.
rbus  PGC PG 20
cbusc PGC VSS 0.5p
cbusp PG  VSS 0.5p
cwire_fb FB VSS 50f

.ends pr_reg
