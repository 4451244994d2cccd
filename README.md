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

Every figure below comes from `signoff run signoff/pufferrail.toml` on this revision, with the six core leaves (pr_ea with Cc, pr_dac, pr_buf, pr_rep, pr_mirror and pr_latch) simulated from their extracted layouts and the rest from the schematic netlists. The wiring between the leaves is not drawn, so spice/pr_core.spice keeps estimated loads for it. The schematic column comes from `signoff sim signoff/pufferrail.toml BENCH --schematic --samples 0` on the same revision, at the corner named, without mismatch. The model is not built. Slow is ss, VIN 1.62 V, VAUX 3.0 V, -40 C with high passives; fast is ff, VIN 1.98 V, VAUX 3.6 V, 125 C with low passives. Five mismatch samples run at each corner for DC accuracy and the trim across temperature, and ten at each corner for the trim and offsets.

RESULTS_TABLE

The drawn core has its own sign-off, `signoff run signoff/pr_core.toml`, which judges each leaf alone from its extracted layout at every corner:

CORE_TABLE

The sign-off's last line is SIGNOFF OPEN: everything that fails is listed in signoff/pending, with its reason. PENDING_SUMMARY

![Power-up at typical](doc/plots/powerup_tt.png)
![Phase margin over load](doc/plots/phase_margin.png)
![Load step](doc/plots/loadstep.png)
![Drawn core leaves](doc/plots/core_layout.png)

The first three plots are written by `scripts/plots.py` from the sign-off run, and the layout picture by `scripts/layout_png.py` from the built GDS (`make layout-plot`). Note that a step from no load to 1 mA with a 1 us edge dips about 0.2 V, because at no load the pass carries only the divider's 10 uA and the loop crosses over near 5 kHz. The specification's load step starts from 0.5 mA. The load release from 50 to 0.5 mA overshoots by 150 to 175 mV, because only the divider and the core current discharge VOUT. The current-sink path that would catch it is later work.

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
