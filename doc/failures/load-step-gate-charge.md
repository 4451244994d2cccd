# Load step undershoot with a 10 mm pass array

With a 10 mm pass array (L = 0.5 um), three buffer-share units and a 40/1 follower, the 0.5 to 50 mA step with a 1 us edge dipped 172 mV at typical, against the specification's 150 mV.

## Cause

The dip is set in the first 150 ns, while the load has reached only about 8 mA and the loop has not yet moved. The array's gate-source capacitance couples the falling VOUT into PG, and the 20 uA pull-up recharges the 8 pF gate too slowly. Sweeping the width gave 10 mm: 172 mV, 7 mm: 143 mV, 5 mm: 130 mV at typical, and 15 mm: 226 mV. Six buffer-share units rang through the local loop and dipped 247 mV.

## Fix

The array is 3 mm, which still leaves PG 0.6 V below VAUX at 50 mA at the slow corner. The mirror returns four units of the replica current to PG, and the follower is 160/1 so that it stays in weak inversion up to 220 uA. The loadstep bench in the sign-off run then gives 110 mV at typical, 88 mV slow and 146 mV fast. The fast corner has little margin.

## Runs

The width sweep comes from plain ngspice decks of the draft core on the schematic, run while designing and not kept. The final figures come from the sign-off run on the schematic.
