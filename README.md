# PufferRail

PufferRail is a SKY130 linear regulator for a 1.2 V processor-core domain. An NMOS source follower delivers 0 to 50 mA from a 1.62 to 1.98 V input (VIN) into the core's 2 nF of on-die decoupling, with no external capacitor. The amplifier, gate buffer, bias and trim circuits run from a 3.0 to 3.6 V auxiliary rail (VAUX), so the pass gate can rise above VIN. A power-up search trims the amplifier offset before the loop is closed.

The follower's output pole moves by more than three decades across load. PufferRail keeps the loop in step with it by load-tracking adaptive bias. A replica of the pass array shares its gate and source, and a PMOS mirror returns 0.1 % of the load current to the amplifier tail (clamped near 3 uA) and 0.7 % to the gate buffer. Crossover and the gate pole therefore follow the output pole at every load. At power-up a start-up boost (pr_boost) adds current to the amplifier tail while FB lies well below REF, so VOUT climbs quickly after the trim releases the loop, and it carries nothing in regulation.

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

doc/datasheet.md is the user guide. It holds the ports, operating conditions and power-up sequence, and every row of the specification at every corner, on the extracted core, on the schematic and from the model, each figure naming the run that made it. In short, at typical on the extracted core (run A of the datasheet, the sign-off in CI): DC error after trim 0.44 % (limit 2 %), least phase margin 64.6 degrees from 0 to 50 mA, 106 mV undershoot for a 0.5 to 50 mA step, 31 uA quiescent current at no load and 373 uA at 50 mA, 52.9 dB rejection from VIN at 10 kHz, and 311 us from enable to VOUT within 2 %, search included. The start-up boost came after run A, and with it the start-up is 175 us at typical, 204 us at slow and 150 us at fast (run E of the datasheet, nominal parts).

The sign-off's last line is SIGNOFF OPEN, and only SIGNOFF PASS is signed off. Every row of the specification is built and measured. What stays open is listed in signoff/pending with its reason: the planted fault with C1 across the lower divider resistor, which no row catches (a listed miss); the p-well junctions of the pass array, which are not in the netlist; the DAC linearity row of the drawn core, which the sign-off refuses to run (a tool row, with the stand-in figures); a review finding outside CI (`make dr4`, in doc/design_review.rst); and the amplifier's gain and headroom at ff and 125 C with VIN 1.62 V and VAUX 3.0 V, a crossing that `make crossings` found, now kept as two rows of the project's own and unmet after three attempts (doc/failures/ea-low-supply-headroom.md). The stretch row at 100 kHz (at least 30 dB) is unmet at slow, with 26.7 dB on the extracted core in the same run, and gates nothing (doc/failures/local-loop.md).

![Power-up at typical](doc/plots/powerup_tt.png)

## Getting started

The machine needs the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts under `$FLOW_HOME`, Magic with the kit's device generators, netgen, KLayout's Python module in `$PYTHON_EXE`, and the sign-off command `signoff`. Two commands do all the set-up and work:

```
bash .ci/run      # installs the Python packages, builds everything from source and runs `make test`
make powerup      # the main job: builds, then runs the power-up at typical and prints its figures
```

`make test` is the test command. It builds the leaf netlists with xschem, the trim logic's library with Verilator and the core layouts with Magic, runs the unit tests of the bench measurements, the model and the logic and flow scripts, prints signoff/pending and then runs `signoff run` whole on signoff/pr_core.toml and signoff/pufferrail.toml. Other targets are `make sim BENCH=stability CORNER=fast` (one bench at one corner), `make layout` (the GDS of the drawn leaves under build/gds), `make signoff`, `make flow` (the stock OpenROAD flow on trim_sar), `make plots` and `make layout-plot`. Two review runs stay outside CI and their results are in doc/design_review.rst: `make dr4` (the trim search against a known offset) and `make crossings` (each block's shortest testbench at the crossings of the corner ranges).

`signoff` is the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every package that the project imports is served by PyPI, so none is replaced.

## Repository

| path | contents |
|---|---|
| xschem/ | leaf cells, one a file, with symbols; pr_dac.sch and the symbols of pr_ea, pr_dac, pr_buf, pr_mirror, pr_rep, pr_pass, pr_div, pr_discharge and pr_boost are written by the scripts in scripts/, the rest by hand |
| layout/ | one Magic Tcl script for each drawn leaf (pr_ea, pr_dac, pr_buf, pr_rep, pr_mirror, pr_latch), placing the kit's devices and wiring them by hand |
| spice/ | pr_core.spice, pr_reg.spice and pufferrail.spice above the leaves, with estimated wire loads, and pr_logic.spice with the cosimulation |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| model/ | the Python model of the trimmed DC error and the noise budget, and its bench |
| flow/ | the OpenROAD flow script for trim_sar, its config.mk and SDC, and the reader of its reports |
| benches/ | ngspice testbenches and measure.py, which reads their data; benches/core/ holds the drawn leaves' own testbenches, benches/model/ the model's block decks and benches/logic/ the self-checking testbench and reset test of trim_sar |
| signoff/ | the configurations, the locked limits and the pending list |
| review/ | the configuration of the review runs outside CI |
| doc/ | datasheet, design review table, failure notes and plots |
| tests/ | unit tests of the measurements, the model and the scripts, their inputs (tests/cases/), and the planted faults (tests/faults/) |
