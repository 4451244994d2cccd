# Amplifier ceiling at ff, 125 C, VIN 1.62 V and VAUX 3.0 V

At the crossing of fast, hot transistors with the lowest supplies the amplifier's gain at 50 mA fell to 34.5 dB with the 1.5 mm pass array (row ea_gain_low_supply, at least 44 dB), and the FB-side input device had only 0.067 V beyond saturation (row amp_headroom_low_supply, at least 0.2 V). At the fast corner itself, with VIN 1.98 V and VAUX 3.6 V, the same figures were 46.4 dB and 0.217 V. The 1.75 mm array (doc/failures/rejection-hot-low-vin.md) lowers PG at 50 mA and brings the crossing to 43.5 dB and 0.114 V, still short of both rows, which stand on signoff/pending. The attempts below were made with the 1.5 mm array.

## Cause

The input pair's n-well is on VAUX, and the body effect lifts the tail node and with it the ceiling on EA. At VAUX 3.0 V the tail node at 50 mA sits 0.11 V lower (1.78 V against 1.89 V in bench ea). The low VIN also leaves the pass array with 0.42 V across it, so PG has to rise 0.08 V higher for 50 mA (2.517 V against 2.436 V), and EA with it. The FB-side device then has 0.28 V across it (v(TAIL) - v(EA), bench headroom), while its gain halves at 0.21 to 0.25 V. The margin must grow by about 0.14 V, either by a higher tail node at the same saturation voltage or by a lower EA for the same PG.

## Attempts

| attempt | change | margin at 50 mA | gain | cost |
|---|---|---|---|---|
| 1a | input pair 50/6 (fingers 5/6) | 0.068 V | 43.1 dB | the tail rises 36 mV, but so does the saturation voltage |
| 1b | input pair 100/12 (fingers 10/12) | 0.072 V | 44.4 dB | as 1a |
| 2 | follower 140/1 | 0.30 V of VSD in bench ea | 45.5 dB | local loop through the replica -4.74 dB at slow (row adaptive_loop, at most -6 dB) |
| 3a | follower 400/1 in a well held one diode drop above PG, at most VAUX | 0.159 V | 46.4 dB | undershoot 153.9 mV at fast (row undershoot, at most 150 mV) |
| 3b | as 3a with a 200/1 follower | 0.239 V | 46.0 dB | undershoot 146.9 mV with 0.1 pF on the well and 150.2 mV with 0.3 pF, against 137.6 mV |

A smaller W/L of the input pair only moves it towards strong inversion, so its VSG and its saturation voltage rise together and the margin stays. Only a higher threshold (the body effect, already at VAUX) or a lower EA helps. A lower EA needs more VSG in the gate follower. A narrower follower gives it, but the PG node's impedance rises with it, and the local loop through the replica, mirror and buffer share gains 2 dB. A body effect on the follower gives it at every load, and its body transconductance even lowers the local loop (-8.8 dB at slow in 3a). At 50 mA, though, the well can rise only to VAUX, 0.48 V above PG, and during the 0.5 to 50 mA step the follower's well must follow PG up by 0.4 V, which slows the gate and costs 10 to 16 mV of undershoot at fast. The fast undershoot already has only 12 mV of room, and the crossing with high passives has 3 mV, so 3b is not used.

## Remaining options

The ceiling can be lifted by a folded-cascode output, so that the input pair's drain no longer sits at EA, or PG can be lowered further at full load by a wider pass array. A folded cascode changes the amplifier and needs a new stability and undershoot budget, and an array wider than 1.75 mm pushes the local loop through the replica past -6 dB.

## Runs

- Before: `signoff sim signoff/pr_core.toml ea --corner fast` with the row ea_gain_low_supply (drawn core), and `signoff sim signoff/pufferrail.toml headroom --corner fast --at vdd=1.62 --at vaux=3.0` (drawn core, pr_boost from its schematic).
- Attempts 1a, 1b, 3a and 3b: the same headroom command on copies of signoff/pufferrail.toml that point pr_ea or pr_buf at an edited copy of its schematic netlist, the other leaves extracted. Attempt 2: `signoff sim` of review/review.toml's ea bench at fast_low_supply on such a copy. Adaptive at slow and loadstep at fast ran on the same copies. In 3a and 3b the well is biased by a 0.42/8 PMOS diode from the well to PG and an 8/4 PMOS source on VBP, with the named capacitance standing in for the well's own. None of the changes was drawn.
