# Release path taken out before sign-off

The first cut of the release path (pr_release: a divider tap 3 % high, a dead-zone detector on VAUX, an EA pull-down and a 1500/0.8 linear sink at VOUT) was merged and then taken out again before the sign-off, so this revision has none. Its sources, benches, rows, planted fault and attempt notes stay in the history (merge f3bf12c, reverted in 71dbc92).

## What was seen

Run one testbench at a time, the first cut met its sink leakage (at most 70 nA), overload return (at most 99.7 us) and window margin (at least 52 degrees) rows, and missed the release overshoot (71 to 74 mV against 60 mV), the low point after the release (1.147 V at fast against 1.176 V) and the overload peak (1.61 to 1.75 V against 1.26 V). The whole sign-off with it in place then showed two faults that no single run had:

- The model bench failed at every sample. Its balance deck (the nominal part held at balance by a bench loop from EA - DIO to the sense input) reached no operating point by Newton, gmin or source stepping and fell back on a transient op after about 25 minutes, which the bench counts as a failure. The first point that did converge (code 0) gave a gain of -0.056 from EA - DIO to FB, so the bench loop had settled on a second state.
- The headroom bench took 1315 s at slow against 329 s without the path, and the stability bench needed a transient op at slow, 4 mA, which had left the sink on.

The second state of the balance deck is likely the sink loop: in that deck the divider hangs on the bench source, while the sink still pulls VOUT, so the release path closes a loop that the bench does not hold. This was not run apart before the path was taken out.

## Fix

None in this revision. The path is listed as open (pr_release on signoff/pending). Before it returns, the balance and headroom decks need an operating point with the sink's gate held inside the window, or the path's high-impedance nodes (the detector's output Y and the sink gate) need a defined level at DC, and the three missed rows need the attempts named in their own notes.

A later attempt to mend the operating points, with 16 tries on the balance deck, is in release-operating-point.md. Holding the sink gate in that deck lets it converge, but the model's transistor deck, the stability sweep and the headroom bench still fall through to transient operating points or run twice as long, so the path stays out.
