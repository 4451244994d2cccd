# Amplifier gain at no load, fast corner, below 44 dB

The core bench `ea` reads the least DC gain from FB to EA over the tail currents of no load, 10 mA and 50 mA. At the fast corner (ff, 125 C, VAUX 3.6 V) the no-load gain is 42.6 dB, under the 44 dB limit of row `ea_gain`. At 10 and 50 mA the gain is 48.7 to 48.9 dB, and typical and slow give at least 47.1 dB at every load.

## Cause

At no load the tail carries about 20 nA, so each input device runs near 10 nA and the conductance at EA is only about 1.3 nS. Two switches that are off in normal mode hang on that node: MCP in pr_ea (CTOP to VSS, 1/0.5, with CTOP joined to EA through MCC) and MPK in pr_buf (the follower gate to VSS, 1/0.5, with the gate joined to EA through the transmission gate). At 125 C each one leaks 0.34 nA with an output conductance of 0.25 nS, because at L = 0.5 um the leakage rises steeply with drain voltage. Together they add 0.5 nS to the 0.83 nS of the input device and the load mirror, which costs 4.4 dB. The layout adds nothing here. The schematic gives the same figure.

## Fix

Lengthen MCP and MPK from L = 0.5 um to L = 2 um at the same width. In an operating-point run of the bench at fast with only those two lengths changed, their output conductance falls to 1 pS each and the gain at no load returns to the 47.0 dB of the input device and mirror alone. Each switch still discharges its node (Cc, now 4.4 pF, or the follower gate) within microseconds in trim mode. Both schematics and both layouts now carry L = 2 um. The gain figures after the change are in the README's results table.

## Runs

- `signoff sim signoff/pr_core.toml ea --corner fast`, extracted pr_ea: 42.61 dB at no load, 48.94 dB at 10 mA, 48.73 dB at 50 mA.
- The same with `--schematic`: 42.67 dB at no load.
- `--corner tt`: 47.14 dB extracted, 47.26 dB schematic. `--corner slow`: 47.31 dB extracted, 47.41 dB schematic.
- The conductances come from a plain ngspice copy of the fast run's deck on the schematic, read at the open-loop operating point with FB at its closed-loop level.
