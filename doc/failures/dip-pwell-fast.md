# VOUT above VIN during a fast VIN dip at ff 125 C

In bench dips (VIN 1.8 to 0.3 V with 1 us edges, EN held high, no load) VOUT stood 0.33 V above VIN at the fast corner before the discharge pulled it down. The project's row dips_pwell asks for at most 0.3 V, so that the pass and replica p-wells never forward-bias into their drains and deep n-wells. The other corners, the 10 us edges and the 10 mA load stay at 0.24 V or less.

## Cause

Without a discharge the 2 nF holds VOUT near 1.1 V while VIN falls to 0.3 V, and a first discharge of about 400 ohm (1 us with the 2 nF) still left VOUT 0.46 V above VIN at typical. The 120 ohm discharge in the design pulls VOUT down with a time constant of about 0.25 us once power-good falls, but pr_pgood sees the falling VIN only about 0.4 us after it crosses its 1.43 V threshold, when VIN is near 0.8 V. A stronger discharge does not help: halving its resistance moved the figure from 0.328 to 0.324 V. The detector's delay sets the figure.

## State

Not fixed. The row stays on signoff/pending with the design's figure (0.328 V at fast; 0.324 V with a 60 ohm discharge, which was not kept). A faster VIN detector in pr_pgood is the fix. The figure is a voltage, because the well junctions are not modelled (doc/failures/well-diode-models.md), so no junction current is read.

## Runs

`signoff sim signoff/pufferrail.toml dips --corner tt,slow,fast` on the schematic with the 400 ohm, the 120 ohm and a 60 ohm discharge, and a plain ngspice probe of the fast deck around the first dip for the power-good timing.
