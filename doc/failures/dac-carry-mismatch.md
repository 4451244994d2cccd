# Trim DAC step error at the major carry

With the first cut's unit, one 0.42/20 nfet_g5v0d10v5, the DAC's largest step error over its 32 codes reached 0.51 LSB in one of the five mismatch samples at tt, over the 0.5 LSB limit of dac_dnl. Of 20 samples at the slow corner, two were over the limit and the worst reached 0.65 LSB.

## Cause

The units run in weak inversion, where a unit's current mismatch is about 6 %. At the 15 to 16 carry, 16 units move against 15, so the step error there has a sigma of about 0.33 LSB. The cold slow corner is worst, because the thermal voltage is smallest there. The DIO level also rises by about 6 mV at tt from code 0 to code 31 as units leave the diode side, which gives about 0.1 LSB of step error at both ends of the range without any mismatch.

## Fix

Each unit is now two parallel chains of two 0.42/20 devices in series. The W/L of the group equals that of one device, so the step stays at 0.35 mV at tt, and the unit mismatch halves to about 3 %. The worst of the five samples is 0.34 LSB at tt, 0.43 at slow and 0.26 at fast on the schematic, and 0.15, 0.20 and 0.15 LSB on the extracted layout. Of 20 samples at slow on the extracted layout, the worst is 0.39 LSB.

The larger group loads DIO, the diode node of the amplifier's load mirror. The DAC and a copy of the load diode present 2.9 pF at tt, against 1.3 pF with the single-device unit and 5.4 pF with a group of three by three, and the layout adds 0.38 pF of wiring from DIO to VSS, mostly the gate poly beyond the channel. With Cc at 3 pF the two by two group cut the no-load phase margin at the fast corner from 54 to 46 degrees, and the three by three group to 40 degrees, so the larger group was not kept although it gave at most 0.20 LSB on the schematic. With Cc at 4.4 pF the margin there is 59 degrees with the drawn DAC.

## Runs

The step errors come from the `dac` bench: `signoff sim signoff/pr_core.toml dac --corner C --samples 5` with and without `--schematic` at tt, slow and fast, and `--samples 20` at slow. The DIO capacitance comes from an AC copy of the same bench at code 16. The phase margins come from `signoff sim signoff/pufferrail.toml stability --corner fast --samples 0` on the schematic, with each unit's netlist in place of pr_dac, and through a copy of the configuration with a layout key for pr_dac alone.
