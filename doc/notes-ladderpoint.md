# Ladder unit on the bound: notes

Not kept: with the gate drive this unit missed dnl at fast_hot over 30 samples (0.786 LSB, CI at
2c9108a) and was no better at 1 MHz; the cell's unit is 6.4u/12.8u again (doc/attempts.md).

The third attempt at the 1 MHz rows (amplitude, thd) from the ladder's unit: the bound that the
mismatch model finds between matching and stored charge, the unit chosen on it, the whole-cell
figures, and the design failures met (cause, fix). Runs are listed in the ladder attempts
("Attempts at the 1 MHz rows: the ladder unit"); whole-cell figures are schematic blocks with the
extracted ladder (`signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0`), the
bound's figures are the model's.

## The ladder's bound

Run: `OMP_NUM_THREADS=1 python3 -m hlw.ladder_bound run doc/runs/ladder_bound.txt` (W/L 0.15 to
1, L 6 to 20 um, dV 0.12 to 0.25 V with vx held at 0.34 V, 226 units; 12,000 Monte Carlo
samples, seed 1, sigma(delta) 0.3 mV), then `summary` (doc/runs/ladder_bound_summary.txt) and
`plot` (doc/plots/ladder_bound.png). Two figures a unit, both from the inversion-level model:

- mismatch figure M: the worst over typ, slow_cold and fast_hot at 10 uA of INL p90 / 1 LSB and
  DNL p90 / 0.75 LSB (p90: 90th percentile of the worst of 30 samples). M <= 1: nine runs in ten
  inside both rows.
- 1 MHz error E: the worst amplitude error at codes 32, 128 and 255 (typ and slow_cold), ladder
  charge with the high-impedance gate, the source's 10 MOhm || 0.5 pF, ideal lines. On the cell
  the model reads within 0.6 LSB of the sine bench (table below).

![bound](plots/ladder_bound.png)

What the scan shows:

- **No unit meets the amplitude row with the mismatch rows.** The least M with E <= 1 LSB is
  1.26 (2u/8u, dV 0.15 V), with vg headroom 1.51. The row is out of reach of a static unit.
- **Three walls, not one product.** The architecture's form sigma_u^2 * T ~ dV/Veff^2 says
  narrow units (high Veff) and a small drop win; the scan's column sigu2T falls from about 150
  to 66 along that way (%^2*ns x 1e-4). What stops it: (1) the line offset, whose INL grows as
  share*delta/dV (at dV 0.15 V, INL p90 at fast_hot is 1.1 or more for every unit); (2) DNL at
  slow_cold against area; (3) vg at 20 uA. The third is the binding one and is not vdd - 0.2 V:
  at fast_hot the ladder's gates tunnel (about 0.1 uA at 20 uA), and the regulator's follower
  carries that current only with vc - vg growing with it; its integrator tops out near 1.27 V,
  so vg reaches about 0.97 V at most (attempt 3a below). With vg <= 0.95 V at fast_hot, 20 uA,
  dV 0.27 V as the wall, the unit's W/L must stay at about 0.45 or above.
- **The front with headroom** (M against E): 5.76u/12.8u (E 5.79, M 0.938), 6u/12u (5.59,
  1.02), 7u/14u (8.94, 0.877). The second cut's 6.4u/12.8u sits just behind it (6.78, 0.957).
  Without the tunnelling wall it would run to 1.8u/12u (E 1.82, M 0.942), whose vg is out of
  any supply's reach at 20 uA.

## The unit chosen on the bound (tried, not kept): 5.76u/12.8u (W/L 0.45, WL 73.7 um^2), dV 0.2 V

From `python3 -m hlw.ladder_bound point 5.76 12.8 0.2` (doc/runs/ladder_point.txt; 30,000
samples, seed 1, sigma(delta) 0.3 mV):

| corner, 10 uA | INL p90 | DNL p90 | sigma INL(128) | vg | model error c32 / c128 / c255 (LSB) |
|---|---|---|---|---|---|
| typ | 0.64 | 0.55 | 0.100 | 0.745 V | 2.17 / 3.71 / 5.73 |
| slow_cold | 0.58 | 0.71 | 0.140 | 0.724 V | 2.21 / 3.42 / 5.80 |
| fast_hot | 0.73 | 0.48 | 0.080 | 0.778 V | 2.06 / 3.77 / 5.40 |

Against 6.4u/12.8u: slow_cold INL/DNL p90 0.57/0.72, fast_hot 0.71/0.48; model error at c255
6.54 (typ). The vg sensor and the replica follow the unit: the replica keeps the unit's W/L at
1/16 of its area (1.44u/3.2u), and the clamp's sensor keeps its W/L at the unit's over 25
(0.5u/28u, 1/56), so that the clamp's onset stays near 11 uA of ladder current.

### Whole cell (typical unless named)

