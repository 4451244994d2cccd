# One wrong latch decision in the trim at the slow corner

In the sign-off run the trim bench's slow mismatch sample 1 ended at code 13, three codes from the best code of the 32-code DC sweep (16), and the row trim_code_error (at most one code) failed there. The other 29 samples at the three corners ended within one code.

## Cause

Re-running that sample with EA, DIO, the latch clock and CMP saved shows every trial read right except the one at code 14. There EA stood 118 mV above DIO (1.033 V against 0.915 V) when the clock fell, the latch evaluated (EA kicked by 7 mV), and CMP stayed low. The latch's own bench resolves 118 mV and 1 mV at common modes of 0.5 to 1.3 V at the slow corner without mismatch, so the wrong decision needs this sample's mismatch and its history. The latch also fires on the falling edges inside the equalize clock, where its input is zero, so it enters each real decision from a random state. Which of these sets the failure was not found.

## State

Not fixed. The row stays on signoff/pending with its figure. The DC output of that sample still meets the specification's 2 % (its offset after trim is 0.58 mV at the amplifier input).
