Design review
=============

The plan was reviewed three times before the circuits it describes existed: once before the first cut (the DR findings, with a second reading of that plan as S1 and S2), once before the core was drawn (R1 to R5) and once before the modes beyond the specification (N1 to N4). H1 and H2 are cases at 125 C that the corners of the specification do not reach, slow and typical transistors hot and VIN 1.62 V hot, kept as rows of the project's own. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, with its result. Figures marked "drawn core" come from ``signoff run signoff/pufferrail.toml`` (or ``signoff sim`` where a row says so) on this revision with the six core leaves simulated from their extracted layouts and the rest from the schematic netlists. Figures marked "schematic" come from the same benches on the schematic netlists alone. Figures marked "model" come from ``signoff sim signoff/pufferrail.toml model --corner tt,slow,fast --samples 5`` on this revision (run C of doc/datasheet.md).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - ID
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR1
     - Fast corner, 10-50 mA: low PMOS thresholds push the EA level the loop needs above the amplifier's ceiling, and the FB-side input device leaves saturation.
     - high
     - The input pair's n-well is on VAUX, which lifts the tail node and the ceiling. The follower sits in its own n-well on PG (doc/failures/buffer-body-effect.md) and is 400/1, whose VSG keeps EA low enough at 50 mA (doc/failures/headroom-net-measure.md).
     - Bench ``headroom`` at every corner, at 0, 10 and 50 mA, with the loop opened at the divider top. VSD is v(TAIL) - v(EA), and saturation is where the gain from FB to EA, from small DC steps, has halved. Row ``amp_headroom`` (at least 0.2 V), drawn core: 0.493 V typical, 0.631 V slow, 0.264 V fast (at 50 mA). The amplifier's DC gain there is 47.3 to 50.0 dB.
   * - DR2
     - Pass gate capacitance counted twice drops the gate pole and the margin at 5 mA.
     - high
     - The wire load on PG in pr_reg.spice is only the gate bus (20 ohm with 0.5 pF at each end). The array's capacitance comes from its own device model.
     - Bench ``headroom`` prints the array's cgg from ``.op`` and the whole PG node's capacitance from its admittance at 100 MHz. With the 1.75 mm array, drawn core: cgg 1.0 to 1.6 pF, PG node 2.8 to 3.9 pF over the three loads and corners.
   * - DR3
     - Phase margin at 2-5 mA, where the pass enters moderate inversion and crossover approaches the output pole.
     - high
     - Tail share of one unit (about 0.1 % of the load) held by a clamp to 3 uA at 10 mA and 4.6 uA at 50 mA, fixed 20 uA pull-up, buffer share of seven units, Cc = 4.4 pF with the buffer gate in C_EA, C1 = 5 pF. Cc grew from 3 pF when the trim DAC's larger units loaded DIO (doc/failures/dac-load-phase-margin.md).
     - Bench ``stability`` at every corner sweeps 14 loads and prints phase margin, crossover and gain margin at each. Row ``phase_margin``, drawn core: least 64.9 degrees typical, 68.2 slow and 61.5 fast, each at no load, where the crossover is 3.8 to 6.1 kHz. From 2 to 5 mA the margin is 81 to 90 degrees.
   * - DR4
     - The search reads the previous trial, and a decision can depend on the one before.
     - high
     - In trim the buffer gate is cut from EA, an equalize switch shorts EA to DIO for the first clock of each bit, the tail is 4 uA, and each bit takes two clocks. The latch is a StrongARM that resets on every clock and holds its decision in an SR latch. The first cut's latch had a stable "done" state that needed no decision, so it once kept the equalize-phase result with 118 mV at its input (doc/failures/latch-decision.md). pr_clkgate holds the latch in reset for the whole equalize clock, so its reset edge, which kicked EA 141 mV down and DIO 20 mV, never lands on a trial (doc/failures/trim-latch-reset-kick.md). Outside trim the gate holds the latch in reset as well, so CLK switches neither the latch nor its shifter in regulation (doc/failures/latch-clock-in-regulation.md).
     - Bench ``trim`` (search, then a DC offset sweep at codes 0, 16 and 31 and in a window round the code found, widened while the best code sits at its edge, 10 mismatch samples a corner): row ``trim_code_error`` (at most 1 code), drawn core: 0 to 1 at every corner. The known-offset run enters an offset through a bank of 0.42/20 devices, the narrow device of a DAC unit, each half an LSB, and a two-device string for the quarter step, switched onto EA or DIO (benches/dr4_offset.spice), drawn core, no mismatch. Before the clock gate, with two wide offset devices in place of the bank, ``make dr4`` (-8 to +8 LSB in quarter steps, 65 steps a corner) ended one to three codes above the best at slow from -8 to -2.25 LSB, and two above at fast at -7.25 LSB. The wide devices read about 15 % larger in trim than in the normal-mode sweep, which made up most of the rest. With the gate and the bank, 12 of the 65 offsets at slow and at fast (``signoff sim review/review.toml dr4 --corner slow,fast --samples 0`` at -8, -7.25, -6, -4, -2.25, -2, 0, 2, 3.75, 4, 6 and 8 LSB) end on the best code at 18 points and one code below it at 6. The full sweep (``make dr4``, 65 steps at slow and at fast, on revision 1bf3eae) ends on the best code at 42 of 65 steps at slow and 35 at fast, and one code below it at the rest (23 and 30); none is further off.
   * - DR4a
     - Why the search so often ends exactly one code below, or above, the best code of the sweep.
     - low
     - None needed inside one code. The search keeps a trial bit while CMP is high, so it ends at the highest code that still reads positive: a round-down, where the sweep's best is the nearest code. With a latch that balanced exactly where the DC sweep does, every sample whose balance point lies in the upper half of an LSB would end one code below. The first cut's latch leaned towards its stored low state, which made that worse. The StrongARM's reset edge landed on EA, which is high-impedance in trim while DIO sits on the mirror diode, so the search balanced 0.24 to 1.1 LSB above the DC sweep (most at slow, where the LSB is smallest), and the errors were +1. With pr_clkgate the reset edge falls inside the equalize short (DR4).
     - Trim runs at tt, slow and fast, 10 samples each, on the schematic with the new latch: code error 0 to 1 at every corner. The extra load of the known-offset devices on EA and DIO adds to that shift at slow (DR4 above).
   * - DR5
     - Power-up order and supply dips: the search decides on a dead amplifier, VAUX-first start, VIN dips with EN high, VOUT held above a collapsing VIN.
     - high
     - pr_pgood holds the logic in reset, clamps PG, turns the mirror shares off and forces every level shifter and the trim mode until the bias runs, VIN is above about 1.43 V and VAUX above about 2.7 V. Forcing every shifter removed 45 uA a shifter of crowbar current with VIN absent (doc/failures/shifters-without-vin.md). A GOODB-gated nfet_g5v0d10v5 with about 120 ohm of res_high_po (pr_discharge) discharges VOUT while power is not good.
     - Bench ``vauxfirst`` (VAUX first, VIN held at 0 V for 300 us, EN tied to VIN), every corner, drawn core: VAUX draws 18 to 37 uA with VIN absent, VOUT stays below 1 uV, the search then finds a code within one of 16 and VOUT is within 2 % 241 to 360 us after VIN rises. Bench ``latevaux`` covers VIN first with EN tied to VIN. Bench ``dips`` (VIN 1.8 to 0.3 V and to 1.2 V, 20 us low, 1 us and 10 us edges, EN held high, 0 and 10 mA), every corner, drawn core: READY falls in every dip and the search runs again. It finds the same code at slow and fast, and one code off the first at typical after the 1 us dip at no load. VOUT returns within 2 % in 136 to 362 us. With the first pr_pgood, VOUT stood 0.32 V above VIN at fast with 1 us edges and no load, because GOODB rose 0.27 us after the VIN comparator tripped. The inverter after the comparator (M16) is now 0.42/1, so it trips near mid-rail (doc/failures/dip-pwell-fast.md). ``signoff sim signoff/pufferrail.toml dips --corner fast`` then gives 0.240 V (limit 0.3 V) for row ``dips_pwell``.
   * - DR6
     - The trim holds only at its own temperature, because the DAC's correction scales with absolute temperature.
     - medium
     - Amplifier devices of 600 um2, DAC range of about +/-5 mV at slow.
     - Bench ``crosstemp`` runs the search at the corner's own temperature, holds the code, changes the temperature inside the run and reads VOUT at 0, 1, 10, 25 and 50 mA (slow runs at 125 C, fast at -40 C, typical at 125 C). Row ``crosstemp_accuracy`` (2 %, 5 samples a corner), drawn core: 0.51 % worst at typical, 0.69 % at slow and 0.23 % at fast. A plain run of the slow deck at 125 C with the same code held gave the same VOUT within 1 uV at all five loads, so the temperature change inside a run gives the plain operating point.
   * - DR7
     - Release overshoot: the tail share and a stale Cc drive VOUT past 1.2 V when the loop is released.
     - medium
     - Cc and the follower gate are held at VSS during the trim, so EA restarts from zero (doc/failures/release-overshoot.md). A start-up boost (pr_boost) feeds the amplifier tail while FB lies more than about 50 mV below REF and carries nothing in regulation or in trim (doc/failures/startup-no-load-tail.md).
     - Bench ``powerup`` at every corner. Row ``release_peak`` (at most 1.26 V), drawn core: 1.231 V typical, 1.223 V slow and 1.243 V fast. Before the boost, at slow and no load, VOUT climbed at a few mV/us after release and overshot to 1.223 V at 433 us, which gave a start-up of 369 us and a DC error of 1.81 % at no load. With the boost, ``signoff sim signoff/pufferrail.toml powerup`` (drawn core, pr_boost schematic) gives a start-up of 174.7 us at typical, 191 to 204 us at slow and 146 to 150 us at fast, a DC error of at most 0.52 % and a peak of at most 1.201 V, over the nominal part and two samples at slow and fast.
   * - S1
     - At release VOUT runs far above 1.2 V at every power-up, and no row sees it.
     - high
     - As DR7.
     - Row ``release_peak``, as DR7.
   * - S2
     - PGOOD does not check VAUX, so with EN tied to VIN and a slow, late VAUX ramp the search runs on a dead amplifier and keeps a wrong code.
     - high
     - pr_pgood also requires VAUX above a threshold with hysteresis (rising 2.70 V at typical).
     - Bench ``latevaux``, every corner. Row ``late_vaux_code`` (at most 1 LSB from code 16), drawn core: 0 LSB from code 16 at typical and fast, 1 LSB at slow.
   * - R1
     - With pr_ea drawn, the headroom bench read device internals that extraction renumbers, so amp_headroom would go void; the follower's n-well adds about 0.15 pF to PG against thin undershoot margin.
     - high
     - Headroom comes from nets only (DR1). The undershoot margin was won on the schematic first: the array went from 3 mm to 1.5 mm and the buffer share to seven units (doc/failures/local-loop.md). The array is now 1.75 mm for the rejection at 125 C (H2), and the PG node is 2.8 to 3.9 pF with the drawn buffer.
     - Rows ``amp_headroom`` and ``undershoot`` at every corner with the layout keys in place. Undershoot, drawn core: 101.5 mV typical, 79.3 mV slow, 135.8 mV fast (limit 150 mV). The local loop (row ``adaptive_loop``, -6 dB): -6.87 dB typical, -6.29 dB slow, -7.47 dB fast. Both meet their limits with little room at fast and at slow.
   * - R2
     - model_agreement cannot fail while the transistors' DC error is only a few millivolts.
     - high
     - The locked row now compares the model and the transistors with the code held at 0, 16 and 31 and at the code found, 5 samples.
     - Bench ``model``, row ``model_agreement`` at tt on 5 samples (limit 3 mV), model: 0.08 to 0.38 mV. The same comparison at slow gives 0.09 to 0.47 mV and at fast 0.08 to 0.19 mV. The planted fault tests/faults/dac_bit3_lines_swapped.patch, which swaps the two lines of DAC bit 3, moves the figure to 11.5 to 11.8 mV over the five samples at tt (the same bench on a patched copy) and is caught by the row.
   * - R3
     - dac_dnl is vacuous without mismatch; with a unit sigma of about 6 %, about one sample in eight misses 0.5 LSB.
     - medium
     - Each DAC unit is now two parallel chains of two 0.42/20 devices, which keeps W/L and the step and halves the unit's mismatch (doc/failures/dac-carry-mismatch.md).
     - Bench ``dac`` of signoff/pr_core.toml, 5 samples a corner: 0.34, 0.43 and 0.26 LSB worst on the schematic at tt, slow and fast; 0.15, 0.20 and 0.15 LSB on the extracted layout. 20 samples at slow on the extracted layout: 0.39 LSB.
   * - R4
     - A fixed current into DIO reads as I/gm, so a known offset made that way differs between the search and the sweep.
     - medium
     - The known offset goes through bench copies of the DAC unit's 0.42/20 device with their gates on DIO, which follow the tail current as a mismatch does and scale as the DAC does in both modes.
     - ``make dr4``, as DR4.
   * - R5
     - A VIN dip at no load leaves VOUT near 1.1 V against 0.3 V of VIN, forward-biasing the isolated p-well.
     - high
     - pr_discharge, as DR5.
     - Bench ``dips`` at 0 and 10 mA with 1 us and 10 us edges, as DR5. Worst VOUT - VIN: 0.240 V at fast, no load, 1 us edges, with the faster VIN inverter. Before that it was 0.33 V.

   * - N1
     - A switched sink at VOUT, tripping at 1.24 V during a release from 50 mA, drags VOUT to about 0.95 V, because the follower carries the sink's current too.
     - high
     - A proportional release path with a dead zone: a divider tap, a transconductor that pulls current out of EA above the window, and a linear sink that carries nothing inside it. Not in this revision. Its first cut ran on a branch of the design and met its sink leakage, overload return and window margin rows, but left the release overshoot (71 to 74 mV against 60 mV) and the low point after the release unmet, and with it in place the model bench's balance operating point found no solution and the headroom bench took four times as long, so it was taken out again before sign-off (doc/failures/release-path-withdrawn.md).
     - None in this revision; listed on signoff/pending (pr_release).
   * - N2
     - A step from true no load to 50 mA in 1 us dips VOUT by far more than 150 mV, because nothing moves PG within the first microsecond.
     - high
     - A proportional wake path from a capacitor on VOUT into EA. Not built.
     - None yet; listed on signoff/pending (pr_wake). The dip without it is in the datasheet's user notes.
   * - N3
     - Removing an overload lets the follower carry VOUT towards 1.5 V before the no-load loop can move.
     - high
     - The release path's sink, sized for the largest current limit, holds VOUT at the window edge while PG comes down. Not in this revision (N1).
     - None in this revision; listed on signoff/pending (pr_release, pr_ilim).
   * - N4
     - A wake path left on during the search pins every trial, because VOUT sits near 0 V with PG clamped.
     - medium
     - Gate the wake path off in trim and while PGOOD is low. Not built.
     - None yet; listed on signoff/pending (pr_wake).
   * - H1
     - ss and tt at 125 C: load-step undershoot up to 175.7 mV.
     - high
     - Wider array, larger tail clamp; the first 200 ns stay (doc/failures/load-step-hot.md).
     - Row ``undershoot_hot``: 162.1 mV worst; pending.
   * - H2
     - VIN 1.62 V at 125 C: array below saturation, 34.7 dB rejection at 10 kHz.
     - high
     - 1.75 mm array, 1.7 um replica, tail clamp 64/4 (doc/failures/rejection-hot-low-vin.md).
     - Row ``psrr_10k_hot_low_vin``: 41.7 dB worst.