| figure | 5.76u/12.8u (3b) | 4.2u/12u (3a) | main (d9af196) |
|---|---|---|---|
| sine amp_err c32 / c128 / c255 (LSB) | 1.90 / 3.58 / 5.86 | 0.94 / 2.23 / 4.22 | 2.27 / 4.04 / 6.36 |
| sine thd_dbc (code 200) | -38.73 | -41.17 | -38.0 |
| ac bw_mhz (code 255) | 6.29 | 7.74 | 5.84 |
| stab 0.2 uA: pm_conv / pm_reg (deg) | 79.6 / 88.4 (270 Hz) | 80.3 / 88.5 (266 Hz) | - |
| stab 20 uA: pm_conv / pm_reg | 67.2 / 85.1 (301 Hz) | 68.8 / 87.6 (197 Hz) | - |
| stab fast_hot 20 uA: pm_conv / pm_reg | 64.3 / 89.3 (120 Hz) | 66.2 / 83.0 (51 kHz: the helper, out of regulation) | - |
| func 10 / 0.2 / 20 uA (LSB) | 0.256 / 1.124 / 0.257 | 0.200 / 0.892 / 0.303 | 0.267 / 1.224 / 0.239 |
| func slow_cold 10 / 0.2 / 20 uA | 0.116 / 3.152 / 0.151 | 0.089 / 3.193 / 0.148 | 0.193 / 3.116 / 0.138 |
| func fast_hot 10 uA | 0.595 | 0.814 | 0.528 |
| func fast_hot 20 uA | 1.267 (in regulation) | 2.442 (out of regulation) | 1.057 |
| idd_ua | 38.15 | 40.47 | - |
| ladder bench (drawn ladder alone): inl / dnl, vg | 0.040 / 0.067, 0.737 V | 0.056 / 0.088, 0.822 V | 0.035 / 0.061, 0.708 V |

The main column's func figures are runs of a clean export of d9af196 in this worktree's build
folder; its sine, thd and bandwidth are the figures recorded for main. "-" was not run here.

- The amplitude and thd rows stay missed (5.86 LSB, -38.7 dBc), as the bound says; the gain is
  what the model gives (c255 -0.5 LSB, c32 -0.4 LSB), bandwidth +0.45 MHz.
- fast_hot, 20 uA: the function figure rises 0.21 LSB over main's (1.27 against 1.06; the row
  was already missed there). Both are the code-255 plateau still ringing after the step, with n0
  near 0.05 V where the clamp holds it. The operating point at code 255 is in regulation: n0 =
  vin = 0.066 V, vg 0.904 V, vc 1.133 V (op of the stab run's deck).
- Slightly worse than main: fast_hot 10 uA 0.595 against 0.528 LSB (+0.07, the code-255
  plateau's settling), typ 20 uA 0.257 against 0.239 (+0.02), slow_cold 0.2 uA 3.152 against
  3.116 (+0.04). Better: 0.2 uA typ (1.124 against 1.224), 10 uA at typ and slow_cold.
- driver_leak at fast_hot with the new load units: on gap 0.0112 mV (limit 0.1).

## Design failures met (cause, fix)

1. **4.2u/12u (W/L 0.35) left the regulator out of regulation at fast_hot, 20 uA.** The model
   put it on the front with vdd - 0.2 V as the only vg limit (E 3.62, M 0.963), and the cell at
   typical confirmed the gain (amp_err 0.94 / 2.23 / 4.22 LSB, thd -41.2 dBc, 7.74 MHz). At
   fast_hot, 20 uA the function figure was 2.44 LSB and stab found the regulator crossing at
   51 kHz. Cause: the unit needs vg near 1.06 V there; the gates' tunnelling current grows with
   vg, the follower's offset vc - vg grows with that current (0.3 V), and vc is at its top
   (1.31 V at code 255 in the op): vg stopped at 0.996 V, n0 34 mV below vin, and the start-up
   helper took over (its loop is the 51 kHz one). A stronger clamp (sensor 0.5u/36u down to
   0.5u/20u) only moved vg from 0.996 to 0.973 V with vin down to 0.036 V; a follower with half
   the degeneration and twice the tail current reached 1.041 V, still 9 mV out (op probes of the
   stab deck, fast_hot, 20 uA, code 255). Fix: the tunnelling wall went into the bound
   (vg20_fh <= 0.95 V) and the unit to W/L 0.45 (5.76u/12.8u), in regulation there.
2. **A probe deck cut at the bench's own parameter line ran at 10 uA** (measurement slip, not
   a design failure): signoff writes `.param iin` before the deck's own `.param iin=10u` and again
   after it; a copy that kept only the lines up to the sources lost the second one and showed the
   cell in regulation at "20 uA". Fix: the probe keeps the whole deck and replaces only the
   `.control` block, and prints `@isrc[dc]`.

## Not done

- No mismatch run on the cell (dc with samples), no ratio bench, no sine/ac at slow_cold or
  fast_hot, no stab at slow_cold, no crossings, no DRC/LVS of the new layout (only `make layout`,
  `make rules` and the ladder bench, which extracts it).
- The vg driver's DC current against the gate tunnelling is what bounds the unit now; a driver
  that supplies the gates' leakage without adding conductance at vg in band would move the wall
  (not tried).
