# Trim DAC unit longer than the kit's model bins

The first DAC unit was a 0.42/30 nfet_g5v0d10v5, and ngspice stopped with "could not find a valid modelname".

## Cause

The kit bins nfet_g5v0d10v5 only up to L = 20.2 um.

## Fix

The unit is 0.42/20. The load mirror became 60/10 (W/L 6), so the unit stays at 1/286 of the load device and the LSB is unchanged.

## Runs

The error came from `signoff sim signoff/pufferrail.toml loadstep --corner tt` on the schematic.
