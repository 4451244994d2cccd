# Gate buffer with its n-well on VAUX cannot reach the no-load gate level

With the PMOS source follower's n-well on VAUX, as first planned to gain headroom at the fast corner, the regulator at typical went out of regulation below about 1 mA. In a transient from 10 mA down to no load VOUT rose to 1.33 V and the simulation then failed.

## Cause

The body effect raised the follower's VSG to 1.5 V at 20 uA. With EA at its lowest (about 0.19 V), PG could not fall below 1.7 V, while no load needs PG near 1.6 V at typical.

## Fix

The follower sits in its own n-well tied to PG. Its VSG at 20 uA is then about 1.1 V, and EA sits within 0.1 V of DIO from 0 to 50 mA. The fast-corner ceiling on EA is kept instead by the input pair's n-well on VAUX. That lifts the tail node, and the headroom bench shows at least 0.6 V beyond saturation on the FB-side input device at every corner and load.

## Runs

The failing figures come from plain ngspice decks of the draft core at tt, run on the schematic while designing and not kept. The headroom figures come from the sign-off run.
