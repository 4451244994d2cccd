# Stability bench on a transient operating point

In the sign-off run, the stability bench at slow solved its operating point at 4 mA only by ngspice's transient op, which signoff notes because a node may be left unsettled. The phase margin over load then had a step out of line with its neighbours: 86.04, 89.42 and 87.38 degrees at 3, 4 and 5 mA.

## Cause

Each load is solved from scratch after a reset. With ngspice's 100 Newton iterations the 4 mA point fell through gmin and source stepping to the transient op, and the state that the transient op left was not the DC point. Giving Newton 5000 iterations at the default tolerance cleared the fallback, but at fast it moved the least margin from 60.85 to 60.92 degrees, because at reltol 1e-3 Newton may stop short of the point (doc/failures/model-transient-op.md).

## Fix

The bench solves every operating point at reltol 1e-6 and vntol 1e-9 with up to 5000 iterations. No load at any corner needs the transient op. The margin at 4 mA and slow is 86.83 degrees, in line with its neighbours. The least margins stay at 64.60, 68.09 and 60.85 degrees at tt, slow and fast (`signoff sim signoff/pufferrail.toml stability --corner tt,slow,fast`, drawn core).
