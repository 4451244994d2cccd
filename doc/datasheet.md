# PufferRail datasheet

PufferRail is a SKY130 linear regulator for a 1.2 V processor-core domain. An NMOS source follower delivers 0 to 50 mA from VIN (1.62 to 1.98 V) into the core's 2 nF of on-die decoupling, with no external capacitor. The amplifier, gate buffer, bias, power-good and trim circuits run from an auxiliary rail, VAUX (3.0 to 3.6 V), so the pass gate can rise above VIN. After power-up a 5-bit search trims the amplifier's offset, and the output stays within ±2 % from no load to full load and from -40 to 125 C.

A follower's output pole moves by more than three decades across load. PufferRail keeps its loop in step with it by load-tracking adaptive bias. A replica of the pass array shares its gate and source, and a PMOS mirror returns about 0.1 % of the load current to the amplifier tail (held by a clamp to about 3 uA at 10 mA and 4.6 uA at 50 mA) and about 0.7 % to the gate buffer. Crossover and the gate pole then follow the output pole at every load, while the regulator draws 31 uA at no load (typical, extracted core, run A).

## Block diagram

```
                    VIN (1.62-1.98 V)
                     | drain
 REF --->+--------+  EA  +--------+  PG  +------------+
         | pr_ea  |----->| pr_buf |----->|pass 1.75 mm|---+--> VOUT --+-- 0.2 ohm + 2 nF
 FB ---->| pr_dac |      | PMOS SF|      |rep 1.7 um  |   |           +-- core current
         +--------+      +--------+      +------------+   |
           ^   ^ tail       ^ pull-up        | replica    |
           |   +------------+----- pr_mirror <+ drain      |
           |                                               |
           +---- FB <-------------- pr_div (R1 = R2, C1) <-+ VSENSE
  EA, DIO |
          v
     pr_latch --CMP--> trim_sar.sv --TRIM[4:0], TRIM_MODE, EQ--> pr_ls --> amplifier, DAC, buffer
  pr_bias (beta multiplier) and pr_pgood (bias, VIN and VAUX good) on VAUX
```

| block | contents |
|---|---|
| pr_ea | PMOS-input five-transistor amplifier in g5v0d10v5, with a 4.4 pF cap_mim_m3_1 compensation capacitor on EA |
| pr_dac | 5-bit binary current DAC on the amplifier's diode side, which trims its offset in steps of about 0.34 mV |
| pr_buf | PMOS source follower that drives the pass gate from VAUX |
| pr_pass, pr_rep | g5v0d10v5 NMOS pass array (1.75 mm) and its 1.7 um replica, in an isolated p-well with body tied to source |
| pr_mirror | PMOS mirror that returns the replica's current to the amplifier tail and the buffer |
| pr_div | res_high_po divider by two, 10 uA, with a feedforward capacitor across the upper resistor |
| pr_latch | g5v0d10v5 StrongARM latch that compares EA with the amplifier's diode node during the trim |
| trim_sar | SystemVerilog successive-approximation search, from VIN |
| pr_ls | level shifters from VIN to VAUX for the trim code and mode |
| pr_bias, pr_pgood, pr_discharge | self-biased reference, power-good detector and the VOUT discharge path |
| pr_boost | start-up boost: current into the amplifier tail while FB lies well below REF, none in regulation or trim |
| pr_clkgate | holds the trim latch in reset while EA and DIO are shorted |

## Ports

| port | direction | range | description |
|---|---|---|---|
| VIN | power | 1.62-1.98 V | pass drain and the logic's supply |
| VAUX | power | 3.0-3.6 V | amplifier, buffer, mirror, bias, power-good, latch and level shifters |
| VSS | ground | 0 V | single ground |
| VOUT | output | 1.2 V, 0-50 mA | pass and replica sources, divider top |
| REF | input | 0.6 V | reference, loaded only by gates and switches |
| CLK | input | VIN levels, 100 kHz | latch and search clock; outside trim it moves only two gate inputs, and you can keep it running |
| EN | input | VIN levels | low holds the logic in reset with the pass gate clamped; may be tied to VIN |
| READY | output | VIN levels | asserted once the trim is done and the loop is closed |

