Design review table
===================

One row per finding of the plan's design review (two rounds, R1 to R13) and per case that the
project found itself, with the failing case, its severity, the fix (or the reason for none), the
test or run that covers it and its result. A result names its run: ``signoff sim
signoff/hacladderweight.toml BENCH --corner C [--samples N] [--at iin=...]`` at the commit given,
or the whole ``signoff run`` of CI. Rows still unmet stand in ``signoff/pending`` with their best
figures. "Not covered yet" is written where no run covers a finding.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R1 stored channel charge
     - Code 255, 1 MHz, vg held still: the input current charges about 3.5 unit channels;
       amplitude 1 to 2 % low, bandwidth 3 to 5.6 MHz, H2 near -37 dBc at code 200.
     - critical
     - vg driven from a high-impedance output with no grounded capacitor (regulator: integrator
       and a 0.26 uS follower); conveyors hold the lines to 141 Ohm at 1 MHz. Three attempts
       at the rows (conveyor and regulator; gate drive; ladder unit) in the attempts record.
     - ``sine`` and ``ac`` at typical; the ladder-only study (design notes, "Stored charge and
       the vg drive").
     - Bandwidth met (5.84 MHz, ``ac`` typ, d9af196). Amplitude 6.36 LSB at code 255 and THD
       -38.0 dBc at code 200 (``sine`` typ, 16aa846): missed, pending.
   * - R2 line-offset INL
     - An offset between xo and xb drives a circulating current through every closed switch;
       INL peaks near code 85 at 227 times share x offset / dV.
     - critical
     - dV near 0.2 V; the conveyors' slow large-area pair trims each line to vx (offset sigma
       0.25 mV per conveyor, block bench); the mismatch model carries the offset.
     - ``mismatch`` bench prediction; ``dc`` with 30 samples at every corner (rows ``inl``,
       ``dnl``).
     - ``dc`` typ, 8 samples (16aa846): INL 0.09 to 0.46, DNL 0.07 to 0.45 LSB; the 30-sample
       figures at every corner are CI's (README table).
   * - R3 conveyor margin over the range
     - Code 1 at 0.2 uA: the cascode carries 0.78 nA; a fixed-bias loop keeps 4 to 7 deg.
     - high
     - Each conveyor's gain stages biased by its own cascode current, with a floor from the
       bias generator.
     - ``stab`` at codes 1, 128, 255 and Iin 0.2 and 20 uA (row ``pm_conveyor``); block bench
       ``benches/conveyor_margin.sp`` (doc/runs/conveyor_margin.txt).
     - pm_conveyor 79.3 / 66.8 deg at 0.2 / 20 uA (``stab`` typ, d9af196); 67.0 deg at the
       crossing slow, cold, 1.32 V (``make crossings``, 16aa846): met.
   * - R4 vg out of range at 20 uA
     - vg at 20 uA reaches 1.05 to 1.26 V against a ceiling near vdd - 0.1 V; a railed loop
       has no crossover.
     - high
     - vin near 0.14 V; a clamp lowers vin as vg nears its ceiling, so dV may rise at 20 uA.
     - ``stab`` pm_reg at 20 uA at every corner; vg printed by ``ratio``.
     - pm_regulator 83.9 deg at 20 uA typical (d9af196), 77.6 deg at slow, cold, 1.32 V
       (crossings); vg_hi 0.785 V typical (``ratio`` typ, d9af196).
   * - R5 input potential held by a VGS
     - vin made from a VGS moves 0.1 V at slow_cold: 5 % of 0.2 uA through the source's
       10 MOhm.
     - high
     - vin and vx from a bandgap current through ratios of one rhigh unit (sheet value and
       drift cancel).
     - ``ratio`` prints vin_err_mv at every corner; row ``gain_flatness``.
     - gain_flatness 1.06 % typical, 1.38 % slow_cold, 1.14 % fast_hot (regulator records,
       bd2853e): met. vin_err_mv 67.8 at typical is the clamp's intended lowering at 20 uA.
   * - R6 off-switch leakage against the on gate
     - At fast_hot, 0.2 uA, vg near 0.15 to 0.25 V: off/on current ratio up to 2 %; a leaky
       vg-rail inverter holds an on gate below vg.
     - medium
     - vg floor of 0.25 V at 0.2 uA, fast_hot; drivers' pull-ups 8u wide, pull-downs 0.15u/40u.
     - ``driver_leak`` (rows ``driver_on_gap``, ``driver_on_gap_b``, 85 C, vg = 0.25 V);
       ``ratio`` at fast_hot.
     - On gap 0.011 mV at fast_hot (67db620), 0.016 mV at slow, cold, 1.32 V (crossings):
       met.
   * - R7 worst-of-30 arithmetic
     - Typical sigma and one Gaussian understate the worst of 30 samples at slow_cold.
     - high
     - The mismatch model's Monte Carlo of the linearised ladder gives the 90th percentile of
       the worst of 30 at every corner.
     - ``mismatch`` bench (rows ``inl_sigma_predicted``) beside ``dc`` with 30 samples.
     - Prediction 0.105 LSB sigma at code 128 against 0.095 measured over 30 samples (typ,
       first cut); CI's run gives both at the current design.
   * - R8 ratio over the range with mismatch
     - Mismatch moves the code-128 ratio differently at 0.2 and 20 uA; CI judges the row
       nominally.
     - medium
     - Top sections' units kept whole (the ladder unit's area was raised instead).
     - ``make ratio-mc``: ``ratio`` on 30 samples at typical, outside CI, recorded in
       doc/runs/ratio_mc.txt.
     - See doc/runs/ratio_mc.txt (the run's commit is in its first line).
   * - R9 X-node and offset budgets
     - 300 to 600 um² input pairs put 1.5 to 4 pF on each line; the 40 MHz X pole was out of
       reach.
     - medium
     - The large pair sits in a slow path behind 220 kOhm; a small fast pair holds the line.
     - ``stab`` and ``sine`` at typical; block bench offset run (doc/runs/conveyor_offset.txt).
     - As R3; line offset sigma 0.25 mV, line impedance 141 Ohm at 1 MHz (block bench, 0b474b0).
   * - R10 the source's 10 MOhm and 0.5 pF at 1 MHz
     - With the pin swinging at the ladder's input resistance, the source's 10 MOhm and 0.5 pF
       take most of the 1 LSB amplitude row.
     - critical
     - None yet: the ladder's input resistance is about 15.5 kOhm, not the 8 kOhm budgeted; no
       input conveyor was built (attempts record).
     - ``sine`` prints the pin's swing at each code.
     - 155 mVpp at every code (``sine`` typ, 16aa846): the 10 MOhm takes 0.15 % of the signal
       (0.4 LSB at code 255); the 0.5 pF a quadrature 4.9 %. Pending with amplitude.
   * - R11 regulation at fast_hot and start-up
     - A 1 kHz proportional loop needs 0.35 V of error at fast_hot 20 uA (gate tunnelling);
       start-up about 1 ms.
     - high
     - An integrator sets vg; a start-up helper keyed on the filtered error.
     - ``stab`` at fast_hot 20 uA and slow_cold 0.2 uA; ``func`` start-up at slow_cold.
     - pm_regulator at least 78 deg at every corner (regulator records); func t_start_us about
       99 us (``func``, every corner, CI).
   * - R12 drivers off vg
     - A buffered driver rail offsets every on gate: 1 mV gives DNL 0.19 LSB.
     - medium
     - The drivers run from vg itself; a code step is a settling event.
     - ``driver_leak`` rows; ``dc`` settle check.
     - On gap as R6; after a code step Iout settles with a time constant of 16 to 19 us
       (design notes, "dc bench: a staircase in time").
   * - R13 conveyor bandwidth following Iin
     - 20 uA, code 1: a loop bandwidth that follows Iin leaves about 15 deg of margin.
     - critical
     - Each conveyor's bandwidth follows its own line current, with a small floor.
     - ``stab`` at codes 1, 128, 255 and 0.2 and 20 uA; ``sine`` prints both lines' swing.
     - As R3. Line swing at code 200, 1 MHz: xo 1.44, xb 2.48 mVpp (``sine`` typ, 16aa846).
   * - Own case: linearity over the input range
     - INL and DNL were judged with mismatch only at 10 uA; at 0.2 uA the ladder works in weak
       inversion.
     - high
     - Rows ``inl_range`` and ``dnl_range`` (the dc bench with 8 samples at 0.2 and 20 uA,
       typical) and ``function_range`` (every corner). Cause of the nominal error at 0.2 uA:
       the kit's channel-length modulation below threshold on the line-side switches (design
       notes).
     - ``dc`` at 0.2 and 20 uA with samples; ``func`` at 0.2 and 20 uA.
     - 0.2 uA typ, 8 samples: INL 1.06 to 1.67, DNL 1.70 to 3.13 LSB; 20 uA: INL 0.07 to 0.36,
       DNL 0.06 to 0.36 (16aa846). Missed at 0.2 uA, pending.
