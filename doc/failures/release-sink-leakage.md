# Release sink and EA pull-down leaking at the fast corner

With a 1500/0.5 sink and the EA pull-down copied from the detector output Y, the sink testbench at ff and 125 C read 177 nA through the sink, against the row's 100 nA, and 5 to 10 nA out of EA. VOUT at no load fell to 1.169 V, 2.6 % low.

## Cause

The sink leaks by itself. Its gate sat at 84 uV, so the 177 nA is the subthreshold current of 1500 um at L = 0.5 with 1.2 V across it, raised by drain-induced barrier lowering. The EA pull-down is worse for accuracy than its size suggests: at no load the amplifier's tail is well under 1 uA, so a few nanoamperes on EA move VOUT by tens of millivolts. Y rests at 0.1 to 0.3 V inside the window, enough for a copy of it to leak at 125 C.

## Fix

The sink is 1500/0.8, which reads 70 nA at fast. The EA pull-down is copied from the sink gate, which a copy of the tap-side current and 100 kohm hold at VSS inside the window, and reads 0.1 nA at fast.

## Runs

`signoff sim signoff/pufferrail.toml sink --corner fast` on the extracted core with the schematic leaves, before and after the change.
