# Release detector too slow with a compensated output

To calm the ringing of the follower-driven sink (release-follower-drive.md), 1 pF of MIM was placed on the detector output. The release from 50 to 0.5 mA at typical then peaked at 1.348 V, as high as the 1.350 V of the loadstep run without the release path, and dipped to 1.177 V afterwards.

## Cause

The detector's output current is at most five times its REF-side share of the 1 uA tail, a few microamperes, so 1 pF slews at about 1.5 V/us. The follower and the sink need about 2 V before they conduct, which takes over a microsecond, longer than the whole load edge. By then the follower has already carried the 2 nF to the peak.

## Fix

None kept. A dominant pole on the detector output cannot be both slow enough for the sink loop and fast enough for the release, so the output stage became a current-gain chain with a dead zone (release-current-chain.md).

## Runs

A deck that runs only the release of the loadstep testbench (same load, supplies and controls) at typical on the schematic.