The cell without its logic, `pr_reg`, adds VSENSE (the divider top, which the top cell ties to VOUT), TRIM4 to TRIM0, TRIM_MODE, EQ (equalise, from the logic), CMP (the latch's decision) and PGOOD. You can use it to hold a trim code of your own or to break the loop at VSENSE.

## Operating conditions

| condition | range |
|---|---|
| VIN | 1.62 to 1.98 V, arriving through 1 nH and 0.1 ohm |
| VAUX | 3.0 to 3.6 V |
| junction temperature | -40 to 125 C |
| load current | 0 to 50 mA; load steps start from 0.5 mA |
| output capacitance | 2 nF of cap_mim_m3_1 on die, with 0.2 ohm of grid resistance; no external capacitor |
| REF | 0.6 V from a low-impedance source |
| CLK | 100 kHz, VIN levels |

The corners used below are typical (tt, VIN 1.8 V, VAUX 3.3 V, 27 C), slow (ss, VIN 1.62 V, VAUX 3.0 V, -40 C, high passives) and fast (ff, VIN 1.98 V, VAUX 3.6 V, 125 C, low passives).

## Power-up and supply order

pr_pgood holds the logic in reset, clamps the pass gate, turns the mirror shares off, forces every level shifter (the trim mode with them) and discharges VOUT through pr_discharge until the bias runs, VIN is above about 1.43 V and VAUX above about 2.7 V (2.58 V falling). After reset the search waits two clocks, then takes two clocks a bit, MSB first. In the first clock of each bit the trial code is set and EA is shorted to the diode node; in the second the short opens, the latch fires on the falling clock edge and the logic samples CMP on the next rising edge. The latch's clock is CLK or EQ (pr_clkgate), so the latch stays in reset through the first clock and its reset edge never falls on a trial. After the fifth bit the logic releases the loop and asserts READY, 12 clocks (120 us at 100 kHz) after reset ends. The compensation capacitor and the buffer gate are held at VSS during the trim, so VOUT rises under the loop at release. While FB lies more than about 50 mV below REF, the start-up boost (pr_boost) adds up to 0.25 to 0.45 uA to the amplifier's tail, so VOUT reaches about 1.1 V within 25 us of release and the main pair settles the rest. The boost carries nothing in regulation and is off in trim.

You can bring the supplies up in either order. With VAUX first and VIN held at 0 V, VAUX draws at most 36.4 uA and VOUT stays at VIN (extracted core, run A). A dip of VIN below the power-good threshold resets the logic, discharges VOUT, and runs the search again once VIN returns. The search then finds the same code or, at typical after a 1 us dip at no load, the one next to it. A dip of VIN to 0 V at no load leaves VOUT more than 0.3 V above VIN.

Note the following when you load the regulator:

- A step from no load to 1 mA with a 1 us edge dips VOUT by 220 mV at typical, 177 mV at slow and 281 mV at fast, and VOUT then peaks at 1.245 V, 1.229 V and 1.264 V as the loop and the start-up boost catch up (the first step of the power-up bench's load staircase, against the mean of the 10 us before it, extracted core, run A). At no load the pass carries only the divider's 10 uA and the loop crosses over near 5 kHz. Keep at least 0.5 mA drawn if the core can step from idle.
- A load release from 50 to 0.5 mA overshoots by 109 mV at typical, 103 mV at slow and 128 mV at fast (bench loadstep, extracted core, run A), because only the divider and the load discharge VOUT. A current-sink path for load release is not in this revision.
- There is no over-current limit.

## Electrical characteristics

Every figure below names its run (see Runs). Figures on the extracted core come from run A, with the six core leaves (pr_ea with its capacitor, pr_dac, pr_buf, pr_rep, pr_mirror and pr_latch) simulated from their extracted layouts and the rest from the schematic netlists. The wiring between the leaves is not drawn, so spice/pr_core.spice keeps estimated loads for it. Schematic figures come from run B, without mismatch, so the rows that need mismatch samples are empty there. Model figures come from run C. The agreement at tt is also a row of run A, which runs the same bench on the same samples.

| row | limit | tt, extracted (A) | slow, extracted (A) | fast, extracted (A) | tt, schematic (B) | slow, schematic (B) | fast, schematic (B) | model, tt / slow / fast (C) |
|---|---|---|---|---|---|---|---|---|
| DC output error after trim, 0-50 mA, 5 samples | at most 2 % | 0.25 % | 0.20 % | 0.35 % |  |  |  | 0.55 / 0.50 / 0.70 % (C) |
| least phase margin, 14 loads from 0 to 50 mA | at least 45 deg | 64.9 | 68.2 | 61.5 | 63.9 | 67.7 | 60.0 |  |
| undershoot, 0.5 to 50 mA in 1 us | at most 150 mV | 102 | 79 | 136 | 100 | 78 | 133 |  |
| undershoot at 125 C, worst of VIN 1.62 and 1.98 V with VAUX 3.0 and 3.6 V | at most 150 mV | 154 (misses 150 mV in 1 of 4) | 162 (misses 150 mV in 3 of 4) | 147 | 152 (misses 150 mV in 1 of 4) | 160 (misses 150 mV in 2 of 4) | 145 |  |
| quiescent current, no load | at most 50 uA, tt | 31.4 |  |  | 31.3 |  |  |  |
| quiescent current, 50 mA | at most 1000 uA, tt | 367 |  |  | 363 |  |  |  |
| rejection from VIN at 10 kHz, 50 mA | at least 40 dB | 58.0 | 51.4 | 60.0 | 58.6 | 51.9 | 60.6 |  |
| rejection from VIN at 10 kHz, 50 mA, 125 C, VIN 1.62 V, least of VAUX 3.0 and 3.6 V | at least 40 dB | 44.0 | 41.7 | 46.0 | 44.5 | 42.2 | 46.5 |  |
| enable to VOUT within 2 %, search included | at most 400 us | 179 | 204 | 151 | 159 | 190 | 147 |  |
| VOUT at 10 mA after power-up (function) | 1.176-1.224 V | 1.1982 | 1.1990 | 1.1969 | 1.1982 | 1.1990 | 1.1969 |  |
| local loop gain through the replica | at most -6 dB | -6.9 | -6.3 | -7.5 | -6.8 | -6.0 | -7.4 |  |
| bias start-up, slow and fast VAUX ramps | at most 50 us | 2.3 | 3.2 | 1.7 | 2.3 | 3.2 | 1.7 |  |
| worst model - transistors on DC output, codes 0, 16, 31 and found, 0-50 mA, 5 samples | at most 3 mV, tt | 0.15-0.18 (A) | 0.14-0.31 (C) | 0.12-0.32 (C) |  |  |  |  |
| trimmed accuracy of 2000 model parts, worst (stretch) | at most 2 %, tt | 0.55 % (A) |  |  |  |  |  |  |
| trim logic testbench failures | 0 | 0 (no corners) |  |  |  |  |  |  |
| trim logic outputs unknown after reset, Icarus | 0 | 0 (no corners) |  |  |  |  |  |  |
| routed trim logic, worst setup and hold slack, 5 % derate | at least 0 ns | 0.107 (timed at slow and fast) |  |  |  |  |  |  |
| routed trim logic, DRC, antenna and unrouted nets | 0 | 0 |  |  |  |  |  |  |
| trimmed amplifier offset, worst of 10 samples (stretch) | at most 1 mV | 0.32 mV |  |  |  |  |  |  |
| untrimmed amplifier offset, 10 samples (stretch) | reported | 0.07-1.33 mV |  |  |  |  |  |  |
| rejection from VIN at 100 kHz, 50 mA (stretch) | at least 30 dB | 38.8 | 32.2 | 41.1 | 39.5 | 32.8 | 42.0 |  |
| VOUT peak at release of the loop | at most 1.26 V | 1.199 | 1.200 | 1.198 | 1.199 | 1.200 | 1.199 |  |
| amplifier headroom beyond saturation | at least 0.2 V | 0.49 | 0.63 | 0.26 | 0.49 | 0.63 | 0.26 |  |
| the same at ff, 125 C, VIN 1.62 V, VAUX 3.0 V | at least 0.2 V |  |  | 0.114 (unmet) |  |  | 0.114 (unmet) |  |
| start-up boost current in regulation, FB 10 mV below REF to 0.3 V above | at most 0.5 nA | 0.004 | 0.003 | 0.024 |  |  |  |  |
| start-up boost current in trim, FB at 0 V | at most 0.5 nA | 0.011 | 0.008 | 0.039 |  |  |  |  |
| start-up boost current at release, FB at 0 V | at least 0.05 uA | 0.33 | 0.25 | 0.45 |  |  |  |  |
| trim code against the best of the offset sweep, 10 samples | at most 1 code | 0-1 | 0-1 | 0-1 |  |  |  |  |
| trim code with VAUX late, against code 16 | at most 1 code | 0 | 0 | 0 | 0 | 0 | 0 |  |
| latch decision at 1 mV, both signs | both right | right | right | right | right | right | right |  |
| DC error trimmed at one end of the temperature range, run at the other, 5 samples | at most 2 % | 0.40 % | 0.52 % | 0.19 % |  |  |  | 0.69 / 0.89 / 0.52 % (C) |
| VAUX current with VIN held at 0 V | at most 100 uA | 25.4 | 18.1 | 36.4 | 25.4 | 18.1 | 36.4 |  |
| VOUT above VIN, VAUX first | at most 0.3 V | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |  |
| VIN up to VOUT within 2 %, VAUX first | at most 400 us | 187 | 206 | 155 | 162 | 193 | 149 |  |
| trim code after VAUX first, against code 16 | at most 1 code | 0 | 0 | 0 | 0 | 0 | 0 |  |
| VOUT above VIN in VIN dips to 0.3 V and to 1.2 V for 20 us, 0 and 10 mA, 1 and 10 us edges | at most 0.3 V | 0.20 | 0.15 | 0.24 | 0.21 | 0.15 | 0.24 |  |
| return within 2 % after a VIN dip | at most 400 us | 187 | 208 | 155 | 162 | 195 | 150 |  |
| search run again after each dip, and its code against the first | READY falls, at most 1 code | yes, 0 | yes, 0 | yes, 0 | yes, 0 | yes, 0 | yes, 0 |  |

Figures in parentheses are at corners that the specification does not judge. Rows marked (stretch) gate nothing. The rows at 125 C, the rows from the release peak down to the last, and the model's trimmed accuracy are the project's own checks beside the specification's. The rows at 125 C run the corner's transistors and passives at 125 C with each crossing of VIN 1.62 and 1.98 V and VAUX 3.0 and 3.6 V (the undershoot) or with VIN 1.62 V (the rejection), and give the worst case. The undershoot misses 150 mV at 125 C with slow and typical transistors: four of the twelve cases exceed it, the worst by 12.1 mV at slow with VIN 1.98 V and VAUX 3.0 V, and the row stands on signoff/pending (doc/failures/load-step-hot.md). The rejection at 10 kHz meets 40 dB at 125 C with VIN 1.62 V at every corner. The local loop at slow has little room, -6.3 dB on the extracted core and -6.0 dB on the schematic, against -6 dB. Run B has no mismatch, so its cells are empty in the rows that need samples. The model's column is the worst of 2000 drawn parts, which the five transistor samples of run A cannot show, so it stands beside them rather than in their place.

### Drawn core

The drawn core has a sign-off of its own (run D), which judges each leaf alone from its extracted layout at every corner.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| amplifier DC gain, EA loaded by the buffer, 0, 10 and 50 mA | at least 44 dB | 47.2 | 47.3 | 46.7 |
| trim DAC step error, 5 samples | at most 0.5 LSB | 0.15 | 0.20 | 0.15 |
| gate buffer bandwidth into the pass gate, no load | at least 5 MHz | 13.5 | 16.0 | 11.3 |
| replica share at 10 mA | 500-2000 ppm | 1023 | 831 | 1194 |
| buffer share error, 1, 10 and 50 uA | at most 10 % | 2.6 | 1.8 | 9.2 |
| latch decisions after an opposite one | 0 wrong | 0 | 0 | 0 |
| amplifier DC gain at ff, 125 C, VIN 1.62 V, VAUX 3.0 V (project's own) | at least 44 dB |  |  | 43.5 (unmet) |

Every row comes from run D. The amplifier's gain at ff and 125 C with VIN 1.62 V and VAUX 3.0 V is a row of the project's own, ea_gain_low_supply, and misses its 44 dB (see Open items). The leaves pass DRC in KLayout and Magic and match their schematics in netgen. Their areas are 14612 um2 (pr_ea with its capacitor), 6291 um2 (pr_dac), 3295 um2 (pr_buf), 152 um2 (pr_rep), 1561 um2 (pr_mirror) and 2406 um2 (pr_latch).

![Drawn core leaves](plots/core_layout.png)

## Model

The model in model/ predicts the spread of the DC output error after the trim, which five transistor samples cannot show. It is run by bench model (`python3 -m model.bench`), which simulates the blocks of the part at the corner being judged and takes every parameter from them:

| parameter | from |
|---|---|
| systematic offset over load | the nominal part in its own loop (mismatch off), codes 0, 16 and 31, loads 0 to 50 mA |
| amplifier gain and its share of the systematic offset | the nominal part at balance at 10 mA |
| DAC step and its change over load | the same two decks, step from codes 0 to 31 |
| the part's input offset, step and divider ratio | the sample at balance at 10 mA, at both ends of the temperature range |
| trim-mode crossing (the code at which the latch's answer changes sign) | the sample in trim mode, codes around the one that its offset and step predict |
| spread of those terms | the same decks on eight more mismatch seeds, as a mean and covariance |

The output error of a part at code n is (REF + Vsys + Vos - (n - 16) LSB) / beta - 1.2 V, with Vsys the systematic offset at the load, Vos the part's own offset and beta the divider ratio. The model draws 2000 parts from the spread, runs the search as trim_sar does on each, and reports the mean, sigma and worst of each part's worst error over load and the share inside 2 %, both at the trim temperature and at the other end of the range. A part trimmed at typical (27 C) or slow (-40 C) is run at 125 C, and one trimmed at fast (125 C) is run at -40 C.

### Trimmed accuracy

The figures come from run C, bench model_spread at each corner, which draws 2000 parts from the spread of the part terms on the eight seeds of the bench. The DAC step is the range over the five samples of bench model in the same run.

| figure | tt | slow | fast |
|---|---|---|---|
| trim temperature, and the other end of the range | 27 C, 125 C | -40 C, 125 C | 125 C, -40 C |
| amplifier gain at balance, 10 mA | 49.7 dB | 49.4 dB | 49.1 dB |
| systematic offset at the input, 10 mA | -0.92 mV | -0.51 mV | -1.57 mV |
| input offset sigma of the spread | 0.80 mV | 0.81 mV | 0.79 mV |
| DAC step at the input, 10 mA | 0.352-0.358 mV | 0.207-0.211 mV | 0.543-0.550 mV |
| worst error over load, mean / sigma, trimmed and run at the trim temperature | 0.23 / 0.10 % | 0.18 / 0.08 % | 0.33 / 0.10 % |
| the same, worst of 2000 parts, and the share inside 2 % | 0.55 %, 100 % | 0.50 %, 100 % | 0.70 %, 100 % |
| worst error over load, mean / sigma, run at the other end of the range | 0.38 / 0.10 % | 0.45 / 0.14 % | 0.15 / 0.08 % |
| the same, worst of 2000 parts, and the share inside 2 % | 0.69 %, 100 % | 0.89 %, 100 % | 0.52 %, 100 % |

The DAC's step is smallest at -40 C and grows with temperature, so a part trimmed cold and run hot carries the largest error. Even so the worst of 2000 parts stays below half the limit.

![Trimmed accuracy, model](plots/accuracy.png)

### Agreement with the transistors

Bench model simulates the whole regulator (pr_reg with the logic) on each mismatch sample: it runs the search, then holds codes 0, 16, 31 and the code found at loads of 0, 1, 10, 25 and 50 mA. model.dc_agree_mv is the worst |model - transistors| on VOUT over those points. The specification holds it to 3 mV at typical, on five mismatch samples.

| figure | tt (C) | slow (C) | fast (C) |
|---|---|---|---|
| model.dc_agree_mv, 5 samples | 0.15-0.18 | 0.14-0.31 | 0.12-0.32 |
| code found by the search on the transistors | 12-18 | 9-19 | 13-17 |

The comparison is made at the code that the transistors found, so a search that ends on another code in the model does not enter model.dc_agree_mv.

A planted slip in the DAC (tests/faults/dac_bit3_lines_swapped.patch, bit 3's two lines swapped) moves model.dc_agree_mv to 12.0-12.4 mV over the five samples at tt in the sign-off (run A), and the row catches it.

### Output noise

Bench model_spread also runs .noise on the nominal part at 0, 10 and 50 mA, in normal mode at code 16, and integrates the output noise from 100 Hz to 10 MHz. These figures are an estimate. ngspice has no periodic noise analysis, and the clocked latch is idle in normal mode, so its noise is not in them. The bench checks that the poly resistors of the divider make noise, and runs .noise without KLU.

| figure | tt, 0 mA | tt, 10 mA | tt, 50 mA | slow, 0 / 10 / 50 mA | fast, 0 / 10 / 50 mA |
|---|---|---|---|---|---|
| output noise, 100 Hz to 10 MHz | 69 uV | 111 uV | 87 uV | 53 / 94 / 64 uV | 90 / 129 / 106 uV |
| spot noise at 10 kHz | 478 nV/rtHz | 103 nV/rtHz | 95 nV/rtHz | 288 / 95 / 88 | 750 / 114 / 105 |
| spot noise at 1 MHz | 0.32 nV/rtHz | 54 nV/rtHz | 43 nV/rtHz | 0.29 / 44 / 28 | 0.36 / 65 / 55 |

The figures come from run C. Each block's share of the integrated noise power at tt:

| block | 0 mA | 10 mA | 50 mA |
|---|---|---|---|
| amplifier (pr_ea) | 61.8 % | 33.2 % | 52.0 % |
| replica (pr_rep) | 26.7 % | 51.1 % | 26.1 % |
| divider (pr_div) | 0.4 % | 6.2 % | 11.4 % |
| bias (pr_bias) | 4.8 % | 2.6 % | 3.5 % |
| mirror (pr_mirror) | 3.3 % | 3.7 % | 2.4 % |
| trim DAC (pr_dac) | 2.9 % | 1.4 % | 2.1 % |
| buffer (pr_buf) | 0.05 % | 1.7 % | 2.3 % |
| pass array and the rest | 0.1 % | 0.1 % | 0.1 % |

At no load the loop crosses over near 5 kHz, so the amplifier's noise reaches VOUT up to about that frequency and falls steeply above it. At 10 mA the replica is the largest share.

![Output noise estimate](plots/noise.png)

## Trim logic

trim_sar is synthesisable SystemVerilog, simulated in ngspice through d_cosim with Verilator. Bench logic runs a self-checking testbench of trim_sar around a behavioural comparator with a stated offset per code, over every offset of the DAC's range in tenths of a code, with EN and PGOOD falling in the middle of the search and a stopped clock, and an Icarus reset test that fails on any unknown output. Bench flow runs the PDK's stock OpenROAD flow on trim_sar for sky130hd (`make flow`) and times the routed block with a 5 % derate and a hold margin.

| figure | limit | value |
|---|---|---|
| logic.failures: searches that end off the best code, or that a drop or a stopped clock leaves in a wrong state (433 searches) | 0 | 0 |
| logic.unknown_after_reset: unknown output bits after EN or PGOOD is released (47 checks) | 0 | 0 |
| flow.worst_slack_ns: worst setup or hold slack at ss, 1.60 V, -40 C and ff, 1.95 V, -40 C | at least 0 ns | 0.107 |
| flow.violations: DRC, antenna and unrouted nets of the routed block | 0 | 0 |

The kit's sky130hd Liberty stops at 100 C, so the flow times the slow and fast libraries at -40 C. A planted slip in the logic (tests/faults/sar_one_bit_short.patch, the search ending on the decision of bit 1, so bit 0 keeps its trial value) is caught by the testbench.

## Curves

![Phase margin over load](plots/phase_margin.png)
![Load step](plots/loadstep.png)
![Input rejection](plots/psrr.png)
![Power-up at typical](plots/powerup_tt.png)

`scripts/plots.py` draws these from the spec folder of a run (`make plots` after `make signoff`): the first four from run A, and the accuracy and noise plots from bench model_spread at tt, which runs the spread of the part terms and the noise budget once, the noise on the nominal part. `scripts/layout_png.py` draws the core from the built GDS (`make layout-plot`).

## Open items

The sign-off's last line is SIGNOFF OPEN, and only SIGNOFF PASS is signed off. signoff/pending lists what stays open:

| item | status |
|---|---|
| planted fault with C1 across the lower divider resistor | a listed miss: the least phase margin is still 50.9 degrees at fast on the drawn core, so no row catches the slip |
| p-well and deep n-well junctions of pr_pass and pr_rep | not in the netlist, because the kit's level-3 diode models lose current under reverse bias in ngspice 45 (doc/failures/well-diode-models.md). The supply-order and dip rows read VOUT - VIN against 0.3 V instead of a junction current |
| search against known offsets (`make dr4`) | over the 65 offsets from -8 to +8 LSB the search ends on the best code at 42 at slow and 35 at fast, and one code below it at the others (drawn core, no mismatch, revision 1bf3eae; doc/failures/trim-latch-reset-kick.md) |
| amplifier gain and headroom at ff, 125 C, VIN 1.62 V, VAUX 3.0 V (rows ea_gain_low_supply and amp_headroom_low_supply) | 43.5 dB against 44 dB and 0.114 V against 0.2 V; not mended after three attempts (doc/failures/ea-low-supply-headroom.md) |
| undershoot at 125 C over the supply crossings (row undershoot_hot) | misses 150 mV at 125 C with slow and typical transistors, 162.1 mV at worst; out of reach after three attempts (doc/failures/load-step-hot.md) |
| layout of pr_boost | not drawn; simulated from its schematic |
| release path, over-current limit and fast wake from no load | not in this revision (doc/design_review.rst, N1 to N4) |

## Runs

| run | command | what it simulates |
|---|---|---|
| A | `signoff run signoff/pufferrail.toml` in `make test` (CI) on a fresh clone of revision a890092 (later commits change only documents); the plots come from the CI run of 46d711e, whose figures are the same | six core leaves from their extracted layouts, the rest from schematic netlists; the mismatch samples that each row names |
| B | `signoff sim signoff/pufferrail.toml stability loadstep psrr adaptive powerup headroom bias latevaux latch vauxfirst dips --corner tt,slow,fast --schematic --samples 0` on revision 2ceac2a | schematic netlists alone, without mismatch |
| C | `signoff sim signoff/pufferrail.toml model --corner tt,slow,fast --samples 5` on revision 2ceac2a, and `signoff sim signoff/pufferrail.toml model_spread --corner tt,slow,fast` on revision 411c1de | the model bench on the extracted core leaves, 5 mismatch samples a corner, and the spread bench on the nominal part with its eight seeds |
| D | `signoff run signoff/pr_core.toml` in the same CI run as A | each drawn leaf alone from its extracted layout |

Every run uses fixed mismatch seeds, so a rerun on the same revision gives the same figures.
