# Stability sweep caught with the release sink on

With the release path in place, the stability testbench at slow read 25 degrees at 4 mA, and 34 degrees at 3 mA once the release nodes had nodesets, against the specification's 45 degrees. Every other load read 67 to 88 degrees.

## Cause

The operating point at those loads failed through gmin and source stepping, and ngspice's transient op took over. Its short default ramp ended with VOUT at 1.246 V, above the release window, the sink gate at 0.89 V and EA still falling. That state is not an equilibrium, but the .ac ran about it, so the figure measured the sink loop instead of the main loop. When the same point converged (with the sweep cut to 3 and 4 mA) the margin was 86 degrees.

## Fix

The testbench sets the transient op to 200 us in 50 ns steps (`optran`), so a point that fails to converge settles in regulation before the .ac. Tighter nodesets on the release nodes and gmin and source stepping options did not help, and KLU converged at 3 mA but not at 4 mA.

## Runs

`signoff sim signoff/pufferrail.toml stability --corner slow` on the extracted core with the schematic leaves, the whole sweep before the change and after it, and the cut sweep while searching for the fix.
