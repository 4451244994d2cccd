# One wrong latch decision in the trim at the slow corner

In the sign-off run the trim bench's slow mismatch sample 1 ended at code 13, three codes from the best code of the 32-code DC sweep (16), and the row trim_code_error (at most one code) failed there. The other 29 samples at the three corners ended within one code.

## Cause

The first latch reset itself once it had decided. A completion gate raised DONE when the decision latch agreed with OUTP or OUTN, and DONE drove the reset. DONE and DONEB formed a loop of their own while the clock was low: DONE high held DONEB low, which turned on the keeper of DONE and opened its only pull-down. "Done" was therefore a stable state that needed no decision.

The trim bench at slow, sample 1 (schematic, `signoff sim signoff/pufferrail.toml trim --corner slow --samples 10`, rerun with the latch nodes saved) shows the event at code 14, with EA 118 mV above DIO. At 140.027 us OUTN was regenerating upward (1.28 V, OUTNB still at 2.70 V, OUTPB at 3.0 V, Q low), so no pull-up path of DONE was on. Within one 1.1 ns time step DONE went from 0 V to 2.07 V, RST rose and cleared OUTP and OUTN before the decision latch had moved. The latch kept the state of the decision made during the equalize clock before it, where the input is zero and this sample always read low, so CMP stayed low. The completion gate also favoured the stored state, because confirming it took one gate and overturning it took three.

## Fix

pr_latch is now a plainly clocked StrongARM. RST is high while CLKA is high or TM is low, and low only in the evaluation half of the clock, so the core is reset on every clock and nothing inside it decides when to reset. The decision is held in a NAND latch behind one inverter on each output. It follows whichever output regenerates last and holds through reset, so a transient crossing of an inverter threshold cannot commit a decision. The tail (0.42/20 from VAUX) stays on for all of trim, so TAIL does not step at the clock. TM low holds QB high and CMP low, which also gives every testbench a known starting state. The cell has 35 devices instead of 51.

The input pair grew from 4/4 to 8/4 and the latch pairs from 1/1 to 2/2. The offset bench (bisection at 0.9 V common mode, tt, 20 mismatch samples, schematic) gives a sigma of 3.8 mV, with samples from -7.2 to 6.7 mV. The 4/4 pair with 1/1 latch pairs gave 5.4 mV.

The first drawn latch had a systematic offset of +1.0 mV at tt without mismatch, from wiring that was not mirrored about the core, and on the extracted netlist it read +1 mV as negative. The layout now balances OUTP and OUTN to every other net (doc/failures/latch-layout-offset.md), and the offset is +0.03 mV.

## Results

| run | figure |
|---|---|
| trim, slow, 10 samples, schematic | code error 0 to 1 (7 samples at +1) |
| trim, tt, 10 samples, schematic | code error 0 to 1 (2 samples at +1) |
| trim, fast, 10 samples, schematic | code error 0 in every sample |
| latch_history (benches/core/latch.sp), tt, slow, fast, schematic | 0 wrong decisions |
| latch (benches/latch.sp), tt, slow, fast, schematic | latch_ok 1, t_resolve 57 to 79 ns |
| trim, tt, 10 samples, drawn latch extracted | code error 0 to 1 (4 samples at +1) |
| latch_history, tt, slow, fast, extracted | 0 wrong decisions |
| offset bench, tt, no mismatch, extracted | +0.03 mV |

Sample 1 at slow now ends at code 16, the best code.

## Known residue

The search and the DC sweep do not balance at the same point. From the found codes and the sweep's zero crossings, the search balances 0.94 to 1.1 LSB above the sweep at slow (about 0.2 mV at the amplifier input), 0.70 to 0.79 LSB above it at tt and 0.24 to 0.54 LSB above it at fast. With the 4/4 pair the shift at slow was 0.53 to 0.67 LSB, so it grows with the pair's width. That points to the charge that the pair draws from its gates at the start of evaluation, which lands on EA (high-impedance in trim) while DIO sits on the load mirror's diode. The search ends at the highest code that still reads positive, so the shift turns its rounding down into rounding up, and at slow most samples end one code above the best. A narrower, longer pair of the same area should reduce the shift without raising the offset.
