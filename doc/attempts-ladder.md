# Attempts at the 1 MHz rows: the ladder unit

Rows: amplitude (<= 1 LSB at codes 32, 128, 255, 1 MHz), thd (<= -50 dBc at code 200), bandwidth
(>= 5 MHz, code 255), with inl/dnl (worst of 30 samples, every corner) to be kept. Earlier
attempts on these rows are the conveyor's and the regulator's (their attempts documents); this
is the third, on the ladder's unit. Whole-cell runs: `signoff sim signoff/hacladderweight.toml
BENCH --corner C --samples 0 [--at iin=X] --out build/signoff/ladderpoint_N`, schematic blocks
with the extracted ladder; worktree = main d9af196 with the attempt's edits, uncommitted when run
(the commit that carries them is the one that adds this file). Reference runs of main: a clean
export of d9af196 (`git archive`) in the worktree's build folder, `make layout`, then the same
command (`ref` runs). Bound and model figures: doc/runs/ladder_bound.txt, ladder_point.txt.

## Attempt table

| attempt | change | figures (typical unless named) | runs |
|---|---|---|---|
| 0 (main) | unit 6.4u/12.8u, dV 0.2 V; replica 1.6u/3.2u; clamp sensor 0.5u/25u | amp_err 2.27 / 4.04 / 6.36 LSB, thd -38.0 dBc, bw 5.84 MHz (figures recorded for main); func 0.267 / 1.224 / 0.239 LSB (10 / 0.2 / 20 uA); func slow_cold 0.193 / 3.116 / 0.138; func fast_hot 10 uA 0.528, 20 uA 1.057 (missed); model M 0.957, E 6.78 | ref1 func typ, ref3 func slow_cold, ref2 / ref4 func fast_hot --at iin=2e-5 / 1e-5 |
| bound | model scan of 226 units (W/L 0.15 to 1, L 6 to 20 um, dV 0.12 to 0.25 V) | no unit with E <= 1 LSB has M below 1.26; with vdd - 0.2 V as the vg limit the front at M <= 1 is 4.2u/12u (E 3.62, M 0.963) | `python3 -m hlw.ladder_bound run doc/runs/ladder_bound.txt` (first scan, same grid, without the tunnelling column) |
| 3a | unit 4.2u/12u (W/L 0.35, WL 50.4); replica 1.05u/3u; sensor 0.5u/36u (W/L unit/25); layout and driver_leak loads to the unit | ladder bench inl 0.056, vg 0.822 V; amp_err 0.94 / 2.23 / 4.22 LSB, thd -41.17 dBc, bw 7.74 MHz; stab 0.2 uA 80.3 / 88.5 deg, 20 uA 68.8 / 87.6 deg; func 0.200 / 0.892 / 0.303; idd 40.47 uA; func fast_hot 10 uA 0.814, 20 uA 2.442; stab fast_hot 20 uA pm_reg 83.0 deg at 51 kHz (the helper's loop: out of regulation, vc at its top); func slow_cold 0.089 / 3.193 / 0.148 | 1 (hlw_ladder.toml ladder), 2 sine, 3 ac, 4/5 stab 2e-7/2e-5, 6 func, 7 idd, 8 func fast_hot 2e-5, 9 func slow_cold, 10 stab fast_hot 2e-5, 11 func fast_hot 1e-5 |
| 3a probes | op of run 10's deck at code 255 (fast_hot, 20 uA): clamp sensor L 36 / 30 / 26 / 20 um; follower degeneration halved and tails doubled | vg 0.996 / 0.982 / 0.979 / 0.973 V, vin 0.072 / 0.055 / 0.046 / 0.036 V, n0 always below vin; follower: vg 1.041 V, n0 9 mV below vin | ngspice on copies in build/probe |
| bound (2) | the scan with the tunnelling wall: vg needed at fast_hot, 20 uA, dV 0.27 V <= 0.95 V | front at M <= 1: 5.76u/12.8u (E 5.79, M 0.938); E <= 1 LSB needs M >= 1.51 with headroom | `python3 -m hlw.ladder_bound run doc/runs/ladder_bound.txt`, `summary`, `plot` (recorded) |
| 3b (kept) | unit 5.76u/12.8u (W/L 0.45, WL 73.7); replica 1.44u/3.2u; sensor 0.5u/28u | ladder bench inl 0.040, dnl 0.067, vg 0.737 V; amp_err 1.90 / 3.58 / 5.86 LSB, thd -38.73 dBc, bw 6.29 MHz; stab 0.2 uA 79.6 / 88.4 deg, 20 uA 67.2 / 85.1 deg; func 0.256 / 1.124 / 0.257; idd 38.15 uA; func fast_hot 10 uA 0.595, 20 uA 1.267 (in regulation: n0 = vin = 0.066 V, vg 0.904 V); stab fast_hot 20 uA 64.3 / 89.3 deg at 120 Hz; func slow_cold 0.116 / 3.152 / 0.151; driver_leak fast_hot 0.0112 mV; model slow_cold INL/DNL p90 0.58 / 0.71 | 12 ladder, 14 sine, 16 ac, 17/18 stab, 20 func, 19 idd, 22 func fast_hot 1e-5, 13 func fast_hot 2e-5, 15 stab fast_hot 2e-5, 21 func slow_cold, 23 driver_leak fast_hot |

## Result

- amplitude and thd stay missed (5.86 LSB at code 255, -38.7 dBc); the bound shows that no
  static unit closes them together with the mismatch rows and the cell's vg range (three
  attempts now recorded on these rows: conveyor, regulator, ladder unit).
- bandwidth met with more room (6.29 MHz against 5.84).
- Kept against main: better at 1 MHz, bandwidth, function at 10 uA (typ, slow_cold), 0.2 uA
  typical, supply; slightly worse in function at fast_hot 10 uA (0.595 against 0.528 LSB, met),
  fast_hot 20 uA (1.27 against 1.06 LSB, already missed there), typical 20 uA (+0.02 LSB) and
  slow_cold 0.2 uA (+0.04 LSB, missed there). Not run: dc with mismatch samples, ratio, corners of sine/ac, stab at slow_cold.
