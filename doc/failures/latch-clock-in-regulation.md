# Trim latch clocked in regulation

The clock gate pr_clkgate gave the latch CLK or EQ, so once the search had ended and EQ stayed low, the clock's level shifter and the StrongARM latch still switched 3 V on every CLK edge. The architecture has the latch clock gated off outside trim. In regulation each edge moved VOUT by about 47 uV at no load and 1.5 uV at 10 mA, drew dynamic current from VAUX, and forced the simulator into 20 to 40 ps steps for about 2 ns per edge, so every long testbench in regulation (dips, late VAUX, VAUX first, power-up) spent most of its extra time points on the clock edges.

## Cause

The gate was added to hold the latch in reset while EA and DIO are shorted (trim-latch-reset-kick.md), and it took only CLK and EQ. Outside trim the logic holds EQ low, so the gate passed CLK through.

## Fix

pr_clkgate takes TRIM_MODE as well and gives LCLK = CLK or EQ or not TRIM_MODE. Outside trim the latch is held in reset, as it is while power is not good, and its shifter is static. During trim nothing changes.

The first form (a NOR2 of CLK and EQ followed by a NAND2 with TRIM_MODE) still let the NOR2's output follow CLK in regulation, and its switching current on VIN went on kicking VOUT. The gate is now a NOR3 of CLK, EQ and TMB (TRIM_MODE inverted) followed by an inverter. Outside trim TMB holds the NOR3's output low, and CLK sits at the top of the PMOS stack, so the stack's inner nodes stay at VIN and CLK moves only two gates.

| figure | before | NOR2 and NAND2 | NOR3 |
|---|---|---|---|
| power-up at typical, no mismatch: quiescent current at no load | 31.387 uA | 31.362 uA | 31.360 uA |
| power-up at typical: time points | 30 264 | 25 844 | 23 801 |
| dips at slow, no load, 1 us edge: time points | 49 511 | 42 679 | 36 807 |
| dips at slow, 10 mA, 1 us edge: time points | 27 293 | 22 542 | 22 075 |

The other figures of the two testbenches move in the fourth digit or less (dips return time at slow, no load, 1 us edge 201.918 us before and 201.914 us after, VOUT levels unchanged), except the peak of VOUT - VIN in a 10 us dip at no load, which moves from -0.1434 V to -0.1484 V because it is sampled where the time steps differ. The added devices shift the order of the mismatch draws, so the mismatch samples are new draws after each change, and the trim testbench at typical (samples 1 and 2) still ends within one code of the best.

The clock edges still cost time points after the change. The dips testbench at slow with no load takes 1.7 times the points of the same run at 10 mA, and with the first form, profiled in 25 us slices, most of them followed the CLK edges (about 80 points an edge). That profile was not repeated on the NOR3, and what the edges disturb at no load has not been found.

## Runs

`signoff sim signoff/pufferrail.toml powerup --corner tt --samples 0` and `signoff sim signoff/pufferrail.toml dips --corner slow --samples 0`, drawn core extracted, the other leaves from their schematics, before and after the change.
