# VOUT peak when 150 mA is removed

The overload testbench removes a 150 mA load in 100 ns, and its row allows VOUT to peak at 1.26 V. The peak is 1.753 V at typical, 1.608 V at slow and 1.737 V at fast, so the row is missed at every corner. VOUT is back within 2 % in 85, 100 (99.7) and 76 us, inside the 100 us row.

## Cause

The sink is the last mirror of the release chain. Its gate diode carries at most the driver's 1.2 mA (the detector's 20 uA, times 10 and 6), so the 1500/0.8 sink, 4.7 times the diode, reaches only about 6 mA. After the load is gone the pass still carries about 150 mA until PG falls by 0.6 V, and the excess charges the 2 nF by about 0.5 V within 100 ns. Raising the chain's current gain to carry 150 mA raises the small-signal gain of the sink loop by the same factor, and that loop already has little phase margin when the pass carries a few milliamperes (window-margin.md).

## Attempts

| attempt | sink drive | peak (tt) | back within 2 % (tt) |
|---|---|---|---|
| 1 | 1500/0.5 sink, 75 times a 20/0.5 gate diode, driver 10:1, 2 uA detector tail | 1.751 V | 79 us |
| 2 | 1500/0.8 sink, 4.7 times a 320/0.8 gate diode, driver 16:1, 4 uA tail | 1.679 V | 85 us |
| 3 | as 2, driver 6:1 (the design) | 1.753 V | 85 us |

## Fix

None yet. Holding 150 mA needs a sink drive whose large-signal current grows much faster than its small-signal gain, for example a second, higher-threshold sink stage that conducts only well above the window, or a clamp on EA from the current limit, which does not exist yet. The row is on the pending list.

## Runs

`signoff sim signoff/pufferrail.toml overload --corner tt` (and slow, fast) on the extracted core with the schematic leaves, for the design, and at typical for attempts 1 and 2, which were revisions of the release path on the way to it.
