# Release overshoot and the low point after it

The release path holds a 50 to 0.5 mA release in 1 us to an overshoot of 72 mV at typical, 71 mV at slow and 74 mV at fast, against the project's 60 mV, where it was 151 to 176 mV without it. The lowest VOUT in the 2 us after the edge is 1.167 V at typical, 1.178 V at slow and 1.147 V at fast, against 1.176 V, so that row is met only at slow.

## Cause

The overshoot is mostly made before the path acts. VOUT crosses the 1.236 V trip about 150 ns into the edge and then climbs at about 100 mV/us while the detector's pair moves out of its linear range, which takes 10 to 15 mV at VOUT, and while the chain charges the sink gate. The margin of the sink loop limits the gain that can shorten this (window-margin.md).

The low point after the release comes from the main loop. For the whole edge VOUT sits 40 to 70 mV above 1.2 V, so the amplifier integrates that error on Cc as well as the pull-down from the release path. When the sink lets go, PG is 30 to 50 mV below its level for 0.5 mA, and the amplifier's tail at 0.5 mA is so small that EA climbs back only over several microseconds. At fast the tail share is smallest and the dip deepest.

## Attempts

The attempts on the detector and the sink are in release-follower-drive.md, release-detector-slew.md, release-current-chain.md and window-margin.md, with the peak and the low point of each. None met both rows at typical. The one that came closest (4 uA tail, driver 16:1, trip 1.236 V) gave 59 mV and 1.163 V at typical, 66 mV at slow and 56 mV with 1.145 V at fast, and lost its sink loop margin at fast (6.6 degrees).

## Fix

None yet, and both rows are on the pending list. Two directions are open. A detector with more gain ahead of its current stage (a resistively loaded preamplifier) would cut the onset without more gain in the sink loop. The windup of the main amplifier could be limited by letting the release path's pull-down stop at a level that accounts for the charge that the amplifier adds, or by clamping EA's excursion below its no-load level.

## Runs

The design's figures come from `signoff sim signoff/pufferrail.toml loadstep --corner tt` (and slow, fast), on the extracted core with the schematic leaves. The closest attempt's figures come from the same testbench, run on that revision.
