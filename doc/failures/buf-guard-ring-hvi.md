# Gate buffer layout: thick oxide of the guard ring

The first layout of pr_buf placed the kit's medium-voltage substrate guard ring (sky130::mvsubconn_guard_draw) 1.5 um outside the follower's ring. Magic reported no error, but KLayout's deck reported hvi.1 (thick-oxide width under 0.6 um) along the top side of the guard ring.

## Cause

The guard ring's tap is 0.17 um wide, and its thick oxide came to 0.54 um along the top side, where it joined the follower's own only at the corners.

## Fix

A strip of medium-voltage p-tap 0.6 um wide is painted under each side of the ring, so that its thick oxide is wider than 0.6 um everywhere. Magic reports no error, KLayout's deck finds no violation and the layout matches its schematic.

## Runs

`make build/gds/pr_buf.gds` with Magic's `drc check` in the script, then `signoff run` with `--only drc,lvs` through a copy of signoff/pr_core.toml with pr_dac, pr_mirror and pr_latch undrawn.
