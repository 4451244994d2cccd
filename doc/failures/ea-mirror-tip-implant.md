# Load mirror fingers too close for the tip implant

The first layout of pr_ea drew the load mirror's fingers with their guard rings overlapping, so that neighbouring fingers shared one p-tap. KLayout's deck and Magic's full rules both reported hvntm.2 (13 and 26 places) between every pair of fingers.

## Cause

Each nfet_g5v0d10v5 carries its own HV N tip implant, which stops 0.185 um short of the p-tap. Across a shared 0.29 um tap the two implants stand 0.68 um apart, under the 0.7 um spacing.

## Fix

The rings stand 0.3 um apart, which puts the implants 1.27 um apart. The mirror row grows by 8 um and is shifted so that no gate stub of the mirror comes within 2.2 um of a pair drain stub in the channel between the rows.

## Runs

`signoff run signoff/pr_core.toml --only drc,lvs` on pr_ea, through a copy of the configuration with only pr_ea and pr_rep drawn.
