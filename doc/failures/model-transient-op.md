# Model bench refused a transient operating point

The model bench at slow on 5 mismatch samples failed on sample 3. In the transistors deck (benches/model/search.sp), the operating point at 25 mA with the code that the search found (21) ended in ngspice's transient op. The model refuses an operating point found that way (model/sim.py), because it is the settled end of a ramp rather than a solved DC point.

## Cause

Each held code is solved from scratch after a reset. ngspice gives Newton 100 iterations (itl1) before it turns to gmin and source stepping, and from the nodeset this point needed more. Both kinds of stepping then failed, and ngspice fell back on the transient op.

The first fix, 400 iterations at the default tolerance, cleared that point but exposed a second fault. At fast, sample 1, the nominal part in its loop at code 0 then came out up to 0.79 mV away from the point that gmin stepping had found (1.21142 V against 1.21221 V at 50 mA). Solving the same deck at reltol 1e-6 and vntol 1e-9 gave 1.21221 V. At the default reltol of 1e-3 Newton may stop while each step is still below a millivolt, which is the size of the figures that the model is judged on. The worst model - transistors difference at fast had moved from 0.08-0.19 mV to 0.31-0.53 mV.

## Fix

Every held-code point is solved at reltol 1e-6 and vntol 1e-9: by `.option` in benches/model/regulator.spice, which the balance, closed-loop and trim-mode decks include, and after each reset in benches/model/search.sp, whose transient keeps the default tolerance. At that tolerance 1000 Newton iterations were still too few at slow, sample 1, where one point of the transistors deck fell through to a transient op. Against a rerun with 5000 iterations, the only point that differed was 10 mA at code 31, by 10 uV. With 5000 the decks of slow samples 1 and 3 converge at every point without a transient op, some after gmin stepping, and so do all 15 samples of `signoff sim signoff/pufferrail.toml model --corner tt,slow,fast --samples 5`. The 25 mA point of sample 3 at code 21 comes out at 1.19839 V against 1.19838 V from the transient op. The refusal in model/sim.py stays.
