# Trim search a code or more above the best at slow

Against a known offset (`make dr4`, drawn core, no mismatch) the search at slow ended two or three codes above the best code of the 32-code sweep at 19 of 65 offsets, all between -8 and -2.25 LSB. Two causes added up, one in the circuit and one in the testbench.

## Cause in the circuit

The trim latch was reset while CLKA was high, and the logic opens the EA-DIO short on the same rising clock edge. The reset pulls the drains of the latch's PMOS input pair to VSS and takes its tail node down with them, and that charge couples back onto both gates. DIO sits on the load mirror's diode, but EA is high-impedance in trim, so the two nodes took different kicks just as the short opened.

A copy of the dr4 testbench with EA, DIO, EQA and CLKA saved shows it at slow, -5 LSB, bit 0 (10 ns steps). Within 10 ns of the edge EA fell 141 mV and DIO 20 mV. DIO then recovered through the diode, and while it was low the mirror's output side starved EA of current, so EA overshot to 58 mV above DIO after 1 us. Extrapolated back to the edge, the trial started about 70 mV above balance, against a signal slope of about 18 mV/us, so the latch read the first 4 us of the trial as the wrong sign. The charge at the evaluation edge, which the failure note on the latch decision suspected, is much smaller: it moves EA by about 10 mV in the 50 ns before the decision.

## Fix

pr_clkgate (VIN domain, ahead of the clock's level shifter) gives the latch CLK or EQ in place of CLK. The latch now stays in reset for the whole equalize clock, and its reset edge always falls while EA and DIO are shorted, which absorbs the kick. The latch still evaluates on the falling edge in the middle of each trial, and the logic is unchanged. With the gate in place the opening of the short moves EA by 2.5 mV (the equalize switch's own charge), and EA then moves at a steady slope from balance.

## Cause in the testbench

The dr4 testbench entered the offset through two wide devices (7 um plus or minus 0.42 um per LSB, L = 20 um) sinking from EA and DIO. A DAC unit is built from narrow 0.42/20 devices. The two shapes conduct different currents at the same gate voltage, and the ratio moves with the inversion level, so the wide devices gave a larger offset at the 4 uA trim tail than at the 1 uA normal-mode tail of the sweep. In an operating-point run at slow, -8 LSB, the trim-mode balance fell at code 28.96 and the normal-mode balance at code 27.22. With eight single 0.42/20 devices on DIO (+4 LSB) the same two balances were 20.21 and 19.97.

The testbench now enters the offset through a bank of 0.42/20 devices, each half an LSB, and a string of two in series for the quarter step, switched onto EA or DIO by bench resistors (benches/dr4_offset.spice, written by scripts/dr4_offset.py).

## Results

`signoff sim` of the dr4 testbench at slow, drawn core, no mismatch; code error against the best code of the 32-code sweep:

| offset (LSB) | before | clock gate, wide offset devices | clock gate, unit offset bank |
|---|---|---|---|
| -8 | 3 | 2 | 0 |
| -5 | 2 | 1 | 0 |
| -3 | 2 | 1 | 0 |
| -2.5 | 1 | 0 | 0 |

With both changes, the same testbench at 12 of the 65 offsets of `make dr4` at slow and at fast (-8, -7.25, -6, -4, -2.25, -2, 0, 2, 3.75, 4, 6 and 8 LSB) ends on the best code at 18 of the 24 points and one code below it at the other six (+6 and +8 LSB at slow, +2, +4, +6 and +8 LSB at fast). The full sweep, `make dr4` on revision 1bf3eae (65 offsets from -8 to +8 LSB at slow and at fast, drawn core, no mismatch), ends on the best code at 42 offsets at slow and 35 at fast and one code below it at the others; none ends above it or further away.
