# Trim latch clocked in regulation

The clock gate pr_clkgate gave the latch CLK or EQ, so once the search had ended and EQ stayed low, the clock's level shifter and the StrongARM latch still switched 3 V on every CLK edge. The plan has the latch clock gated off outside trim. In regulation each edge moved VOUT by about 47 uV at no load and 1.5 uV at 10 mA, drew dynamic current from VAUX, and forced the simulator into 20 to 40 ps steps for about 2 ns per edge, so every long testbench in regulation (dips, late VAUX, VAUX first, power-up) spent most of its extra time points on the clock edges.

## Cause

The gate was added to hold the latch in reset while EA and DIO are shorted (trim-latch-reset-kick.md), and it took only CLK and EQ. Outside trim the logic holds EQ low, so the gate passed CLK through.

## Fix

pr_clkgate takes TRIM_MODE as well and gives LCLK = CLK or EQ or not TRIM_MODE, a NOR2 followed by a NAND2 in place of the inverter. Outside trim the latch is held in reset, as it is while power is not good, and its shifter is static. During trim nothing changes.

| figure | before | after |
|---|---|---|
| power-up at typical, no mismatch: quiescent current at no load | 31.387 uA | 31.362 uA |
| power-up at typical: time points | 30 264 | 25 844 |
| dips at slow, no load, 1 us edge: time points | 49 511 | 42 679 |
| dips at slow, 10 mA, 1 us edge: time points | 27 293 | 22 542 |

Every other figure of the two testbenches is the same to four digits or better (dips return time 201.918 against 201.915 us, VOUT levels unchanged).

## Runs

`signoff sim signoff/pufferrail.toml powerup --corner tt --samples 0` and `signoff sim signoff/pufferrail.toml dips --corner slow --samples 0`, drawn core extracted, the other leaves from their schematics, before and after the change.
