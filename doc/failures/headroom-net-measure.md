# Amplifier headroom at fast and 50 mA, measured from nets

Once the core is drawn its devices are renumbered, so the headroom bench takes VSD of the FB-side input device as v(TAIL) - v(EA) and finds saturation where the gain from FB to EA, taken from small DC steps, has halved. With the 480/1 follower and the 1.5 mm array this gave 0.194 V at fast and 50 mA, against the 0.2 V of row amp_headroom. The old bench, which read the device's own vdsat, had shown about 0.45 V there.

## Cause

The halved-gain point sits at 0.26 V of VSD at 50 mA and ff 125 C, well above the model's vdsat of about 0.05 V, because the device's output resistance falls gradually. The halved array also needs about 0.1 V more VGS at 50 mA than the 3 mm one, which lifts PG and EA.

## Fix

The follower shrank from 480/1 to 400/1. Its VSG at 370 uA rises by about 20 mV, so EA sits lower for the same PG, and the margin is 0.213 V on the schematic and 0.217 V with the drawn core. The local loop through the replica pays 0.2 dB for it (-6.76 dB at slow, drawn core), still inside the -6 dB limit. A 320/1 follower gave 0.238 V but -6.70 dB before the mirror change.

## Runs

`signoff sim signoff/pufferrail.toml headroom --corner fast` on the schematic (0.194 V) and a plain ngspice copy of that deck at 50 mA with the follower width edited (480, 400, 360 and 320 um gave 0.194, 0.213, 0.224 and 0.238 V). The drawn-core figure comes from `signoff sim signoff/pufferrail.toml headroom --corner tt,slow,fast`.
