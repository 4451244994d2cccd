Design review
=============

The plan was reviewed before any circuit existed. Two sets of cases came out of it, the DR findings and a second reading of the plan (S1 and S2). Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures come from ``signoff run signoff/pufferrail.toml`` on the schematic netlists unless a row says otherwise. None comes from an extracted layout or from the model, neither of which exists yet.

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
     - The input pair's n-well is on VAUX, which lifts the tail node and the ceiling. The follower's n-well was first on VAUX as planned, but the body effect then kept PG above the no-load level at typical (doc/failures/buffer-body-effect.md), so the follower sits in its own n-well on PG.
     - Bench ``headroom`` at every corner, at 0, 10 and 50 mA, prints EA, the tail node, PG, VOUT, the FB-side device's VSD beyond saturation and the amplifier's DC gain. Row ``amp_headroom`` (at least 0.2 V): met, least margin 0.70 V at typical, 0.83 V slow and 0.49 V fast. The amplifier's DC gain is 47 to 50 dB, short of the plan's 54 dB; the search still lands within one code of the best (DR4).
   * - DR2
     - Pass gate capacitance counted twice drops the gate pole and the margin at 5 mA.
     - high
     - The wire load on PG in pr_reg.spice is only the gate bus (20 ohm with 0.5 pF at each end). The array's capacitance comes from its own device model.
     - Bench ``headroom`` prints the array's cgg, cgs and cgd from ``.op`` and the whole PG node's capacitance from its admittance at 100 MHz: cgg is 1.7 to 2.6 pF for the 3 mm array and the PG node totals 4.4 to 5.5 pF over the three loads and corners.
   * - DR3
     - Phase margin at 2-5 mA, where the pass enters moderate inversion and crossover approaches the output pole.
     - high
     - Tail share of one unit (0.1 % of the load) clamped near 3 uA, fixed 20 uA pull-up, buffer share of four units, Cc = 3 pF with the buffer gate in C_EA, C1 = 5 pF.
     - Bench ``stability`` at every corner sweeps 14 loads (three a decade, with 1, 2, 3, 4, 5, 7 and 10 mA) and prints phase margin, crossover and gain margin at each. Row ``phase_margin``: met, least 58.7 degrees at typical, 62.9 slow and 53.5 fast, each at no load. From 2 to 5 mA the margin is 80 to 89 degrees at every corner, with crossover at 0.27 to 0.55 MHz.
   * - DR4
     - The search reads the previous trial: a slow trim amplifier loaded by the buffer gate, never reset between trials.
     - high
     - In trim the buffer gate is cut from EA, an equalize switch shorts EA to DIO for the first clock of each bit, the tail is 4 uA, and each bit takes two clocks with the latch firing on the falling edge inside the second. The trim bench carries the whole of pr_reg.
     - Bench ``trim`` runs the search through the logic, then sweeps all 32 codes at DC and compares the code found with the best one, 10 mismatch samples. Row ``trim_code_error`` (at most 1 LSB): the code found is within one code of the best in 29 of 30 samples (three corners, 10 samples each). Slow sample 1 ends three codes off, because the latch read +118 mV as negative once (doc/failures/latch-decision.md); the row is on signoff/pending. The run with a known offset stepped over +/-5 mV is not built, because in trim both inputs are tied to REF inside pr_ea; it is on signoff/pending.
   * - DR5
     - Power-up order and supply dips: the search decides on a dead amplifier, VAUX-first start, VIN dips with EN high.
     - high
     - pr_pgood holds the logic in reset, clamps PG, turns the mirror shares off and forces the trim mode until the bias runs, VIN is above about 1.4 V and VAUX above about 2.7 V.
     - Tested with the next piece of work, apart from the late VAUX case under S2. On signoff/pending.
   * - DR6
     - The trim holds only at its own temperature, because the DAC's correction scales with absolute temperature.
     - medium
     - Amplifier devices of 600 um2, DAC range of about +/-5 mV.
     - Tested with the next piece of work. On signoff/pending.
   * - DR7
     - Release overshoot: the tail share and a stale Cc drive VOUT past 1.2 V when the loop is released.
     - medium
     - Cc and the follower gate are held at VSS during the trim, so EA restarts from zero (doc/failures/release-overshoot.md). Parking them on DIO, as first planned, gave 1.355 V (``signoff sim`` at tt, schematic).
     - Bench ``powerup`` at every corner prints the VOUT peak after enable and the time to 2 %. Rows ``release_peak`` (at most 1.26 V) and ``startup``: met, VOUT peaks at 1.239 V typical, 1.230 V slow and 1.243 V fast, and settles within 2 % 210, 264 and 180 us after enable.
   * - S1
     - At release VOUT runs far above 1.2 V at every power-up, and no row sees it.
     - high
     - As DR7. The shares stay on, because the tail share that follows the charging current is what lets EA rise with VOUT from zero.
     - Row ``release_peak`` in the project's configuration, as DR7.
   * - S2
     - PGOOD does not check VAUX, so with EN tied to VIN and a slow, late VAUX ramp the search runs on a dead amplifier and keeps a wrong code.
     - high
     - pr_pgood also requires VAUX above a threshold with hysteresis (rising 2.70 V at typical, 2.77 V slow, 2.63 V fast, with about 0.12 V of hysteresis, from the bias bench's 1 ms ramp).
     - Bench ``latevaux``: EN tied to VIN, VIN up first, VAUX ramped over 3 ms, at every corner; it prints VAUX at the last decision of the search and the code found. Row ``late_vaux_code`` (at most 1 LSB from code 16, the best code of a nominal sample): met, the search took its last decision with VAUX at 2.78 to 2.88 V and found code 16 at typical and slow and a neighbouring code at fast.
