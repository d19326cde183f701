# Attempts at the 1 MHz rows from the conveyor (whole cell)

Rows: amplitude (<= 1 LSB, worst of codes 32, 128, 255), thd (<= -50 dBc, code 200), bandwidth
(>= 5 MHz, code 255); and what must not be lost: pm_conveyor (>= 55 deg at Iin 0.2 and 20 uA,
every corner) and the function rows. Every run is `signoff sim signoff/hacladderweight.toml
BENCH --corner C --samples 0 [--at iin=...]` from the worktree. The first cut's figures are the
review's (commit 56cf826) and doc/runs/values. 34 whole-cell runs in all (the count below).

## 0. First cut (reference)

Run 1: `stab --corner typ --at iin=2e-5` at b669ee4: pm_conv_deg 58.8 (as recorded before).
Recorded figures: amp_err -2.4 / -6.0 / -20.0 LSB (c32 / c128 / c255), thd -33.1 dBc, bw 3.55 MHz
(typ); pm_conv_deg 78.7 / 58.8 (typ), 81.2 / 65.5 (slow_cold), 76.1 / 55.5 (fast_hot) at 0.2 /
20 uA.

## 1. Fast pair biased by the cascode's own current, slow pair trims its reference

Change: the design of doc/notes-conveyor.md in its first whole form: C_c 0.30 pF, zero current
1/4 of the tail, fast mirror 4u/1u, slow mirror 4 x 3u/10u without self-cascode, slow pair
80u/8u a side (worktree on b669ee4, not committed).

| run | bench | figures |
|---|---|---|
| 2, 3 | stab typ 0.2 / 20 uA | pm_conv_deg 80.8 / 68.7; pm_reg 69.3 / 90.3 |
| 4 | sine typ | amp_err -2.83 / -4.45 / -12.96 LSB; c200 -10.2; thd -36.9 dBc |
| 5 | ac typ | bw 5.39 MHz |
| 6 | func typ (10 / 0.2 / 20 uA) | 0.109 / 1.24 / 0.193 LSB |
| 7, 8 | stab fast_hot 0.2 / 20 uA | 64.0 / 65.3 |
| 9, 10 | stab slow_cold, started beside 7 and 8 | lost: both runs emptied one run folder |
| 11, 12 | stab slow_cold 0.2 / 20 uA | 89.0 / 73.8 |

Result: bandwidth met (5.39 MHz); the amplitude error at 255 fell from 20 to 13 LSB, which is the
review's figure with ideal lines (-13.5): the conveyors' share is gone, the rest is the ladder
and the regulator. THD -36.9 dBc (ideal lines: -38.1). Line impedance in the block bench 158 Ohm.

## 2. Line impedance to the target

Change: zero current 1/9 of the tail (A_p ~4, +6 deg), C_c 0.26 pF, fast mirror 6u/1.5u (higher
output resistance), slow mirror as a self-cascode over 3 x 3u/10u (DC gain). Block bench: 142 Ohm
typical (worktree, not committed).

| run | bench | figures |
|---|---|---|
| 13, 14 | stab typ 0.2 / 20 uA | 79.2 / 67.1 |
| 15, 16 | stab slow_cold 0.2 / 20 uA | 73.3 / 67.4 |
| 17, 18 | stab fast_hot 0.2 / 20 uA | 62.8 / 64.3 |
| 19 | sine typ | -2.85 / -4.46 / -13.17 LSB; thd -37.0 dBc |
| 20 | ac typ | 5.37 MHz |
| 21 | func typ | 0.110 / 1.25 / 0.194 LSB |

Result: the 1 MHz rows do not move with the line impedance below ~160 Ohm (13.17 against 12.96
LSB): the conveyors no longer set them. The offset between two conveyors was then 0.44 mV
(conveyor_offset, 30 pairs), over the 0.3 mV budget.

## 3. Offset and DC gain (commit 0b474b0)

Change: slow mirror 8 x 6u/10u under a 16u/4u self-cascode (offset 0.25 mV), slow pair as W/L
2.5 stacks (DC gain at fast_hot, 0.2 uA, 61 -> 71 dB).

| run | bench | figures |
|---|---|---|
| 22, 23 | stab typ 0.2 / 20 uA | 80.3 / 67.1; pm_reg 69.3 / 93.7 |
| 24, 25 | stab slow_cold 0.2 / 20 uA | 72.6 / 67.4; pm_reg 65.3 / 75.1 |
| 26, 27 | stab fast_hot 0.2 / 20 uA | 67.5 / 64.2; pm_reg 74.8 / 106.8 |
| 28 | sine typ | -2.80 / -4.42 / -13.14 LSB; c200 -10.15; thd -37.0 dBc |
| 29 | ac typ | 5.37 MHz (gain at low frequency 0.9952) |
| 30 | func typ (10 / 0.2 / 20 uA) | 0.155 / 1.22 / 0.154 LSB |
| 31 | func slow_cold | 0.110 / 2.46 / 0.155 LSB |
| 32 | func fast_hot | 0.925 / 2.29 / 1.34 LSB |
| 33 | idd typ | 42.4 uA |
| 34 | the sine deck of run 28, codes 200 and 255 only, with v(xo), v(xb), v(iin) written (ngspice on the run folder's deck) | code 200: xo 1.49 mVpp, xb 2.59 mVpp; code 255: xo 1.49, xb 17.0 mVpp; n0 156 mVpp |

Result: amplitude and THD rows still missed (13.1 LSB, -37.0 dBc), by the ladder and the
regulator; bandwidth met; pm_conveyor met at both Iin and all corners (worst 64.2 deg, fast_hot
20 uA); function rows as with the first cut (function met at every corner, function_range
missed at 0.2 uA as before and at fast_hot 20 uA as before).
