# PufferRail

PufferRail is a SKY130 linear regulator for a 1.2 V processor-core domain. An NMOS source follower delivers 0 to 50 mA from a 1.62 to 1.98 V input (VIN) into the core's 2 nF of on-die decoupling, with no external capacitor. The amplifier, gate buffer, bias and trim circuits run from a 3.0 to 3.6 V auxiliary rail (VAUX), so the pass gate can rise above VIN. A power-up search trims the amplifier offset before the loop is closed.

The follower's output pole moves by more than three decades across load. PufferRail keeps the loop in step with it by load-tracking adaptive bias. A replica of the pass array shares its gate and source, and a PMOS mirror returns 0.1 % of the load current to the amplifier tail (clamped near 3 uA) and 0.7 % to the gate buffer. Crossover and the gate pole therefore follow the output pole at every load.

## Block diagram

```
                    VIN (1.62-1.98 V)
                     | drain
 REF --->+--------+  EA  +--------+  PG  +-------------+
         | pr_ea  |----->| pr_buf |----->| pr_pass 1.5mm|--+--> VOUT --+-- 0.2 ohm + 2 nF
 FB ---->| pr_dac |      | PMOS SF|      | pr_rep 1.5um|  |           +-- core current
         +--------+      +--------+      +-------------+  |
           ^   ^ tail       ^ pull-up        | replica    |
           |   +------------+----- pr_mirror <+ drain      |
           |                                               |
           +---- FB <-------------- pr_div (R1 = R2, C1) <-+ VSENSE
  EA, DIO |
          v
     pr_latch --CMP--> trim_sar.sv (d_cosim) --TRIM[4:0], TRIM_MODE, EQ--> pr_ls --> amplifier, DAC, buffer
  pr_bias (beta multiplier) and pr_pgood (bias, VIN and VAUX good) on VAUX
```

## Results

Every figure below comes from `signoff run signoff/pufferrail.toml` in the CI run of revision e8fe2ea, whose circuits this revision keeps unchanged, with the six core leaves (pr_ea with Cc, pr_dac, pr_buf, pr_rep, pr_mirror and pr_latch) simulated from their extracted layouts and the rest from the schematic netlists. The wiring between the leaves is not drawn, so spice/pr_core.spice keeps estimated loads for it. The schematic column comes from `signoff sim signoff/pufferrail.toml BENCH --schematic --samples 0` on the same revision, at the corner named, without mismatch. The model's figures are in doc/datasheet.md, from `signoff sim` runs of bench model. Slow is ss, VIN 1.62 V, VAUX 3.0 V, -40 C with high passives; fast is ff, VIN 1.98 V, VAUX 3.6 V, 125 C with low passives. Five mismatch samples run at each corner for DC accuracy and the trim across temperature, ten at each corner for the trim code, and ten at typical for the offsets.

| row | limit | tt | slow | fast | tt, schematic | slow, schematic | fast, schematic |
|---|---|---|---|---|---|---|---|
| DC output error after trim, 0-50 mA (5 samples) | at most 2 % | 0.44 % | 1.87 % | 0.56 % | | | |
| phase margin, 0-50 mA (14 loads) | at least 45 deg | 64.6 | 68.1 | 60.9 | 63.5 | 67.5 | 59.3 |
| undershoot, 0.5 to 50 mA in 1 us | at most 150 mV | 106 | 102 | 138 | 103 | 95 | 135 |
| quiescent current, no load | at most 50 uA | 31.1 | | | 31.0 | | |
| quiescent current, 50 mA | at most 1000 uA | 373 | | | 370 | | |
| rejection from VIN at 10 kHz, 50 mA | at least 40 dB | 52.9 | 45.7 | 55.5 | 53.6 | 46.3 | 56.2 |
| rejection from VIN at 100 kHz, 50 mA (stretch) | at least 30 dB | 33.5 | 26.7 (unmet) | 36.2 | 34.2 | 27.2 | 37.0 |
| enable to VOUT within 2 %, search included | at most 400 us | 311 | 369 | 241 | 287 | 344 | 225 |
| VOUT at 10 mA after power-up | 1.176-1.224 V | 1.1971 | 1.1983 | 1.1964 | 1.1978 | 1.1983 | 1.1964 |
| trimmed offset, worst of 10 samples (stretch) | at most 1 mV | 0.34 | | | | | |
| untrimmed offset, 10 samples (stretch) | reported | 0.22-1.13 | | | | | |
| local loop gain through the replica | at most -6 dB | -7.3 | -6.8 | -7.9 | -7.3 | -6.7 | -7.8 |
| bias start-up | at most 50 us | 2.4 | 3.3 | 1.7 | | | |
| VOUT peak at release of the loop | at most 1.26 V | 1.231 | 1.223 | 1.243 | 1.234 | 1.225 | 1.247 |
| amplifier headroom beyond saturation | at least 0.2 V | 0.45 | 0.56 | 0.22 | 0.45 | 0.59 | 0.22 |
| trim code against the best of 32, 10 samples | at most 1 code | 0-1 | 0-1 | 0-1 | | | |
| late VAUX trim code against code 16 | at most 1 code | 0 | 0 | 0 | | | |
| latch decision at 1 mV | both right | right | right | right | | | |
| DC error trimmed at one temperature end, run at the other (5 samples) | at most 2 % | 0.51 % | 0.69 % | 0.23 % | | | |
| VAUX current with VIN held at 0 V | at most 100 uA | 25.5 | 18.2 | 36.5 | | | |
| VOUT above VIN, VAUX first | at most 0.3 V | 0.00 | 0.00 | 0.00 | | | |
| VIN up to VOUT within 2 %, VAUX first | at most 400 us | 309 | 360 | 241 | | | |
| trim code after VAUX first, against code 16 | at most 1 code | 1 | 1 | 0 | | | |
| VOUT above VIN in VIN dips (0 and 10 mA, 1 and 10 us edges) | at most 0.3 V | 0.23 | 0.18 | 0.32 (unmet) | | | |
| return within 2 % after a VIN dip | at most 400 us | 310 | 362 | 241 | | | |
| search run again and same code after each dip | READY falls, at most 1 code | yes, 0 | yes, 0 | yes, 0 | | | |

