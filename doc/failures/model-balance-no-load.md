# Model balance at no load

The first model took the amplifier's offset, gain and DAC step at every load from a bench loop that holds EA equal to DIO through the sense input. At 10 and 50 mA its prediction of the closed loop was within 0.1 mV at the input, but at no load it was 1.7 mV off at VOUT for codes 0 and 31 (tt, sample 1).

## Cause

At no load, holding EA at DIO pulls the pass gate low, and the replica's current then lifts VOUT to about 2.3 V. The tail share, and with it the DAC step, is then that of a state that the regulator never reaches (0.318 mV a code against 0.340 mV in the loop).

## Fix

The systematic offset and the step over load now come from the nominal part in its own loop (MC_MM_SWITCH off), and only the part's own offset, step and divider ratio come from the balance loop, at 10 mA. The worst model - transistors difference fell to 0.12-0.38 mV at tt.

A second slip: a `.option seed` line after the sign-off header does not change the mismatch draw, so every spread seed gave the same part. The bench now writes a copy of the header with its seed line replaced.
