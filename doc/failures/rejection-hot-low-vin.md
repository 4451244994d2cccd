# Rejection from VIN at 125 C with VIN 1.62 V

With the 1.5 mm pass array the rejection from VIN at 10 kHz and 50 mA was 34.7 dB at slow, 37.3 dB at typical and 39.8 dB at fast transistors, each at 125 C with VIN 1.62 V and VAUX 3.0 V (row psrr_10k_hot_low_vin, at least 40 dB). The project's corners never ran VIN 1.62 V hot, because the only corner with that supply is cold, where the same bench gave 45.7 dB.

## Cause

At VIN 1.62 V the array has 0.41 V across it at 50 mA. Its vdsat at ss and 125 C was 0.45 V, so it ran below saturation with a gds of 55 mS against a gm of 94 mS, and the follower passed much of the ripple on VIN to VOUT. The loop gain at 10 kHz did not make up the rest, because at 50 mA the amplifier's tail was held under 3 uA, and the tail sets the pair's transconductance and with it the loop gain at 10 kHz.

## Fix

The array is 1.75 mm wide, which brings its vdsat at ss and 125 C down to 0.41 V and raises gm over gds from 1.7 to 2.2. The tail clamp in pr_mirror is 64/4 (16 times the bias diode), so the tail share reaches about 3 uA at 10 mA and 4.6 uA at 50 mA at typical, against 2.1 and 2.7 uA with the 32/4 clamp (bench ea of signoff/pr_core.toml, which copies the clamp), and the amplifier gains more at 10 kHz. Together they give 41.7 dB at slow, 43.9 dB at typical and 46.0 dB at fast at 125 C with VIN 1.62 V and VAUX 3.0 V.

Each step alone fell short or cost another row:

| change | rejection, ss, 125 C, 1.62 / 3.0 V | local loop at slow (row, at most -6 dB) |
|---|---|---|
| 1.5 mm array (before) | 34.7 dB | -6.76 dB |
| clamp 64/4 alone | 37.7 dB | -6.76 dB |
| clamp 128/4 alone | 39.5 dB | -6.76 dB |
| 2 mm array, 2 um replica | 41.0 dB | -5.40 dB |
| 2.5 mm array, 2.5 um replica | 44.8 dB | -4.76 dB |
| 1.75 mm, 1.75 um replica, clamp 64/4 | 41.6 dB | -6.18 dB, and -5.96 dB at ss, -40 C, VIN 1.98 V, VAUX 3.6 V |
| 1.75 mm, 1.7 um replica, clamp 64/4 (the design) | 41.7 dB | -6.29 dB, and -6.04 dB at the worst cold crossing |

A wider array works in weaker inversion at mid load, so its gm over I rises against the follower's and the local loop through the replica gains. The replica is therefore 1.7 um, 1/1029 of the array, which holds that loop under -6 dB at every cold crossing of the supplies. The tail clamp does not enter the local loop, since that loop is measured with EA held.

The same change moves the other rows of the loop as follows (drawn core):

| row | before | after |
|---|---|---|
| adaptive_loop, slow | -6.76 dB | -6.29 dB |
| phase_margin, fast | 60.8 deg | 61.5 deg |
| undershoot, fast | 137.6 mV | 135.8 mV |
| psrr_100k (stretch), slow | 26.7 dB | 32.2 dB |
| amp_headroom, fast | 0.216 V | 0.264 V |
| ea_gain_low_supply (pr_core) | 34.5 dB | 43.5 dB |

## Runs

The rows come from `signoff sim signoff/pufferrail.toml loadstep psrr stability adaptive --corner tt,slow,fast` and `signoff sim signoff/pr_core.toml ea buf rep mirror --corner tt,slow,fast`, with the six core leaves extracted. The attempts come from copies of those runs' decks with the array, replica and clamp edited in their netlists, the other leaves extracted, run in plain ngspice. The vdsat, gm and gds figures come from an operating point of the psrr deck at the same corner.
