# Systematic offset of the drawn trim latch

The first balanced layout of pr_latch had a systematic offset of +1.03 mV at tt without mismatch, read by bisection of the input difference at 0.9 V common mode on the extracted netlist. On the extracted netlist latch_history (benches/core/latch.sp) counted 3 wrong decisions, one at each common mode, because +1 mV after -100 mV read low.

## Cause

The devices were mirrored about x = 0, but several wires that touch OUTP and OUTN were not. Magic's extraction couples every net within its 8 um side halo, so nets well away from the core pairs still counted. The largest differences, from build/extracted/pr_latch.spice, were these:

| net | OUTP (fF) | OUTN (fF) | where |
|---|---|---|---|
| RST | 0.471 | 0.543 | only the OUTN gate stub below the core crossed the RST track |
| TAIL | 0.701 | 0.594 | the tail drain stub lay beside the OUTP drain of M4 |
| VAUX | 2.713 | 2.831 | the n-tap ring lay beside the OUTN drain of M5 |
| CLKB | 0.124 | 0.000 | the clock gate lies on the OUTP side of the output buffers |
| opposite buffer output | 0.008 | 0.237 | OUTPB crossed the OUTN spine on its way to M28, and OUTNB crossed nothing |

The latch runs on a 1 uA tail, so it integrates little charge before it regenerates, and a fraction of a femtofarad matters. Each difference was added to the other side of the extracted netlist in turn, and the offset bench at tt was rerun:

| capacitance added | offset (mV) |
|---|---|
| none | +1.03 |
| 0.072 fF from RST to OUTP | +0.44 |
| 0.229 fF from OUTNB to OUTP | +0.62 |
| 0.124 fF from CLKB to OUTN | +0.79 |
| 0.118 fF from VAUX to OUTP | +0.79 |
| 0.107 fF from TAIL to OUTN | +1.14 |

RST, which falls at the start of every evaluation, costs about 8 mV/fF. CLKB, the opposite buffer output and a static load each cost about 2 mV/fF.

## Fix

layout/pr_latch.tcl now gives both sides the same wiring:

- Both NMOS gate stubs below the core run to the lower track, across RST, with pads at both tracks, and both PMOS gate stubs above the core run to the upper track with pads at both.
- Both metal3 spines carry the same pads at the four gate tracks and end at the same height.
- A TAIL stub at x = 9.655 mirrors the tail drain stub beside M5.
- OUTNB reaches left across the OUTP spine on the track below OUTPB, as OUTPB reaches right across the OUTN spine.
- CLKB crosses both spines on a metal2 track at y = -15.2, and a 0.6 um finger over the OUTN buffer gate stub makes up for the clock gate beside OUTP.
- Metal1 and metal2 shields on TM lie between each buffer and its neighbours in the logic rows.

After the fix every coupling of OUTP to another net is within 0.013 fF of the matching coupling of OUTN, except three. The coupling to the own buffer output is 1.498 fF against 1.572 fF. VAUX (2.697 against 2.864 fF) and VSS (5.125 against 4.944 fF) differ by opposite amounts, and both are static, so their sum agrees within 0.014 fF. The totals are 16.005 and 16.073 fF.

## Results

| run | figure |
|---|---|
| offset bench, tt, no mismatch, extracted | +0.03 mV (bisection step 0.06 mV) |
| latch_history, tt, slow, fast, extracted | 0 wrong decisions |
| trim, tt, 10 samples, drawn latch extracted, the rest schematic | code error 0 to 1 (4 samples at +1), trimmed offset at most 0.36 mV |
| drc and lvs (`signoff run` with only pr_latch drawn) | pass, 2406 um2 |
