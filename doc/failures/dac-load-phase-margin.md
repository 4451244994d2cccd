# No-load phase margin after the DAC unit grew

Growing the trim DAC unit from one 0.42/20 device to a 2x2 group (doc/failures/dac-carry-mismatch.md) dropped the no-load phase margin at the fast corner from 54 to 46 degrees with the 3 mm array, and to 42 degrees once the array was halved. The row phase_margin (at least 45 degrees) failed at fast.

## Cause

Every unit's gate sits on DIO, so the group raised the DIO node from about 1.3 pF to 2.9 pF. At no load the tail carries about 15 nA, and the load mirror's pole at DIO (its gm over the DIO capacitance) falls to near 9 kHz, right at the 10 kHz crossover. The mirror's pole-zero pair then takes most of the margin. Both the crossover and that pole scale with the tail current, so the fix has to change the capacitance ratio, not the bias.

## Fix

Cc grew from 3 pF to 4.4 pF (cap_mim_m3_1, 56 x 39 um). The crossover at no load moves from 10.5 to 7 kHz at fast, away from both the DIO pole and the 17 kHz output pole. The least phase margin is then 59 degrees at fast on the schematic. Start-up at slow slows from 264 us to 369 us with the drawn core (sign-off run), inside the 400 us limit but with little room, because the loop slews up from release more slowly.

## Runs

Plain ngspice copies of the sign-off stability deck at fast on the schematic, with the Cc width and the DAC netlist edited (38, 50, 56, 60 and 76 um of Cc width gave 47.7, 55.6, 59.3, 61.3 and 66.8 degrees with the 2x2 DAC and 1.5 mm array). The start-up figure comes from `signoff sim signoff/pufferrail.toml powerup --corner slow --samples 0` on the schematic.
