# Release sink driven through a follower

The first release path compared the divider tap with REF in a 1 uA five-transistor stage and drove the 1500/0.5 sink gate from its output through an NMOS follower, with 50 kohm to VSS on the gate. In the 50 to 0.5 mA release at typical, VOUT peaked at 1.318 V and then fell to 0.707 V within 2 us.

## Cause

The sink loop (tap, detector, follower, sink, VOUT) has the detector's high-impedance output as its only slow node. Its gain from VOUT to sink current is several siemens, so into 2 nF it crosses over in the hundreds of MHz, far beyond the follower's pole on the 3 pF sink gate. The loop relaxed between the rails: the sink turned fully on, dragged VOUT out of the band, turned off and let the follower overshoot again. A capacitor on the detector output steadies it but slows the first response, so the peak grows.

## Fix

None kept. With 1 pF on the detector output the ringing stopped, but the output then slewed at about 1.5 V/us and the peak grew to 1.348 V (release-detector-slew.md). The design moved to a current-gain chain (release-current-chain.md).

## Runs

Both figures come from the loadstep testbench at typical on the schematic (`signoff sim signoff/pufferrail.toml loadstep --corner tt`), and from a deck that runs only its release, with the same load, supplies and controls.
