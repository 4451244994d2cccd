# Sink loop margin with a few mA in the pass

The window testbench holds PG where the pass would carry 3 mA at 1.2 V and loads the output with 0.5 and 1.5 mA, so VOUT rises to the window and the release sink carries the difference. The main loop is then saturated, with EA near VSS, and the loop gain at the sense input is that of the sink loop: detector, driver, sink, and the 2 nF with the pass as a follower.

## Cause

The output pole is the pass's gm over 2 nF, about 2 MHz with a few mA in the pass. The sink loop's gain from VOUT to sink current is set by the chain's current gain, and with the driver at 16 times it crossed over at 5 to 6 MHz, beyond that pole and close to the sink gate's own pole. The margin fell as the pass current fell, and at fast, where PG for 3 mA is lowest, it was 6.6 degrees.

## Attempts

| attempt | driver (MPG / MPK) | gate diode | window margin | release peak (tt) |
|---|---|---|---|---|
| 1 | 16 | 320/0.8 | slow 29.5, fast 6.6 degrees | 1.256 V |
| 2 | 8 | 320/0.8 | fast 40.3 degrees | 1.263 V |
| 3 | 16 | 640/0.8 | fast 39.8 degrees | 1.261 V |
| 4 | 6 | 320/0.8 | fast 55.4 degrees | 1.269 V |

Attempt 4 is the design. Its margins at every corner and its release figures come from the sign-off runs below.

## Fix

The driver is six times its diode. Less gain in the chain gives margin back at light pass current and costs about 13 mV of release peak, because the sink then carries less in the first few hundred nanoseconds. A sink stage whose gain falls as the pass current falls would keep both, and is not built.

## Runs

Attempt 1 is from `signoff sim signoff/pufferrail.toml window --corner slow` and `--corner fast`, the others from the same testbench at fast and from a deck that runs only the release of the loadstep testbench at typical, on the extracted core with the schematic leaves, run while designing and not kept.
