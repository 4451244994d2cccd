# Phase margin at no load

With Cc = 2 pF and a 21 nA fixed tail, the stability sweep at typical gave 40 degrees at no load, with crossover at 16 kHz against an output pole near 20 kHz.

## Cause

At no load the pass carries only the divider's 10 uA, so the output pole sits in the tens of kHz, while the fixed tail and the replica share (10 nA) set the crossover. The fast corner is worst, because the PTAT tail rises while the output pole falls with temperature.

## Fix

Cc is 3 pF and the fixed tail is 5 nA, made by two 0.42/20 devices in series. The stability bench gives 58 degrees at typical and 52 degrees at the fast corner at no load. Margins above 0.3 mA stay above 65 degrees.

## Runs

The 40 degree figure comes from a plain ngspice deck of the draft core at tt on the schematic, run while designing and not kept. The final figures come from `signoff sim` and the sign-off run on the schematic.
