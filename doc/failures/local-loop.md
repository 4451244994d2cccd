# Gain of the local loop through the replica

The adaptive bench breaks the loop from PG through the replica, the mirror and the buffer pull-up back to PG, with the main loop closed, and reports its largest gain over 0 to 50 mA. The limit is -6 dB.

## Attempts

| attempt | change | largest gain (tt) | load step (tt) |
|---|---|---|---|
| 1 | four mirror units into PG, 40/1 follower | +0.45 dB | 110 mV |
| 2 | as 1, with 100 kohm and 1 pF filtering the mirror gate of the buffer share | -4.6 dB | 154 mV |
| 3 | as 1, with a 160/1 follower and no filter | -4.6 dB | 131 mV |

Six mirror units rang through this loop in the load step and dipped 247 mV, with a 10 mm array.

## Cause

Above the output pole VOUT no longer follows PG, so the replica's gate drive is the whole PG swing. The loop gain there is the buffer share times the array's gm over the buffer's gm, which tends to (gm/I of the array) over (gm/I of the buffer) once the share carries most of the buffer current. It approaches 0 dB near 30 MHz at 50 mA. The 160/1 follower keeps its gm/I high and gains 5 dB, at the cost of 21 mV of load-step dip from its larger gate. The filter buys nothing more, because the remaining peak lies at 1 to 10 MHz.

## State

Attempt 3 is in the design. With the 5 nA fixed tail of the final amplifier the sign-off run gives -4.07 dB slow, -4.14 dB typical and -4.01 dB fast. The row stays on signoff/pending with these figures. Fewer mirror units would meet it, but the load step at the fast corner (146 mV against 150 mV) needs the four.
