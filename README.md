# PufferRail

PufferRail is a SKY130 linear regulator for a 1.2 V processor-core domain. An NMOS source follower delivers 0 to 50 mA from a 1.62 to 1.98 V input (VIN) into the core's 2 nF of on-die decoupling, with no external capacitor. The amplifier, gate buffer, bias and trim circuits run from a 3.0 to 3.6 V auxiliary rail (VAUX), so the pass gate can rise above VIN. A power-up search trims the amplifier offset before the loop is closed.

The follower's output pole moves by more than three decades across load. PufferRail keeps the loop in step with it by load-tracking adaptive bias. A replica of the pass array shares its gate and source, and a PMOS mirror returns about 0.1 % of the load current to the amplifier tail (held by a clamp to about 3 uA at 10 mA and 4.6 uA at 50 mA) and about 0.7 % to the gate buffer. Crossover and the gate pole therefore follow the output pole at every load. At power-up a start-up boost (pr_boost) adds current to the amplifier tail while FB lies well below REF, so VOUT climbs quickly after the trim releases the loop, and it carries nothing in regulation.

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
     pr_latch --CMP--> trim_sar.sv (d_cosim) --TRIM[4:0], TRIM_MODE, EQ--> pr_ls --> amplifier, DAC, buffer
  pr_bias (beta multiplier) and pr_pgood (bias, VIN and VAUX good) on VAUX
