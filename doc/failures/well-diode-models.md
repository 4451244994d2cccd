# Pass array well junctions lose current

The isolated p-well of the pass array and the replica was first drawn with its junctions as kit devices: `sky130_fd_pr__model__parasitic__diode_pw2dn` from the p-well (VOUT) to the deep n-well (VIN) and `sky130_fd_pr__model__parasitic__diode_ps2dn` from the substrate to the deep n-well. With them in the netlist the regulator at 10 mA delivered 10.0 mA from the pass source while VIN supplied only 8.98 mA, and at no load VOUT ran up to 2.3 V.

## Cause

In ngspice 45 these level-3 diode models break current conservation under reverse bias. A lone pass device at VGS = 0.84 V conserved current. With a 15600 um2 `pw2dn` reverse biased by 0.6 V beside it, 0.61 mA left the circuit through no terminal. `sky130_fd_pr__diode_pw2nd_11v0` behaved the same way, and both report exactly zero current at small forward and reverse bias.

## Fix

The well and deep n-well junctions are left out of the pr_pass and pr_rep netlists, and the schematics say so beside the device. Their capacitance (a few pF on VOUT and VIN) is small beside the 2 nF load. The forward-bias case that the junctions matter for (VAUX up and VIN absent) is an open item in signoff/pending.

## Runs

The current figures come from plain ngspice decks of a lone pass device and of the draft core at tt, run while designing and not kept.
