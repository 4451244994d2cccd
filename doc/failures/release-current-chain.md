# Release detector and sink as a current-gain chain

After the follower drive rang (release-follower-drive.md) and the compensated detector was too slow (release-detector-slew.md), the detector output Y became a diode node, and its current is copied into the sink gate through an NMOS and a PMOS mirror. The sink gate is itself a diode node, so the sink is the last mirror of the chain and its current follows the detector's excess current. The chain needed the changes below before it held together.

## Attempts

| attempt | change | release peak | lowest VOUT after | sink loop |
|---|---|---|---|---|
| 1 | mirrors of 2/1 and 2/4, 75:1 sink, EA pulled from Y | 1.262 V | 1.109 V | rings |
| 2 | detector mirrors lengthened to L = 8, a 0.5 uA bleed against the sink driver | 1.291 V | 1.111 V | rings |
| 3 | 100 kohm on the sink gate, 2 uA tail, EA pulled from the sink gate | 1.282 V | 1.092 V | rings |
| 4 | 4 uA tail, detector mirrors at L = 4, EA pulled from Y, tap-side pull-down on the sink gate | 1.260 V | 1.172 V | -42 degrees |
| 5 | as 4, sink driver cut to 2:1 | 1.265 V | 1.046 V | 23 degrees |
| 6 | as 5, 1:1, EA pulled in step with the sink current | 1.295 V | 1.187 V | 58 degrees |
| 7 | gate diode 320/0.8 (sink 4.7:1), driver 16:1, trip 1.236 V | 1.256 V | 1.163 V | 70 degrees |
| 8 | as 7, driver 6:1 | 1.269 V | 1.167 V | see window-margin.md |

The release peak and the lowest VOUT are for 50 to 0.5 mA in 1 us at typical, from 1.197 V before the release. The sink loop column is the phase margin of the window testbench at typical, in its first form, with loads of 0.5 and 5 mA and PG held at 2.2 V.

## Cause

In attempt 1 the detector output rested at 0.36 V inside the window. Drain-induced barrier lowering in the short weak-inversion mirrors moved their ratio by a factor of about two, so the stage balanced 24 mV below its trip and the chain held the sink gate at 0.53 V in regulation. A diode-connected gate also discharges only logarithmically once its current stops, and 10 us after a release the sink gate still sat at 0.44 V (attempt 2).

The sink loop is the harder part. Its gain from VOUT to sink current is several siemens while the sink gate's diode carries only 1/75 of the sink current, so the gate pole of 3 pF fell below the loop's crossover of about 9 MHz. Widening the gate diode raises that pole at the same sink current, and cutting the driver ratio lowers the crossover. Pulling EA from Y starts PG down early, but Y turns off 200 to 300 ns after VOUT is back inside the window, so EA overshoots and VOUT falls to 1.05 to 1.11 V. Pulling EA from the sink gate ties the pull-down to the pass's excess current, which falls to zero as PG arrives.

## Fix

Attempt 8 is the design, with the driver cut from 16 to 6 times for the margin of the sink loop at the fast corner (window-margin.md). A 0.5 uA bleed keeps the sink driver off until Y carries 50 nA, a copy of the tap-side current empties the sink gate as soon as VOUT re-enters the window, and 100 kohm finishes the discharge. The remaining low point after the release comes from the main amplifier, which integrates the 40 to 60 mV excess during the edge and then recovers slowly with its small tail at 0.5 mA. The sign-off figures are in the design's runs below.

## Runs

The attempts come from a deck that runs only the release of the loadstep testbench (50 mA held for 15 us, then 0.5 mA in 1 us) and from the window testbench, at typical on the schematic, run while designing and not kept.
