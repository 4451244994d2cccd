# Operating points with the release path in place

The release path is not in this revision. The runs below put its first cut back on top of revision a171104 (the start-up boost and the latch's clock gate in place) to find what keeps it out of the sign-off.

With the release path (pr_release) in the regulator, three testbenches lost their operating points or much of their speed, although each one's point exists and every row that they judge is met once it is found.

| testbench | corner | seen | without the path |
|---|---|---|---|
| model, balance deck | tt | no point by Newton, gmin or source stepping at any held code, then a transient op that did not finish in 10 minutes | every point by Newton |
| stability | slow | 5 of 14 loads (1, 2, 5, 7 and 20 mA) fall through gmin and source stepping to the 200 us transient op, 304 s of CPU, least margin 67.9 degrees | every load by Newton or gmin stepping, 40 s, least margin 68.1 degrees |
| headroom | slow | every trial by Newton or true gmin stepping, dynamic gmin stepping failing 434 times a run, 2235 s of CPU for both runs, margin 0.586 V | dynamic gmin stepping failing 48 times a run, 1179 s, margin 0.586 V |

## Cause

In the balance deck the divider hangs on the bench source, which a gain of 30 drives from EA - DIO, while VOUT follows PG alone and sits 0.3 V under VSENSE at 10 mA. The release detector therefore reads the bench source, but its EA pull-down (ME) and its sink (MS) act on EA and on a VOUT that the divider never sees. The pull-down closes a loop through the bench's gain of 30 with the three dead-zone stages of the path inside it, so the Jacobian from VSENSE to the sink gate is zero inside the window and very large outside it, and Newton's first iterations jump across the window from one side to the other.

The point itself is sound. Started from the node voltages of a run with ME left out, the whole regulator converges in one op, and at balance the sink gate sits at 20 nV, held down by the tap-side copy MNG. Gmin and source stepping cannot rescue a point in this regulator even without the path: the power-good comparator's hysteresis folds the source-stepping path, and the headroom bench without the path already needs true gmin stepping at 48 trials at slow.

## Attempts

Each attempt ran the balance deck at tt on the nominal part, with 300 Newton iterations a point, either whole (codes 0, 16 and 31, each with and without the 50 mV gain step, code 0 first) or as one op at code 16. A deck whose point failed went on to the transient op and was stopped after 100 to 300 s.

| attempt | change | one op at code 16 | whole deck |
|---|---|---|---|
| 1 | none | fails | fails at code 0 |
| 2 | EA pull-down ME left out | converges | 6 of 6 |
| 3 | sink MS left out | converges | fails at code 0 |
| 4 | nodesets on Y, the sink gate, PK, PD, DT and DR | fails | not run |
| 5 | 2 Mohm from Y to VSS | fails | not run |
| 6 | 1 Mohm from PK to VAUX | fails | not run |
| 7 | 10 kohm from the sink gate to VSS | converges | not run |
| 8 | 30 kohm from the sink gate to VSS | converges | fails at code 0 |
| 9 | RG as an ideal 100 kohm | converges | fails at code 0 |
| 10 | RG as an ideal 100.46 kohm, its own value | fails | not run |
| 11 | KLU solver | not run | fails at code 0 |
| 12 | gmin 1e-10 | not run | fails at code 0 |
| 13 | bench source bounded to 0.9 to 1.5 V by a tanh of the same gain | not run | fails at code 0 |
| 14 | nodesets on every net of pr_reg, pr_core and pr_release | not run | fails at code 0 |
| 15 | nodesets on every node, from attempt 2 | converges | not run |
| 16 | sink gate held at VSS by the bench | converges | 6 of 6 |

Attempts 9 and 10 differ by 0.46 % in one resistor, so convergence from a cold start is not a property that a bleed or a clamp on one node restores. The circuit's levels at DC are defined at every node inside the window (Y 0.17 V, PK 0.24 mV under VAUX, sink gate 20 nV).

## Fix

None in this revision. With the path in place, the balance deck was made to hold the release path's sink gate at VSS with a bench source. At balance the part holds that gate there itself, so the held and the free deck give the same offset and gain (code 16: 0.199 uV against 0.250 uV with ME left out, gain 291.26 in both). The path stayed free in every other deck of the model bench, so its leakage into EA still reaches the transistor figures that the model is compared with.

The decks that close the real loop at DC were not mended. With the balance deck held, the model bench at tt (sample 1) fails in its transistor deck, where five of the closed-loop points with a held code fall through gmin and source stepping to a transient op. The stability sweep at slow still needed its transient op at five loads, and the headroom bench took twice the time of the revision without the path.

## Runs

The attempts come from copies of the balance deck run in ngspice on the header and cells of `signoff sim signoff/pufferrail.toml model --corner tt --samples 2`, nominal part, schematic release path with the drawn core extracted. The stability figures come from `signoff sim signoff/pufferrail.toml stability --corner slow --samples 0` with and without the path, the headroom figures from `signoff sim signoff/pufferrail.toml headroom --corner slow --samples 0` with and without the path, and the model figures from `signoff sim signoff/pufferrail.toml model --corner tt --samples 2 -j 1` after the fix, stopped after sample 1 had failed.
