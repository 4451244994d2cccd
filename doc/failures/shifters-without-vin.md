# VAUX current with VIN absent

In the VAUX-first power-up (bench vauxfirst, VIN held at 0 V for 300 us) VAUX drew 317 uA at typical before VIN came up.

## Cause

Each VIN-to-VAUX level shifter drew about 45 uA. With VIN at 0 V neither input transistor of its cross-coupled latch conducts, so both latch nodes float up to about VAUX less a PMOS threshold, and the output inverter then conducts from VAUX to VSS. Only the trim-mode shifter was forced by GOODB, and it drew nothing.

## Fix

Every shifter now takes GOODB on its force input (spice/pr_reg.spice), so while power is not good each latch is held in one state and its outputs are static. The trim code and clock that the core sees are then fixed while power is not good, and the trim mode is forced as before. VAUX draws 25 uA at typical and 37 uA at fast with VIN absent, which is the bias, power-good and the fixed pull-up into the clamped gate.

## Runs

`signoff sim signoff/pufferrail.toml vauxfirst --corner tt` on the schematic before the fix (317 uA) and `--corner tt,slow,fast` after it. The per-device currents come from a plain ngspice operating point of that deck at 100 us.