```

## Results

doc/datasheet.md is the user guide. It holds the ports, operating conditions and power-up sequence, and every row of the specification at every corner, on the extracted core, on the schematic and from the model, each figure naming the run that made it. In short, at typical on the extracted core (run A of the datasheet, the sign-off in CI on revision a890092; later commits change only documents): DC error after trim 0.25 % (limit 2 %), least phase margin 64.9 degrees from 0 to 50 mA, 102 mV undershoot for a 0.5 to 50 mA step, 31 uA quiescent current at no load and 367 uA at 50 mA, 58.0 dB rejection from VIN at 10 kHz, and 179 us from enable to VOUT within 2 %, search included (204 us at slow, 151 us at fast). At 125 C with VIN 1.62 V the rejection at 10 kHz is 41.7 dB at its worst (slow transistors), and at 125 C the undershoot misses 150 mV with slow and typical transistors, at worst 162.1 mV.

The sign-off's last line is SIGNOFF OPEN for both configurations, and only SIGNOFF PASS is signed off. Every row of the specification is built and measured. What stays open is listed in signoff/pending with its reason: the planted fault with C1 across the lower divider resistor, which no row catches (a listed miss); the p-well junctions of the pass array, which are not in the netlist; the amplifier's gain and headroom at ff and 125 C with VIN 1.62 V and VAUX 3.0 V, a crossing that `make crossings` found, kept as two rows of the project's own and unmet after three attempts (doc/failures/ea-low-supply-headroom.md), which is why signoff/pr_core.toml ends OPEN; the undershoot at 125 C with slow and typical transistors, a row of the project's own over the supply crossings at 125 C, which misses 150 mV in four of its twelve cases and is out of reach after three attempts (doc/failures/load-step-hot.md); the layout of the start-up boost; and the release path, over-current limit and fast wake from no load, which are not in this revision (the release path's first cut left several testbenches without an operating point, doc/failures/release-operating-point.md).

![Power-up at typical](doc/plots/powerup_tt.png)

## Getting started

The machine needs the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts under `$FLOW_HOME`, Magic with the kit's device generators, netgen, KLayout's Python module in `$PYTHON_EXE`, and the sign-off command `signoff`. Two commands do all the set-up and work:

```
bash .ci/run      # installs the Python packages, builds everything from source and runs `make test`
make powerup      # the main job: builds, then runs the power-up at typical and prints its figures
```

`make test` is the test command. It builds the leaf netlists with xschem, the trim logic's library with Verilator and the core layouts with Magic, runs the unit tests of the bench measurements, the model and the logic and flow scripts, prints signoff/pending and then runs `signoff run` whole on signoff/pr_core.toml and signoff/pufferrail.toml. Other targets are `make sim BENCH=stability CORNER=fast` (one bench at one corner), `make layout` (the GDS of the drawn leaves under build/gds), `make signoff`, `make flow` (the stock OpenROAD flow on trim_sar), `make plots` and `make layout-plot`. Two review runs stay outside CI and their results are in doc/design_review.rst: `make dr4` (the trim search against a known offset) and `make crossings` (each block's shortest testbench at the crossings of the corner ranges).

CI has 120 minutes for `bash .ci/run`, and the aim is 30 minutes for `make test` on 8 cores and 150 CPU-minutes for its simulations, so that a 2-core machine finishes in about 80 minutes. The Makefile calls `signoff run` without `-j`, so signoff runs as many simulations at once as the machine has cores, and signoff/pufferrail.toml lists its own rows with the longest runs first. The sign-off still starts the locked rows' benches first, so latevaux, headroom and dips start about 20 minutes into the run. The table gives the processor time of each testbench that was made cheaper, for one run at typical and as its share of the whole sign-off (every corner, sample and condition, and the planted faults, which rerun their rows). Each run was timed with /usr/bin/time around every ngspice it starts (user plus system), on a machine that other jobs shared, so single runs vary by 15 % or more; where the column says paired, the run before and the run after went side by side. The shares before come from the run folders of the last CI run, and the shares after are those scaled by the runs at typical.

| testbench | runs in CI | CPU s a run, before | CPU s a run, after | share before, CPU-min | share after, CPU-min | what changed |
|---|---|---|---|---|---|---|
| trim | 30 | 151 (paired), 126, 148 | 68 (paired), 60, 64 | 87 | 39 | offset swept at codes 0, 16 and 31 and in a window round the code found, widened while the best code is on its edge (7 or 8 sweeps in place of 32); search ends 15 us after READY |
| powerup | 18 | 173 (paired), 182, 199 | 127 (paired), 131, 148 | 62 | 46 | KLU; each load after the first held 60 us in place of 100 us |
| model | 5, and 5 for the DAC fault | 273, 242 | 88, 88 | 24 and 30 | 8 and 10 | each sample runs only what model.dc_agree_mv needs |
| model_spread | 1 | | 154 | | 3 | new: the spread of the part terms on the eight seeds and the noise budget, once |
| latevaux | 3 | 416 (paired), 517 | 332 (paired), 334 | 27 | 22 | KLU |
| headroom | 3 | 412 (paired), 456 | 329 (paired), 301 | 25 | 20 | KLU; the bisection sets the sense source, with no reset between trials |
| dips | 12 | 338 (paired), 200, 233 | 269 (paired), 169, 186 | 21 | 17 | KLU |
| crosstemp | 15 | 52 (paired), 58, 61 | 36 (paired), 40, 38 | 14 | 10 | KLU; search ends 15 us after READY |

With the rest of the sign-off (about 10 CPU-minutes) the simulations come to about 185 CPU-minutes in place of 300, which is still above 150. Every figure of these benches is the same after the changes to the digits printed, except where the step of the transient moves a sampled time or peak: t_settle_us by up to 0.03 us, the peak of VOUT - VIN at a 10 us VIN edge with no load by 8 mV (dips.pwell_over_drain1_v, where the discharge starts), vaux_search_v by 10 uV, iq_0ma_ua by 0.0001 uA and amp_gain_min_db by 0.0002 dB. The trim bench reads ready_level at 180 us in place of 200 us, which moves it in the sixth decimal. The trim bench was also run side by side at slow and fast on samples 1 and 2: 109 to 173 s a run before, 46 to 77 s after, with the same figures. The noise budget now runs on the nominal part, so its figures are no longer those of sample 1. A larger maximum time step would cut the power-up benches further, but it moves the code that the search finds (at typical, no mismatch, by one code with a 250 ns step), so the benches keep theirs.

Those cuts left the whole of `bash .ci/run` at 36.3 minutes on 8 cores and 244 CPU-minutes (revision cbb6ed2). A second round found where the rest went. KLU made 9 of the 18 power-up runs two to six times slower, because ngspice refactors with KLU's first pivot order and, with some mismatch draws, Newton then needs four times the iterations (doc/failures/klu-stale-pivots.md), so the power-up testbench now uses the default sparse solver. The trim latch's clock ran on in regulation, so every CLK edge kicked VOUT and cut the time step in every long testbench; the clock gate now holds the latch in reset outside trim, as the architecture has it (doc/failures/latch-clock-in-regulation.md). The headroom bisection stops once a trial changes neither bound and goes straight to gmin stepping, and the VAUX-first testbench uses KLU. Headroom gives the same figures to ten digits, and VAUX-first moves only sampled times, currents and peaks, by up to 0.03 us, 4 nA and 3 uV.

The table gives the time of each testbench in the whole sign-off: the sum over its runs of each run's time from start to end, taken from the run folders while 8 runs went side by side, so it stands for CPU time but carries the machine's load. The same revision varies by 15 % or more from one CI run to the next, as the two runs after the changes show.

| testbench | runs | cbb6ed2, min | fac6b87, min | c397d2c, min | 46d711e, min | a890092, min | what changed |
|---|---|---|---|---|---|---|---|
| powerup | 18 | 82.0 | 32.5 | 40.8 | 26.9 | 46.5 | sparse solver in place of KLU; latch clock held outside trim |
| dips | 12 | 40.9 | 40.7 | 35.1 | 49.6 | 42.4 | latch clock held outside trim; with the 1.75 mm array KLU stalled two runs at fast (46d711e), so a890092 uses the sparse solver |
| trim | 30 | 30.5 | 30.0 | 31.7 | 20.1 | 31.9 | |
| headroom | 4 | 26.3 | 22.6 | 26.9 | 18.2 | 24.3 | bisection ends when it stops moving, gmin stepping at once |
| latevaux | 3 | 14.8 | 13.4 | 16.2 | 11.4 | 18.3 | |
| loadstep | 3, then 15 | | | | 13.9 | 27.0 | twelve runs at 125 C for row undershoot_hot from 46d711e on |
| crosstemp | 15 | 8.7 | 8.7 | 7.7 | 9.4 | 10.1 | 1000 Newton iterations from a890092 on |
| model, and the DAC fault on it | 5 and 5 | 7.4 and 8.1 | 6.6 and 7.4 | 7.4 and 9.0 | 4.9 and 6.3 | 9.7 and 9.3 | |
| vauxfirst | 3 | 7.1 | 5.1 | 4.2 | 5.4 | 4.8 | KLU |
| whole `bash .ci/run`, wall | | 36.3 | 27.7 | 30.6 | 28.1 | 33.4 | |
| whole `bash .ci/run`, user plus system | | 244 | 184 | 198 | 173 | 225 | |

Revision fac6b87 has the sparse power-up, the first form of the clock gate and the headroom and VAUX-first changes, and c397d2c the final form of the gate, so the two measure nearly the same work. Revisions 46d711e and a890092 carry the 1.75 mm pass array and the rows at 125 C; a890092 adds the sparse solver in dips and the iteration limit in crosstemp, and its CI run is the last one. The machine was much slower during that run: most testbenches that the two runs share unchanged took 1.3 to 2.0 times as long in it (loadstep 27.0 against 13.9 minutes for the same fifteen runs), and only vauxfirst was faster (4.8 against 5.4 minutes), so the two totals mostly show the machine. A copy of one dips run at fast with 10 mA took 845 s with KLU and 62 s with the sparse solver, and the twelve runs take 28 CPU-minutes with the sparse solver against KLU's 50 (doc/failures/klu-stale-pivots.md), which would put 46d711e's total near 150 CPU-minutes. The budget is not met: 28 to 33 minutes on 8 cores and 173 to 225 CPU-minutes against 30 and 150. A 2-core machine would need about 90 minutes at the lower figure and about 115 minutes at the higher, close to the 120 that CI allows. What is left is spread over the long transients of the regulator: at no load the dips and late-VAUX runs still take twice the time points of a loaded run after each CLK edge, every point of the headroom sweep is solved from scratch through gmin stepping, the trim search and its offset sweeps take 30 runs of about a minute each, and the load step's 5 ns step over 120 us now runs fifteen times, where a 20 ns or 50 ns limit moves its undershoot by 0.5 to 3 mV. None of these was cut further here, because each cut found moves a figure that a row judges.

`signoff` is the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every package that the project imports is served by PyPI, so none is replaced.

## Repository

| path | contents |
|---|---|
| xschem/ | leaf cells, one a file, with symbols; pr_dac.sch, pr_clkgate.sch and the symbols of pr_ea, pr_dac, pr_buf, pr_mirror, pr_rep, pr_pass, pr_div, pr_discharge, pr_boost and pr_clkgate are written by the scripts in scripts/, the rest by hand |
| layout/ | one Magic Tcl script for each drawn leaf (pr_ea, pr_dac, pr_buf, pr_rep, pr_mirror, pr_latch), placing the kit's devices and wiring them by hand |
| spice/ | pr_core.spice, pr_reg.spice and pufferrail.spice above the leaves, with estimated wire loads, and pr_logic.spice with the cosimulation |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| model/ | the Python model of the trimmed DC error and the noise budget, and its bench |
| flow/ | the OpenROAD flow script for trim_sar, its config.mk and SDC, and the reader of its reports |
| benches/ | ngspice testbenches and measure.py, which reads their data (dr4_offset.spice, the known-offset bank, is written by scripts/dr4_offset.py); benches/core/ holds the drawn leaves' own testbenches, benches/model/ the model's block decks and benches/logic/ the self-checking testbench and reset test of trim_sar |
| signoff/ | the configurations, the locked limits and the pending list |
| review/ | the configuration of the review runs outside CI |
| doc/ | datasheet, design review table, failure notes and plots |
| tests/ | unit tests of the measurements, the model and the scripts, their inputs (tests/cases/), and the planted faults (tests/faults/) |