The schematic columns run without mismatch, so the rows that need samples are left empty there. The last ten rows and the release peak, headroom, trim code, late VAUX and latch rows are the project's own. The DC error at slow is worst at no load, where VOUT is still coming down from the release at 450 us, when the staircase starts. With the 4.4 pF Cc the loop slews up from release more slowly at no load, so the start-up at slow (369 us) and that DC error have little room left. More fixed tail current would speed it at some cost in no-load phase margin, and is not done here.

The drawn core has its own sign-off, `signoff run signoff/pr_core.toml`, which judges each leaf alone from its extracted layout at every corner:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| amplifier DC gain, EA loaded by the buffer, 0, 10 and 50 mA | at least 44 dB | 47.2 | 47.3 | 46.4 |
| trim DAC step error, 5 samples | at most 0.5 LSB | 0.15 | 0.20 | 0.15 |
| gate buffer bandwidth into the pass gate, no load | at least 5 MHz | 14.8 | 17.6 | 12.2 |
| replica share at 10 mA | 500-2000 ppm | 1042 | 846 | 1222 |
| buffer share error, 1, 10 and 50 uA | at most 10 % | 2.6 | 2.3 | 9.1 |
| latch decisions after an opposite one | 0 wrong | 0 | 0 | 0 |

The DAC row comes from `signoff sim signoff/pr_core.toml dac --samples 5` on the extracted layout, because the sign-off refuses its deck for want of a VIN supply (on signoff/pending). The drawn leaves pass DRC in KLayout and Magic and match their schematics, and one planted layout fault (tests/faults/rep_body_on_drain.patch) is caught by LVS. Areas are 14612 um2 (pr_ea with Cc), 6291 (pr_dac), 3295 (pr_buf), 152 (pr_rep), 1226 (pr_mirror) and 2406 (pr_latch).

The sign-off's last line is SIGNOFF OPEN: everything that fails is listed in signoff/pending, with its reason. The model (bench model), the trim logic's testbench and Icarus reset test (bench logic) and the OpenROAD flow (bench flow, `make flow`) are built, with a planted fault each for the model (tests/faults/dac_bit3_lines_swapped.patch) and the logic (tests/faults/sar_one_bit_short.patch); the whole sign-off has not yet been run with them. Open now: VOUT stands 0.32 V above VIN in a fast VIN dip at ff and 125 C (limit 0.3 V); the planted fault with C1 across the lower divider resistor is not caught by any row; the search ends two or three codes from the best at slow against known offsets of -8 to -2.25 LSB (`make dr4`); and the amplifier's gain falls to 34.5 dB at ff and 125 C with VAUX at 3.0 V (`make crossings`). The stretch row at 100 kHz misses at slow.

![Power-up at typical](doc/plots/powerup_tt.png)
![Phase margin over load](doc/plots/phase_margin.png)
![Load step](doc/plots/loadstep.png)
![Drawn core leaves](doc/plots/core_layout.png)

