* PufferRail top

.include pr_reg.spice
.include pr_logic.spice

.subckt pufferrail VIN VAUX VSS VOUT REF CLK EN READY
xreg   VIN VAUX VSS VOUT VOUT REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
xlogic VIN VSS EN CLK PGOOD CMP READY TRIM_MODE EQ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pr_logic
.ends pufferrail
