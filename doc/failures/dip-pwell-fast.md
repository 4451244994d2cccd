# VOUT above VIN during a fast VIN dip at ff 125 C

In bench dips (VIN 1.8 to 0.3 V with 1 us edges, EN held high, no load) VOUT stood 0.33 V above VIN at the fast corner before the discharge pulled it down. The project's row dips_pwell asks for at most 0.3 V, so that the pass and replica p-wells never forward-bias into their drains and deep n-wells. The other corners, the 10 us edges and the 10 mA load stayed at 0.24 V or less.

## Cause

Without a discharge the 2 nF holds VOUT near 1.1 V while VIN falls to 0.3 V, and a first discharge of about 400 ohm (1 us with the 2 nF) still left VOUT 0.46 V above VIN at typical. The 120 ohm discharge pulls VOUT down with a time constant of about 0.25 us once power-good falls, and the highest VOUT - VIN comes at the moment GOODB rises. A stronger discharge did not help: halving its resistance moved the figure from 0.328 to 0.324 V.

A probe of the fast deck (VIN 1.98 V, 1 us edge, no load) around the first dip showed where the time goes. The divider tap follows VIN closely and the comparator trips about 0.4 us after the edge starts, with VIN near 1.27 V. The sense node then slews from 0.4 V upwards on the comparator's 0.33 uA load. The inverter after it (M16, 0.42/8) trips only near 2.9 V, so vin_ok and GOODB changed 0.27 us after the trip, with VIN already down to 0.83 V.

## Fix

M16 is now 0.42/1. It is still off at the sense node's low level of about 0.4 V, and it trips vin_ok near mid-rail, so GOODB rises 70 ns sooner. In the probe the peak fell from 0.324 to 0.240 V. A MIM across the top divider resistor, which makes the tap follow VIN's edge faster, gave only 17 ns (0.304 V) and was not kept. Nor was a comparator with four times the current, four times the width and a quarter of the degeneration: its larger gate made the tap lag VIN, and the peak rose to 0.447 V.

`signoff sim signoff/pufferrail.toml dips --corner fast` with the new M16 gives 0.240 V at 1 us edges and no load (limit 0.3 V), and -0.03 to -0.12 V at the other edge and load. Every dip still resets the logic, and the search finds the same code.

## Runs

- Earlier attempts: `signoff sim signoff/pufferrail.toml dips --corner tt,slow,fast` on the schematic with the 400 ohm, the 120 ohm and a 60 ohm discharge.
- Probe: plain ngspice on the fast deck up to 404 us, with the comparator's nodes saved. It was run for the design, the MIM, the four-times comparator and the new M16.
- Then the bench run above. The whole sign-off figures are in the README.
