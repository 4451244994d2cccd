# Power-up runs four times slower with KLU

With KLU in the power-up testbench, 9 of its 18 runs in CI took 205 to 767 s, against 107 to 133 s for the others (typical sample 2 672 s, fast sample 1 767 s). The slow runs had only 10 to 15 % more accepted time points, so the time went into Newton iterations.

## Cause

A copy of the typical sample 2 run, broken into 50 us pieces with `rusage` after each, spent 112 s between 100 and 150 us (the middle of the trim search) and 315 s between 450 and 550 us (the first load step from no load), against about 16 s for every other 50 us. Up to 150 us it needed 114 000 iterations for 10 300 time points, where the nominal part needs 26 000 for 9 500. With the default sparse solver the same copy needed 25 000 iterations and 35 s.

ngspice's KLU interface refactors with the pivot order of its first factorisation and does not check that order again (klu_refactor in its SMPluFac). The likely cause is that with some mismatch draws the old pivots grow poor as the search moves EA and the DAC nodes, so the solves are inaccurate and Newton converges slowly. This was not proven further. The default sparse solver showed no such stretch in the three runs tried. Replacing the extracted DAC by its schematic also removed the slow stretch, but that changes the order of the mismatch draws, so it does not point at the cell.

## Fix

The power-up testbench uses the default sparse solver. Whole runs at typical (nominal, samples 2 and 3) take 139, 141 and 148 s with it, against 131, 672 and 121 s with KLU in CI. Every figure is the same to the digits printed except in sample 2, whose KLU run was the troubled one: vout_0ma_v 1.19824 V with KLU and 1.19861 V without, and t_settle_us 179.44 and 179.85 us.

The crosstemp testbench keeps KLU. A slow and a fast sample run both ways took 28 and 41 s with KLU and 34 and 27 s without, so neither solver is clearly better there, and none of its 15 runs in CI took more than 50 s.

## Dips

With the 1.75 mm pass array the dips testbench met the same stall: in CI its two runs at fast with 10 mA took 921 and 975 s with KLU, against 59 to 154 s for the other ten. A copy of the run with 1 us edges took 845 s with KLU and 62 s with the default sparse solver, for the same figures. The testbench now uses the sparse solver. Over all twelve cases it takes 28 CPU-minutes against KLU's 50 in that CI run. Every figure of the rows stays within the digits that the datasheet gives: return_us moves by at most 0.02 us, and pwell_over_drain_v by at most 1 mV where it is positive (0.241 V at fast, no load, 1 us edges, against 0.240 V); where it is negative, far inside its limit, it moves by up to 10 mV.

## Runs

Copies of the CI run folders of powerup (tt, tt_sample_2, tt_sample_3), crosstemp (fast_sample_2, slow_sample_1) and dips (all twelve), run with `ngspice -b` and the sign-off's start-up file, with and without `.option klu`; timings are user time of each run on a shared machine, and the CI times are each run's time from start to end with eight runs side by side.
