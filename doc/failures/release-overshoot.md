# VOUT overshoot when the loop is released

With the compensation capacitor and the follower gate parked on DIO during the trim, the power-up at typical peaked at 1.355 V when the trim released the loop. It then took 35 us to come back within 2 %.

## Cause

DIO at the 4 uA trim tail sits about 0.2 V above the EA level that no load needs. At release the 20 uA pull-up lifts PG to that level within half a microsecond, so VOUT runs ahead of the loop. Once VOUT stops rising the pass current and with it the tail share fall to nanoamperes, so EA can pull back only slowly. The overshoot then drains through the divider's 10 uA.

## Fix

Cc and the follower gate are held at VSS during the trim. At release PG starts one VSG above ground and VOUT rises under the loop, with the tail share following the charging current. The power-up peak is 1.251 V at typical, and the project's row release_peak (powerup.vout_peak_v at most 1.26 V) guards it.

## Runs

Both peaks come from `signoff sim signoff/pufferrail.toml powerup --corner tt` on the schematic, before and after the change. The design's own figures are in the README, from the sign-off run.
