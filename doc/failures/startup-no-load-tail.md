# Slow climb after release at no load

At the slow corner the power-up took 369 us from enable to VOUT within 2 % (limit 400 us), and VOUT read 1.2217 V at the end of the no-load plateau, a DC error of 1.81 % (limit 2 %). Both came from the release of the loop at no load.

## Cause

The trim holds Cc and the follower gate at VSS (doc/failures/release-overshoot.md), so EA starts from zero at release. At no load the amplifier's tail is the 5 nA fixed source and the 10 nA replica share, so EA climbs at a few mV/us. VOUT jumped to 0.52 V at release (165 us) and then rose at 1.6 to 4 mV/us, reaching 1.2 V only at 400 us. The share grows with the charging current, so the loop was still running fast when FB reached REF, and VOUT overshot to 1.2234 V at 433 us. From there the 15 nA tail pulls it back with a time constant of about 50 us, so the load staircase read the no-load point on the overshoot. The true DC level at slow is 1.1985 V (the 1 mA point).

Raising the fixed tail is no cure, because it sets the no-load crossover, and the phase margin at no load is the least of the sweep (doc/failures/no-load-phase-margin.md).

## Fix

A start-up boost (pr_boost) adds current to the amplifier tail only while FB is well below REF. A PMOS pair on its own 0.25 uA tail compares FB with REF, with the REF side four units wide and the FB side one. The REF side's current is mirrored out of the FB side's drain node, and only the excess, which flows where FB lies more than n VT ln 4 (40 to 60 mV) below REF, is mirrored into TAIL. In regulation, and whenever FB is above that point, the excess node sits at VSS and the boost carries nothing. A PMOS switch on TM turns the pair's tail off in trim, when FB is near 0 V. Because the boost enters at the tail, the main pair steers it, so it fades as FB approaches REF, and the last 80 to 120 mV of VOUT are met by the main pair alone, with the no-load loop unchanged.

## Runs

The figures below come from `signoff sim signoff/pufferrail.toml powerup --corner C --samples N`, with the six core leaves extracted and pr_boost from its schematic.

| corner | startup before | startup after | DC error before | DC error after | release peak before | release peak after |
|---|---|---|---|---|---|---|
| tt, nominal | 311 us | 174.7 us | 0.44 % | 0.35 % | 1.231 V | 1.198 V |
| slow, nominal | 369.2 us | 203.7 us | 1.81 % | 0.25 % | 1.2234 V | 1.1994 V |
| slow, 2 samples | | 191.2 to 202.4 us | | 0.18 to 0.31 % | | 1.1989 to 1.1999 V |
| fast, nominal | 241.2 us | 149.7 us | 0.43 % | 0.43 % | 1.2427 V | 1.1982 V |
| fast, 2 samples | | 145.9 to 149.8 us | | 0.35 to 0.52 % | | 1.1977 to 1.2009 V |

The tt figures before the change are those of the README (the sign-off run). The slow and fast figures before come from the same command on the previous revision with `--samples 0`.

The boost carries nothing in regulation (row boost_regulation, at most 0.024 nA at every corner, bench boost), so the loop's own rows are unchanged. With the boost in place, `signoff sim signoff/pufferrail.toml stability adaptive psrr headroom loadstep --corner tt,slow,fast --samples 0` (drawn core, pr_boost schematic) gives:

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| phase_margin | 64.59 deg | 68.09 deg | 60.84 deg | at least 45 deg |
| undershoot | 106.2 mV | 101.8 mV | 137.6 mV | at most 150 mV |
| psrr_10k | 52.90 dB | 45.74 dB | 55.46 dB | at least 40 dB |
| adaptive_loop | -7.32 dB | -6.76 dB | -7.89 dB | at most -6 dB |
| amp_headroom | 0.449 V | 0.586 V | 0.217 V | at least 0.2 V |

These match the sign-off figures before the boost to the last digit given in the datasheet. `signoff sim signoff/pufferrail.toml trim --corner slow,fast --samples 0` finds a code one above the best at slow and the best at fast, and the no-load quiescent current at tt is 31.4 uA (limit 50 uA).

The other power-up rows gain from the boost at slow (`signoff sim signoff/pufferrail.toml BENCH --corner slow`, drawn core): the VAUX-first return is 206.7 us (bench vauxfirst, 360 us before), the return after a VIN dip at no load with 1 us edges is 204.2 us (bench dips at that point alone, against 362 us for the worst of the four points before), and the search with VAUX ramped late finds code 16 (bench latevaux).