The first three plots are written by `scripts/plots.py` from the sign-off run (drawn core extracted, the rest schematic), and the layout picture by `scripts/layout_png.py` from the built GDS (`make layout-plot`). Note that a step from no load to 1 mA with a 1 us edge dips about 0.2 V, because at no load the pass carries only the divider's 10 uA and the loop crosses over near 5 kHz. The specification's load step starts from 0.5 mA. The load release from 50 to 0.5 mA overshoots by 150 to 175 mV, because only the divider and the core current discharge VOUT. The current-sink path that would catch it is later work.

## Getting started

The machine needs the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), ngspice 45 with d_cosim, xschem, Verilator, Magic with the kit's device generators, netgen, KLayout's Python module in `$PYTHON_EXE`, and the sign-off command `signoff`. Two commands do all the set-up and work:

```
bash .ci/run      # installs the Python packages, builds everything from source and runs `make test`
make powerup      # the main job: builds, then runs the power-up at typical and prints its figures
```

`make test` is the test command. It builds the leaf netlists with xschem, the trim logic's library with Verilator and the core layouts with Magic, runs the unit tests of the bench measurements, prints signoff/pending and then runs `signoff run` whole on signoff/pr_core.toml and signoff/pufferrail.toml. Other targets are `make sim BENCH=stability CORNER=fast` (one bench at one corner), `make layout` (the GDS of the drawn leaves under build/gds), `make signoff`, `make plots` and `make layout-plot`. Two review runs stay outside CI and their results are in doc/design_review.rst: `make dr4` (the trim search against a known offset) and `make crossings` (each block's shortest testbench at the crossings of the corner ranges).

`signoff` is the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every package that the project imports is served by PyPI, so none is replaced.

## Ports

| port | direction | range | description |
|---|---|---|---|
| VIN | power | 1.62-1.98 V | pass drain and the logic's supply |
| VAUX | power | 3.0-3.6 V | amplifier, buffer, mirror, bias, power-good, latch and level shifters |
| VSS | ground | 0 V | single ground |
| VOUT | output | 1.2 V, 0-50 mA | pass and replica sources, divider top |
| REF | input | 0.6 V | reference, loaded only by gates and switches |
| CLK | input | VIN levels, 100 kHz | latch and search clock |
| EN | input | VIN levels | low holds the logic in reset with the pass gate clamped; may be tied to VIN |
| READY | output | VIN levels | asserted once the trim is done and the loop is closed |

`pr_reg` is the regulator without its logic. It adds VSENSE (the divider top, which the top cell ties to VOUT and the stability bench breaks), TRIM4 to TRIM0, TRIM_MODE, EQ (equalize, from the logic), CMP and PGOOD.

## Power-up

pr_pgood holds the logic in reset, clamps the pass gate, turns the mirror shares off, forces every level shifter (the trim mode with them) and discharges VOUT through pr_discharge until the bias runs, VIN is above about 1.43 V and VAUX above about 2.7 V (2.58 V falling). After reset the search waits two clocks, then takes two clocks a bit, MSB first. In the first clock of each bit the trial code is set and EA is shorted to DIO; in the second the short opens, the latch fires on the falling clock edge and the logic samples CMP on the next rising edge. After the fifth bit the logic releases the loop and asserts READY, 12 clocks (120 us at 100 kHz) after reset ends. Compensation capacitor and buffer gate are held at VSS during the trim, so VOUT rises under the loop at release. A VIN dip below the power-good threshold resets the logic, discharges VOUT and runs the search again once VIN returns.

## Repository

| path | contents |
|---|---|
| xschem/ | leaf cells, one a file, with symbols; pr_dac.sch and the symbols of pr_ea, pr_dac, pr_buf, pr_mirror, pr_rep, pr_pass, pr_div and pr_discharge are written by the scripts in scripts/, the rest by hand |
| layout/ | one Magic Tcl script for each drawn leaf (pr_ea, pr_dac, pr_buf, pr_rep, pr_mirror, pr_latch), placing the kit's devices and wiring them by hand |
| spice/ | pr_core.spice, pr_reg.spice and pufferrail.spice above the leaves, with estimated wire loads, and pr_logic.spice with the cosimulation |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| benches/ | ngspice testbenches and measure.py, which reads their data; benches/core/ holds the drawn leaves' own testbenches |
| signoff/ | the configurations, the locked limits and the pending list |
| review/ | the configuration of the review runs outside CI |
| doc/ | design review table, failure notes and plots |
| tests/ | unit tests of the measurements, and the planted faults (tests/faults/) |
