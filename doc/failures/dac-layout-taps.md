# Trim DAC layout: substrate taps and thick-oxide spacing

The first layout of pr_dac ringed the row of 20 um devices with a p-tap only. Magic's full rules then reported LU.2 (n-diffusion more than 15 um from a p-tap) at 96 places in the middle of the row. After a tap column was added between the two device columns, KLayout's deck reported hvi.2a (thick-oxide spacing under 0.7 um) at six places beside the dummy rows.

## Cause

Each series pair spans 44 um, so the inner ends of both devices stood more than 15 um from the ring. The tap column's thick oxide stood 0.55 um from the devices' own, and the ring's stood 0.61 um above the dummies and 0.14 um to the right of the devices. Magic fills such gaps in the top cell, but beside the dummy rows its fill left notches 0.025 um high.

## Fix

The columns stand 23.4 um apart, so the tap column's thick oxide clears the devices by 0.75 um on each side. The ring moved 0.2 um further from the dummy rows and 0.6 um further from the right-hand devices, which leaves at least 0.74 um of thick-oxide spacing everywhere, so no gap needs a fill. Magic reports no error, KLayout's deck finds no violation and the layout matches its schematic.

## Runs

`make build/gds/pr_dac.gds` with Magic's `drc check` in the script, then `signoff run signoff/pr_core.toml --only drc,lvs` through a copy of the configuration with only pr_dac drawn.
