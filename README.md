# PufferRail

PufferRail is a SKY130 linear regulator for a 1.2 V processor-core domain. An NMOS source follower delivers 0 to 50 mA from a 1.62 to 1.98 V input (VIN) into the core's 2 nF of on-die decoupling, with no external capacitor. The amplifier, gate buffer, bias and trim circuits run from a 3.0 to 3.6 V auxiliary rail (VAUX), so the pass gate can rise above VIN. A power-up search trims the amplifier offset before the loop is closed.

The follower's output pole moves by more than three decades across load. PufferRail keeps the loop in step with it by load-tracking adaptive bias. A replica of the pass array shares its gate and source, and a PMOS mirror returns 0.1 % of the load current to the amplifier tail (clamped near 3 uA) and 0.4 % to the gate buffer. Crossover and the gate pole therefore follow the output pole at every load.

## Block diagram

```
                    VIN (1.62-1.98 V)
                     | drain
 REF --->+--------+  EA  +--------+  PG  +-------------+
         | pr_ea  |----->| pr_buf |----->| pr_pass  3mm|--+--> VOUT --+-- 0.2 ohm + 2 nF
 FB ---->| pr_dac |      | PMOS SF|      | pr_rep  3um |  |           +-- core current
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

Every figure below comes from `signoff run signoff/pufferrail.toml` on this revision, simulated from the schematic netlists (no layout is drawn yet, and the model is not built). Slow is ss, VIN 1.62 V, VAUX 3.0 V, -40 C with high passives; fast is ff, VIN 1.98 V, VAUX 3.6 V, 125 C with low passives. Five mismatch samples run at each corner for DC accuracy, and ten at typical for the offsets.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| DC output error after trim, 0-50 mA | at most 2 % | 0.35 % | 0.27 % | 0.69 % |
| phase margin, 0-50 mA (14 loads) | at least 45 deg | 58.7 | 62.9 | 53.5 |
| undershoot, 0.5 to 50 mA in 1 us | at most 150 mV | 110 | 88 | 146 |
| quiescent current, no load | at most 50 uA | 31.0 | | |
| quiescent current, 50 mA | at most 1000 uA | 218 | | |
| rejection from VIN at 10 kHz, 50 mA | at least 40 dB | 61.8 | 56.3 | 63.8 |
| rejection from VIN at 100 kHz, 50 mA (stretch) | at least 30 dB | 42.7 | 37.2 | 45.1 |
| enable to VOUT within 2 %, search included | at most 400 us | 210 | 264 | 180 |
| VOUT at 10 mA after power-up | 1.176-1.224 V | 1.1980 | 1.1985 | 1.1977 |
| trimmed offset, worst of 10 samples (stretch) | at most 1 mV | 0.36 | | |
| untrimmed offset, 10 samples (stretch) | reported | 0.03-1.25 | | |
| local loop gain through the replica | at most -6 dB | -6.7 | -6.3 | -7.1 |
| bias start-up | at most 50 us | 2.4 | 3.3 | 1.7 |
| VOUT peak at release of the loop | at most 1.26 V | 1.239 | 1.230 | 1.243 |
| amplifier headroom beyond saturation | at least 0.2 V | 0.70 | 0.83 | 0.49 |
| trim code against the best of 32, 10 samples | at most 1 code | 0-1 | 0-3 (unmet) | 0-1 |

The last three rows and two more (late VAUX trim code, latch decision) are the project's own. The sign-off's last line is SIGNOFF OPEN: everything that fails is listed in signoff/pending, with its reason. One slow mismatch sample trims three codes from the best (doc/failures/latch-decision.md), and the model, the logic's bench, reset test and flow, the drawn core and the planted faults are not built yet.

![Power-up at typical](doc/plots/powerup_tt.png)
![Phase margin over load](doc/plots/phase_margin.png)
![Load step](doc/plots/loadstep.png)

The plots are written by `scripts/plots.py` from the same sign-off run. Note that a step from no load to 1 mA with a 1 us edge dips about 0.2 V (visible at 450 us in the power-up plot), because at no load the pass carries only the divider's 10 uA and the loop crosses over near 10 kHz. The specification's load step starts from 0.5 mA.

## Getting started

The machine needs the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), ngspice 45 with d_cosim, xschem, Verilator and the sign-off command `signoff`. Two commands do all the set-up and work:

```
bash .ci/run      # installs the Python packages, builds everything from source and runs `make test`
make powerup      # the main job: builds, then runs the power-up at typical and prints its figures
```

`make test` is the test command. It builds the leaf netlists with xschem and the trim logic's library with Verilator, runs the unit tests of the bench measurements, prints signoff/pending and then runs `signoff run signoff/pufferrail.toml` whole. Other targets are `make sim BENCH=stability CORNER=fast` (one bench at one corner), `make signoff` and `make plots`.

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

pr_pgood holds the logic in reset, clamps the pass gate, turns the mirror shares off and forces the trim mode until the bias runs, VIN is above about 1.43 V and VAUX above about 2.7 V (2.58 V falling). After reset the search waits two clocks, then takes two clocks a bit, MSB first. In the first clock of each bit the trial code is set and EA is shorted to DIO; in the second the short opens, the latch fires on the falling clock edge and the logic samples CMP on the next rising edge. After the fifth bit the logic releases the loop and asserts READY, 12 clocks (120 us at 100 kHz) after reset ends. Compensation capacitor and buffer gate are held at VSS during the trim, so VOUT rises under the loop at release.

## Repository

| path | contents |
|---|---|
| xschem/ | leaf cells, one a file, with symbols; pr_dac.sch and the symbols of pr_ea, pr_dac, pr_buf, pr_mirror, pr_rep, pr_pass and pr_div are written by the scripts in scripts/, the rest by hand |
| spice/ | pr_core.spice, pr_reg.spice and pufferrail.spice above the leaves, with estimated wire loads, and pr_logic.spice with the cosimulation |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| benches/ | ngspice testbenches and measure.py, which reads their data |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes and plots |
| tests/ | unit tests of the measurements |
