# Operating points lost with the 1.75 mm array

After the pass array grew to 1.75 mm, two benches lost operating points that they had found before. The noise budget of bench model_spread failed at slow, because the operating point at 10 mA went through gmin and source stepping to a transient op, which the bench refuses. In the sign-off, bench crosstemp gave no value for fast samples 1 and 5, trimmed at 125 C and run at -40 C: at 50 mA (and at 25 mA for sample 5) gmin stepping, source stepping and the transient op all failed, so row crosstemp_accuracy could not be judged.

## Cause

Both benches solve a fresh operating point after a change of load or temperature, from node sets or from nothing, with ngspice's default limit of 100 Newton iterations. The wider array moves PG and VOUT at those points, and 100 iterations were not enough for Newton to converge there, after which the stepping methods failed on this netlist.

## Fix

Both decks set itl1 = 1000, as the stability bench and the model's regulator deck already do with a higher value. Every point then converges. One point of crosstemp's fast sample 5 (1 mA) still reaches its solution through a transient op, and its VOUT lies between those of the loads beside it. Points that converged before give the same figures to the digits printed (bench model_spread at typical, bench crosstemp on tt sample 1, slow sample 4 and fast sample 2).

## Runs

The failures come from `signoff sim signoff/pufferrail.toml model_spread --corner tt,slow,fast` and from the sign-off of `bash .ci/run` on a fresh clone. The checks come from the same runs' decks in plain ngspice with the option added, and from `signoff sim signoff/pufferrail.toml crosstemp --corner fast --samples 5`.
