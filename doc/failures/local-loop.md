# Gain of the local loop through the replica

The adaptive bench breaks the loop from PG through the replica, the mirror and the buffer pull-up back to PG, with the main loop closed, and reports its largest gain over 0 to 50 mA. The limit is -6 dB.

## Attempts

| attempt | change | largest gain (tt unless named) | load step (tt unless named) |
|---|---|---|---|
| 1 | four mirror units into PG, 40/1 follower | +0.45 dB | 110 mV |
| 2 | as 1, with 100 kohm and 1 pF filtering the mirror gate of the buffer share | -4.6 dB | 154 mV |
| 3 | as 1, with a 160/1 follower and no filter | -4.1 dB | 110 mV |
| 4 | as 3, measured with EA held (the loop as defined) | -5.0 dB | 110 mV |
| 5 | 320/1 follower, EA held | -6.3 dB (slow -5.9) | 110 mV |
| 6 | 480/1 follower, EA held | slow -6.3, fast -7.1 | slow 88, fast 146 mV |
| 7 | 3 mm array, 30 uA fixed pull-up | slow -7.2 | fast 149 mV |
| 8 | 2 mm array, six share units | slow -6.5 | fast 131 mV |
| 9 | 1.5 mm array, seven share units, Cc 4.4 pF | slow -7.14, fast -8.0 | slow 102, fast 134 mV |
| 10 | as 9, with the mirror diode's drain held near PG by a cascode and a 400/1 follower | slow -6.76, fast -7.89 (drawn core) | slow 102, fast 138 mV (drawn core) |

Six mirror units rang through this loop in the load step and dipped 247 mV, with a 10 mm array.

## Cause

Above the output pole VOUT no longer follows PG, so the replica's gate drive is the whole PG swing. The loop gain there is the buffer share times the array's gm over the buffer's gm, which tends to (gm/I of the array) over (gm/I of the buffer) once the share carries most of the buffer current. It approaches 0 dB near 30 MHz at 50 mA. The 160/1 follower keeps its gm/I high and gains about 4.5 dB. The filter buys nothing more, because the remaining peak lies at 1 to 10 MHz, and it slows the share that the load step needs.

The first three attempts measured the return ratio of the replica with everything in place. Its largest value (about -4 dB) sat at light load near the main loop's crossover, where the replica current also reaches EA through the tail share and the main loop. The bench now holds EA with a large capacitor for the small signal, so that only the path through the buffer pull-up returns to PG, which is the loop that the row names. It still prints the return ratio with everything in place as return_ratio_max_db (-4.0 to -4.9 dB), and that loop is not a row. Three mirror units met neither figure and dipped 155 mV at the fast corner.

## Fix

Attempt 10 is in the design. The halved array works in stronger inversion at the loads where the loop peaks (5 to 20 mA), so its gm over I falls against the follower's, and the loop gains less for the same share. That room paid for seven share units instead of four, which is what brings the fast load step from 146 to about 135 mV. The array's smaller gate also lowers PG's capacitance from 4.4-5.5 to 2.3-3.4 pF. The cascode in the mirror (doc/failures/mirror-share-headroom.md) and the smaller follower (doc/failures/headroom-net-measure.md) each cost a little of the loop margin. A wider fixed pull-up helps little at 10 mA and costs quiescent current. The local loop stays inside the -6 dB limit at every corner, but short of the -7 dB that would leave room for more layout.

The halved array has one more cost: the rejection from VIN at 100 kHz and 50 mA (a stretch row) falls from 37 to 27 dB at slow, because the array sits closer to triode with only 0.42 V across it.

## Runs

Attempts 7 to 9 come from plain ngspice copies of the sign-off adaptive and loadstep decks with the sizes edited, on the schematic, and attempt 9 again from `signoff sim` at every corner. Attempt 10 comes from `signoff sim signoff/pufferrail.toml adaptive loadstep --corner tt,slow,fast` with the six core leaves extracted. Attempts 1 to 5 come from `signoff sim signoff/pufferrail.toml adaptive` and `loadstep` at the named corners on the schematic. Attempt 6 and the return ratio come from the sign-off run on the schematic.
