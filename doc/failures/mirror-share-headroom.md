# Mirror buffer share at the slow corner

The mirror bench draws 1, 10 and 50 uA out of RD, holds PG at the pass gate level of the matching load (1, 10 and 50 mA with VOUT at 1.2 V, found on pr_pass at the same corner) and moves EA until the gate buffer carries its pull-up and the share, as in the regulator. The buffer share must stay within 10 % of seven times the replica current. With the diode drain on RD, the extracted pr_mirror missed the row at the slow corner.

| corner | PG at 1, 10, 50 mA | error at 1, 10, 50 uA | largest |
|---|---|---|---|
| tt | 2.02, 2.19, 2.52 V | +2.5, -0.8, -6.6 % | 6.6 % |
| slow | 2.16, 2.30, 2.59 V | -4.0, -6.1, -14.8 % | 14.8 % |
| fast | 1.84, 2.06, 2.44 V | +9.1, +4.2, -1.5 % | 9.1 % |

## Cause

The units are 10/1. At the slow corner VAUX is 3.0 V and the gate level at 50 mA is 2.59 V, so each buffer unit has 0.41 V across it while the diode has 1.58 V. The units leave saturation. At the fast corner the opposite holds at 1 uA: 1.76 V across the units against 0.81 V across the diode, and drain-induced barrier lowering in weak inversion adds 9 %. With PU held at the diode's own level the share is exact to 0.01 %, so the whole error comes from the drain voltage.

Longer units cure the drain dependence but load RD. The following sizes were tried on the schematic, with PU held at the levels above.

| unit | slow, largest | fast, largest |
|---|---|---|
| 10/1 | 14.8 % | 9.6 % |
| 20/1 | 12.2 % | 10.9 % |
| 20/2 | 6.9 % | 11.7 % |
| 40/4 | 4.6 % | 2.8 % |

With every mirror device at 20/2 the fast undershoot rose from 133.6 to 151 mV, at 30/3 to 172 mV and at 40/4 to 190 mV, because the gate charge on RD slows the buffer share at the start of the step.

## Fix

The diode's drain is moved off RD onto its own node X, and a cascode MC (10/0.5, gate on EA, own n-well on X) joins X to RD. MC is a small copy of the gate follower, so X sits one follower VSG above EA, within 0.1 V of PG. The diode then sees the units' own VSD wherever PG lies above RD, which covers every load at the slow corner and the heavy loads at the others. At light load at the fast corner PG lies below RD, so MC runs in triode, X equals RD, and the +9.1 % at 1 uA remains. The units keep 10/1, so RD carries no more gate than before. MC's gate couples the falling RD into EA during the load step, which is why MC is no wider: at 70/1 the fast undershoot was 148 mV, at 20/0.5 135.9 mV and at 10/0.5 134.7 mV.

| corner | schematic, largest | extracted, largest |
|---|---|---|
| tt | 2.56 % | 2.56 % |
| slow | 3.66 % | 3.47 % |
| fast | 9.13 % | 9.13 % |

The regulator figures on the schematic with the drain matching in place are below. The tail share is unchanged (2.77 to 2.82 uA at 50 uA, clamped).

| row | tt | slow | fast | before |
|---|---|---|---|---|
| undershoot | | | 134.7 mV | 133.6 mV |
| local loop gain | -7.48 dB | -6.90 dB | -8.03 dB | -7.14 dB at slow |
| phase margin | | | 59.5 deg | 59.3 deg |
| release peak | | | 1.2464 V | 1.248 V |

## Remaining limit

The local loop at the slow corner misses its -7 dB design target by 0.1 dB (the row's limit is -6 dB). Its largest gain lies at 5 mA and 14 MHz. The old share there was 5 % low because the diode had 1.3 V across it and the units 0.75 V, and the exact share raises the peak from 0.439 to 0.452. The undershoot at the fast corner and the local loop at the slow corner both follow the share's gain at a few MHz. A 20 kohm resistor between RD and the unit gates brought the local loop to -7.24 dB but the undershoot to 139.5 mV (50 kohm: -7.86 dB, 146.5 mV), and a 6 % larger buffer pull-up (MPU 180/4) gave -7.18 dB and 139.0 mV. None of these meets both targets, so the resistor and the larger pull-up are not used.

## Runs

The first table comes from `signoff sim signoff/pr_core.toml mirror` on the extracted pr_mirror with the diode drain on RD, at each corner. Every other figure comes from `signoff sim` on copies of signoff/pr_core.toml and signoff/pufferrail.toml that point at the changed pr_mirror (and, for the resistor and pull-up cases, at a changed netlist copy): the mirror bench at tt, slow and fast (`--schematic`, and extracted with pr_buf extracted too), loadstep and stability at fast, adaptive at all three corners, and powerup at fast with `--samples 0`. The size table comes from a copy of the bench with the mirror replaced by a diode and a 7-unit share of the named size. The resistor and pull-up cases ran adaptive at slow through a copy of the bench that sweeps 1, 5, 20 and 50 mA.