Crossings
---------

``make crossings`` runs each block's shortest testbench outside CI at four crossings of the corner ranges, with the drawn core extracted: ss at -40 C with VIN 1.98 V and VAUX 3.6 V (slow_high_supply), ff at 125 C with VIN 1.62 V and VAUX 3.0 V (fast_low_supply), and the two corners with the passives opposite to the transistors (slow_low_passives, fast_high_passives). The configuration is review/review.toml, which copies the limits of the rows that those benches print. The figures below come from ``make crossings`` on revision 2ceac2a, with the 1.75 mm array and the 64/4 tail clamp.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - testbench and figure
     - limit
     - slow_high_supply
     - fast_low_supply
     - slow_low_passives
     - fast_high_passives
   * - ``ea`` gain, dB
     - at least 44
     - 47.6
     - **43.5 (missed)**
     - 47.3
     - 46.7
   * - ``dac`` step error, LSB
     - at most 0.5
     - 0.06 to 0.11 over the four
     -
     -
     -
   * - ``buf`` bandwidth, MHz
     - at least 5
     - 11.1 to 16.1 over the four
     -
     -
     -
   * - ``rep`` share, ppm
     - 500 to 2000
     - 831 to 1194 over the four
     -
     -
     -
   * - ``mirror`` share error, %
     - at most 10
     - 2.6
     - 3.8
     - 1.8
     - 9.2
   * - core ``latch`` wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``bias`` start-up, us
     - at most 50
     - 2.1 to 2.6 over the four
     -
     -
     -
   * - ``loadstep`` undershoot, mV
     - at most 150
     - 79
     - 136
     - 81
     - 132
   * - ``stability`` least phase margin, degrees
     - at least 45
     - 62.3 to 67.8 over the four
     -
     -
     -
   * - ``vauxfirst`` return, us
     - at most 400
     - 195
     - 160
     - 193
     - 157

The amplifier misses its gain at ff and 125 C with VIN 1.62 V and VAUX 3.0 V, by 0.5 dB. The input pair's n-well sits on VAUX to lift the tail node and the EA ceiling, and at 3.0 V it lifts them less, so at 50 mA the FB-side device nears the edge of saturation. The 1.75 mm array lowers PG at full load, which brought the gain there from 34.5 to 43.5 dB. The case is kept in CI as rows of the project's own at that crossing, ea_gain_low_supply in signoff/pr_core.toml and amp_headroom_low_supply in signoff/pufferrail.toml, both on the fast corner with VIN 1.62 V and VAUX 3.0 V. It is not mended: a smaller or longer input pair raises its saturation voltage with its tail node, a narrower follower costs the local loop its margin, and a body effect on the follower costs the fast undershoot its margin (doc/failures/ea-low-supply-headroom.md). Both rows are listed in signoff/pending. The mirror's share error at fast with high passives (9.2 %) meets its limit with little room. The VAUX-first search found code 16 at all four crossings.
