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
     - vg driven from a high-impedance output (regulator: integrator and a 0.26 uS follower),
       moved at 1 MHz by the gate drive (about 0.28 of n0's swing at 27 C, less when hot); conveyors hold the lines to
       141 Ohm at 1 MHz. Five attempts at the rows in doc/attempts.md (the fourth, a gate line
       of its own for the first section, not kept: thd -40 dBc; the fifth, the drive's share
       following the temperature, kept).
     - ``sine`` and ``ac`` at typical; the ladder-only study (design notes, "Stored charge and
       the vg drive").
     - CI's whole run at d7d5626 (the gate drive, its share following the temperature): THD
       -58.8 dBc typical, -52.0 worst (fast_hot), met; bandwidth 8.32 MHz typical, 6.37 worst
       (slow_cold), met; amplitude 10.57 LSB typical, 13.24 worst (code 255, fast_hot):
       missed, pending.
   * - R2 line-offset INL
     - An offset between xo and xb drives a circulating current through every closed switch;
       INL peaks near code 85 at 227 times share x offset / dV.
     - critical
     - dV near 0.2 V; the conveyors' slow large-area pair trims each line to vx (offset sigma
       0.25 mV per conveyor, block bench); the mismatch model carries the offset.
     - ``mismatch`` bench prediction; ``dc`` with 30 samples at every corner (rows ``inl``,
       ``dnl``).
     - CI at 8f734de, 30 samples at each corner: INL worst 0.76 LSB (met); DNL worst 0.90
       LSB, two of 90 samples past 0.75 (slow_cold mismatch; fast_hot has 0.42 LSB of
       systematic DNL from leakage): missed, pending.
   * - R3 conveyor margin over the range
     - Code 1 at 0.2 uA: the cascode carries 0.78 nA; a fixed-bias loop keeps 4 to 7 deg.
     - high
     - Each conveyor's gain stages biased by its own cascode current, with a floor from the
       bias generator.
     - ``stab`` at codes 1, 128, 255 and Iin 0.2 and 20 uA (row ``pm_conveyor``); block bench
       ``benches/conveyor_margin.sp`` (doc/runs/conveyor_margin.txt).
     - pm_conveyor worst 62.5 deg (fast_hot, 0.2 uA; CI at 8f734de); at least 65.4 deg at the
       crossings that kept regulation (``make crossings`` at 8f734de): met.
   * - R4 vg out of range at 20 uA
     - vg at 20 uA reaches 1.05 to 1.26 V against a ceiling near vdd - 0.1 V; a railed loop
       has no crossover.
     - high
     - vin near 0.14 V; a clamp lowers vin as vg nears its ceiling, so dV may rise at 20 uA.
     - ``stab`` pm_reg at 20 uA at every corner; vg printed by ``ratio``.
     - pm_regulator worst 67.4 deg (slow_cold, 20 uA; CI at 8f734de), met; vg_hi 0.785 V
       typical. At the crossing fast, 85 C, 1.08 V the loop leaves regulation at 20 uA (loop
       gain 0.80 at 0.1 Hz; crossings at 8f734de): listed in signoff/pending.
   * - R5 input potential held by a VGS
     - vin made from a VGS moves 0.1 V at slow_cold: 5 % of 0.2 uA through the source's
       10 MOhm.
     - high
     - vin and vx from a bandgap current through ratios of one rhigh unit (sheet value and
       drift cancel).
     - ``ratio`` prints vin_err_mv at every corner; row ``gain_flatness``.
     - gain_flatness 1.01 % typical, 1.37 % slow_cold (CI at 8f734de), met; at fast_hot 0.96 %
       with the ratio bench as one dc sweep (``signoff sim ... ratio --corner fast_hot --samples
       0``, commit 6eef17f), met. vin_err_mv 67.8 at typical is the clamp's intended lowering at
       20 uA.
   * - R6 off-switch leakage against the on gate
     - At fast_hot, 0.2 uA, vg near 0.15 to 0.25 V: off/on current ratio up to 2 %; a leaky
       vg-rail inverter holds an on gate below vg.
     - medium
     - vg floor of 0.25 V at 0.2 uA, fast_hot; drivers' pull-ups 8u wide, pull-downs 0.15u/40u.
     - ``driver_leak`` (rows ``driver_on_gap``, ``driver_on_gap_b``, 85 C, vg = 0.25 V);
       ``ratio`` at fast_hot.
     - On gap worst 0.017 mV (slow_cold; CI at 8f734de) and at most 0.017 mV at the six
       crossings: met.
   * - R7 worst-of-30 arithmetic
     - Typical sigma and one Gaussian understate the worst of 30 samples at slow_cold.
     - high
     - The mismatch model's Monte Carlo of the linearised ladder gives the 90th percentile of
       the worst of 30 at every corner.
     - ``mismatch`` bench (rows ``inl_sigma_predicted``) beside ``dc`` with 30 samples.
     - Prediction 0.105 LSB sigma of INL at code 128 against 0.090 measured over 30 samples
       (typical; CI at 8f734de).
   * - R8 ratio over the range with mismatch
     - Mismatch moves the code-128 ratio differently at 0.2 and 20 uA; CI judges the row
       nominally.
     - medium
     - Top sections' units kept whole (the ladder unit's area was raised instead).
     - ``make ratio-mc``: ``ratio`` on 30 samples at typical, outside CI, recorded in
       doc/runs/ratio_mc.txt.
     - At 3a32963 (the ratio bench as one dc sweep): all 30 samples with a figure, gain
       flatness 0.15 to 1.68 % (median 0.85 %), four over the 1.5 % of gain_flatness (at
       8f734de 28 samples had a figure; two needed ngspice's fallback). The finding holds:
       mismatch moves the ratio over the range. Not fixed.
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
     - 160 mVpp at every code (``sine`` typ, bd2bd8e, the netlist of 8f734de): the 10 MOhm takes
       0.16 % of the signal (0.4 LSB at code 255); the 0.5 pF a quadrature 5 %. Pending with
       amplitude.
   * - R11 regulation at fast_hot and start-up
     - A 1 kHz proportional loop needs 0.35 V of error at fast_hot 20 uA (gate tunnelling);
       start-up about 1 ms.
     - high
     - An integrator sets vg; a start-up helper keyed on the filtered error.
     - ``stab`` at fast_hot 20 uA and slow_cold 0.2 uA; ``func`` start-up at slow_cold.
     - pm_regulator at least 67.4 deg at every corner (CI at 8f734de); the start-up ends within
       the func bench's first 100 us at every corner and crossing (t_start_us). At the
       crossing of fast transistors, 85 C and 1.08 V the regulator leaves regulation at 20 uA
       (``make crossings`` at 8f734de; pending). A thin-oxide regulator that held it there was
       not kept: its dc mismatch runs stopped in CI at d34eaee (the regulator's notes).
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
     - As R3. Line swing at code 200, 1 MHz: xo 1.50, xb 3.32 mVpp (``sine`` typ, bd2bd8e).
   * - Own case: linearity over the input range
     - INL and DNL were judged with mismatch only at 10 uA; at 0.2 uA the ladder works in weak
       inversion.
     - high
     - Rows ``inl_range`` and ``dnl_range`` (the dc bench with 8 samples at 0.2 and 20 uA,
       typical) and ``function_range`` (every corner). Cause of the nominal error at 0.2 uA:
       the kit's channel-length modulation below threshold on the line-side switches (design
       notes).
     - ``dc`` at 0.2 and 20 uA with samples; ``func`` at 0.2 and 20 uA.
     - CI at 8f734de: inl_range 1.67, dnl_range 3.12 LSB worst (0.2 uA); function_range 2.05
       LSB worst (fast_hot, 0.2 uA). Missed at 0.2 uA, pending; at 20 uA the dc rows are met.
   * - Own case: THD at the crossings
     - Fixed MIM share: -48.1 dBc at fast, wcs, 85 C, 1.32 V.
     - high
     - Share falls with temperature (rsil / rppd divider).
     - ``make crossings`` (sine at twelve crossings).
     - 66ec245: met everywhere, worst -52.4 dBc.
