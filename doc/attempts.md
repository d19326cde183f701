# Attempts at the missed rows

Each attempt is a distinct design change on a row that the first cut missed, with its figures and
the run that made them. Whole-cell runs are `signoff sim signoff/hacladderweight.toml BENCH
--corner C --samples 0 [--at iin=...]` (schematic blocks; the ladder extracted with its
capacitance once drawn); the block records named in each line hold every run, its folder and
its commit. Figures are typical unless a corner is named.

## amplitude (<= 1 LSB at codes 32, 128, 255; 1 MHz), thd (<= -50 dBc, code 200), bandwidth (>= 5 MHz)

| # | change | amplitude c32 / c128 / c255 (LSB) | thd (dBc) | bw (MHz) | record |
|---|---|---|---|---|---|
| 0 | first cut (commit 56cf826) | 2.4 / 6.0 / 20.0 | -33.1 | 3.55 | design notes, "Where the first cut stands" |
| 1 | conveyors: line held to 141 Ohm at 1 MHz, bias following the line's own current; regulator: integrator (crossover 0.15 to 0.54 kHz) and a 0.26 uS follower on vg | 2.27 / 4.04 / 6.36 (fast_hot c255 6.73) | -38.0 (slow_cold -38.4, fast_hot -38.5) | 5.84 (slow_cold 5.31) | doc/attempts-conveyor.md, doc/attempts-regulator.md (commit d9af196) |
| 2 | gate drive: a follower of n0 drives vg through 6.3 pF against 13.1 pF to vss (vg at about 0.28 of n0's swing) | 1.01 / 3.01 / 9.29 (slow_cold c255 2.53, fast_hot 12.25) | **-59.6** (slow_cold -51.3, fast_hot -51.2) | 7.93 | doc/attempts-gatedrive.md (commit 3bf0347, 6.4u unit) |
| 3a | ladder unit 4.2u/12u (dropped: out of regulation at fast_hot 20 uA) | 0.94 / 2.23 / 4.22 | -41.2 | 7.74 | doc/attempts-ladder.md |
| 3b | ladder unit 5.76u/12.8u, on the mismatch model's bound | 1.90 / 3.58 / 5.86 | -38.7 | 6.29 | doc/attempts-ladder.md (commit ae6614b) |
| 3b+2 | 3b and 2 together (commit c00681e; not kept) | 0.58 / 2.50 / 10.10 (slow_cold 1.09 / 2.98 / 4.50, fast_hot 0.26 / 2.54 / 12.64) | -60.3 (slow_cold -52.8, fast_hot -51.7) | 8.75 | runs m2_sine_{typ,slow_cold,fast_hot}, m2_ac_typ; CI's whole run at 2c9108a: dnl 0.786 LSB at fast_hot (sample 11), over its 0.75 limit |
| 4 | the first section's own gate line: XV0 and XM0 on vga, driven from the follower through 60 kOhm and 4.4 pF against 1.0 pF (vga at 0.72 of n0's swing, lagging about 8 deg), DC from vg through 1 MOhm; vg floating (the drive's MIMs off vg); schematic ladder (not kept) | 0.81 / 0.20 / 1.54 (slow_cold 0.98 / 0.32 / 0.09, fast_hot 0.73 / 0.24 / 2.13) | -40.0 (slow_cold -38.2, fast_hot -43.1) | 6.12 (slow_cold 5.49, fast_hot 6.47) | section "Attempt 4" below; doc/attempts/sectioned_gate.patch; runs ampsec_3 to ampsec_8 |
| 5 | 2 with a share that follows the temperature: the follower of n0 feeds an rsil / rppd divider to vdd (0.72 at 27 C, falling about 0.08 %/K), an NMOS follower of the tap drives Ca 11.5 pF against Cb 7.9 pF (commit 24e0622) | 0.94 / 3.08 / 10.57 (slow_cold 1.45 / 3.57 / 4.29, fast_hot 0.60 / 3.16 / 13.24) | **-58.8** (slow_cold -61.4, fast_hot -52.0; every crossing, worst -52.4) | 8.32 (slow_cold 6.37, fast_hot 8.85) | section "thd at the crossings" below; runs gd/C-sine, gd/C-ac at 24e0622 |
| now | 5 (commit 24e0622) | as 5 | as 5 | as 5 | CI (README) |

### Attempt 4: the first section's own gate line (not kept)

Runs: `signoff sim build/hacladderweight_sch.toml BENCH --corner C --samples 0 [--at iin=X]
--out build/signoff/ampsec_N` in a worktree on commit ac0a087, where build/hacladderweight_sch.toml
is signoff/hacladderweight.toml without its [[cell]] layout entry (a study copy, not committed), so
these figures are **schematic ladder**; the change is doc/attempts/sectioned_gate.patch (ip/ only).
Amplitude figures are signed here (256 Aout/Ain - code, from the runs' sine records with
hlw.spectrum as the sine post reads them).

**Cause per code (study, doc/runs/ladder_ac_study.txt, `python3 doc/attempts/ladder_ac_study.py`):**
the schematic ladder at 1 MHz with its lines held, each leg's current against the source's, the
gates in groups at beta x n0.

- With one common gate line at 0.28 of n0 (the gate drive's ratio) the legs near n0 lag and run
  short (leg 0: -6.4 - 28.0j LSB, leg 1: -4.9 - 17.4j, leg 2: -2.5 - 7.6j), while the deep legs are
  over-driven (legs 5 to 7 and the termination: +4.4 to +5.3 LSB in phase, +7.8 to +9.6 in
  quadrature, on currents of 4 to 1 LSB): the common line moves the deep units' gates far more than
  their channels move, and that charge leaves through their on switches into the line. Codes 32,
  64, 128, 200, 255: -1.53 / -2.38 / -3.21 / -4.36 / +5.02 LSB. Code 255 collects the over-drive of
  every on switch; codes 32 and 128 the lag of the big legs. The errors add leg by leg (lines held,
  so a leg's current is the same at every code).
- By group, the rest at 0.28: holding the MSB switch pair's gates lifts code 128 by 7.0 LSB; holding
  M0 lowers it by 5.0 and lifts code 32 by 0.7; holding V0 lifts code 128 by 4.1; V0 and M0 together
  at 0.7 of n0 lift codes 32 and 128 by 0.9 and 1.4 and code 255 by 9.2; sections 6 and 7 (with M5
  and the termination) at 0.15 lower code 255 by 6.3 and move codes 32 and 128 by 0.2 and 0.1.
- DC, the worst DNL's change for a gate offset of one group (10 uA): the MSB switch pair +0.32 LSB
  per mV (typical), V0 alone +0.21, M0 alone +0.09 (slow_cold +0.29), V0, M0, V1 and M1 +1.24 per
  10 mV, sections 6 and 7 +0.16 per 10 mV; **V0 and M0 together: at most 0.016 LSB per 10 mV at the
  three corners** (at 0.2 uA 0.24 to 0.47 per 10 mV, in weak inversion; at 20 uA up to 0.10).
  Both start at n0: a common offset of their gates scales leg 0 (V0 and its switch) and the rest
  (M0 and the tail, which stands for one unit from n1) alike, so it leaves every split and the
  regulator takes it up. Every other group moves a split and needs its gate within about 0.1 mV
  (the MSB switch pair, V0, M0) to 2 mV (sections 6 and 7) of vg, which a second line holds
  against the units' gate current (about 1.2 nA a unit at fast_hot, 10 uA; more at 20 uA) only
  through a low resistance, and then apart at 1 MHz only with tens of pF on it. Line A's own drop
  through 1 MOhm is two units' gate current: by that figure a few mV at fast_hot, 20 uA, and far
  less at 0.2 uA, where vg is near 0.3 V (estimate; the patch's dc bench was not run).

So the one gate group that can ride apart from vg at no DC cost is V0 with M0 (line A). With the
drive's own elements (part 4 of the study), line A at about 0.7 of n0 with a lag and vg floating
put codes 32 / 128 / 255 at -1.06 / -0.21 / +0.56 (typical), -1.09 / -0.63 / -0.45 (slow_cold),
-1.02 / -0.06 / +1.08 LSB (fast_hot): a floating vg rides at the ladder's own ratio, which follows
the ladder's charge over the corners (vg at 0.14 / 0.19 / 0.12 of n0 at typical / slow_cold /
fast_hot), where the MIM ratio of attempt 2 does not (the same study: code 255 at +4.26 / -0.29 /
+6.93).

**Whole cell (schematic ladder, typical unless named):**

| run | netlist | c32 / c128 / c200 / c255 (LSB, signed) | thd c200 (dBc) | other |
|---|---|---|---|---|
| ampsec_1 | ac0a087, drawn ladder (the configuration as committed) | -1.01 / -3.01 / -3.96 / +9.29 | -59.6 | reproduces the recorded figures |
| ampsec_2 | ac0a087 | -1.01 / -3.01 / -3.94 / +9.54 | -59.7 | the schematic ladder's reference |
| ampsec_3 | patch | -0.81 / +0.20 / -0.93 / +1.54 | **-40.0** | pin 174 mVpp (160 at ac0a087); vg/n0 0.149, vga/n0 0.72 |
| ampsec_4 | patch, slow_cold | -0.98 / -0.32 / -1.78 / -0.09 | -38.2 | amplitude met (0.98) |
| ampsec_5 | patch, fast_hot | -0.73 / -0.24 / -1.45 / +2.13 | -43.1 | |
| ampsec_6 to 8 | patch, ac | - | - | bw 6.12 / 5.49 / 6.47 MHz (typ / slow_cold / fast_hot) |
| ampsec_9 | patch, func 10 uA | - | - | 0.294 LSB (code 255), t_start 97.6 us |
| ampsec_10, 11 | patch, stab 0.2 / 20 uA | - | - | pm_conv 79.9 / 67.8 deg, pm_reg 88.1 / 83.2 deg |

Amplitude falls from 9.54 to 1.54 LSB at typical (worst of three corners 2.13, against 12.25 with
the drawn ladder at ac0a087), with bandwidth, function and both stability rows kept; but **the thd
row falls from -59.7 to -40.0 dBc**: the second harmonic is now -36 to -45 dBc at every code (at
ac0a087 it was -35 to -40 at codes 32, 128 and 255 and -70.6 at code 200 alone).

**THD with line A (study decks: copies of the typical run folder of ampsec_3 with other gate-drive
values, codes 200 and 255, typical, by study scripts that doc/attempts/gate_line_sine_study.py
gathers: `python3 doc/attempts/gate_line_sine_study.py build/signoff/ampsec_3/spec/sine/typ TAG
200,255 NAME=VALUE`; rerun with it, CaB=2.6 gives the same figures and VAR=8 -51.5 dBc, its sizes
rounded slightly otherwise; the two rows that take the source's 0.5 pF out were copies edited by
hand):**

| change to the patch | thd c200 (dBc) | c200 / c255 (LSB) | vg/n0, vga/n0 |
|---|---|---|---|
| none | -40.0 | -0.93 / +1.54 | 0.149, 0.72 |
| CaB 1.0 pF from fs onto vg | -43.9 | -0.30 / +4.80 | 0.195, 0.72 |
| CaB 2.0 pF | -49.3 | +0.65 / +10.04 | 0.236, 0.72 |
| CaB 2.6 pF | -49.8 | +1.35 / +13.93 | 0.259, 0.71 |
| CaB 4.0 pF | -41.5 | +3.27 / - | 0.309, 0.71 |
| CaB 5.5 pF | -34.4 | +5.69 / - | 0.354, 0.71 |
| CaB 2.6 pF through 150 kOhm | -41.6 | +3.68 / +18.38 | 0.182, 0.71 |
| Ca 6.5 pF (line A) | -39.9 | -0.01 / +2.74 | 0.149, 0.73 |
| RA 150 kOhm | -38.8 | -2.18 / -0.34 | 0.153, 0.61 |
| Ca 1.5 pF, CaB 2.6 pF | -48.6 | -2.18 / +8.35 | 0.261, 0.67 |
| RA 0, CaB 2.6 pF | -47.0 | -2.16 / +9.57 | 0.258, 0.80 |
| Ca 1.0 pF, Cb 2.0 pF, CaB 2.6 pF | -47.0 | -3.83 / +5.02 | 0.266, 0.51 |
| follower at 4 uA, CaB 2.6 pF | -51.6 | +3.36 / +18.74 | 0.257, 0.68 |
| the source's 0.5 pF taken out (diagnosis only) | -43.1 | +0.71 / +3.66 | - |
| the same at ac0a087 (diagnosis only) | -48.5 (from -70.6) | -2.31 / +11.74 | - |
| an 8u/8u NMOS from n0 (drain, source) to vx (gate), VAR=8 | -51.3 (slow_cold -43.4, fast_hot -54.5) | -1.67 / +0.68 | - |
| the same at 4u, 9u, 10u, 12u (10u at slow_cold) | -43.5, -46.8, -43.9, -40.9 (-44.7) | - | - |
| VAR=8 and CaB 1.0 pF (the committed script; slow_cold from ampsec_4's folder) | -44.2 (slow_cold -46.1) | -1.03 / +3.99 (slow_cold -1.42 / +2.91) | 0.194, 0.72 (slow_cold 0.263, 0.67) |

No drive of vg brings code 200 below -52 dBc with line A apart (best -51.6, where code 255 is
+18.7 LSB), and the THD null of attempt 2 needs all gates together near 0.28 of n0, where code
255 is +9 to +14 LSB and moves by 10 LSB over the corners. A capacitance at n0 that falls as n0
rises (an NMOS from n0 to vx, in moderate inversion at the ladder's drop) cancels part of the
second harmonic: -51.3 dBc at typical with 8u/8u, but its null is narrow (9u: -46.8) and moves
with the corner (slow_cold -43.4 to -44.7 for 8u to 10u).

Cause (what attempt 4 found): the amplitude row wants vg floating, at the ladder's own ratio,
with the first section's units riding apart on line A; the thd row wants every gate on one line
driven at a fixed MIM ratio near 0.28 of n0, whose null at code 200 is a balance of the second
harmonic of the source's capacitance and of the ladder's charge. The two rows pull the common
line in opposite ways, and the only DC-free second line (V0 and M0) moves the first row and not
the second. Not tried: a second-harmonic canceller at n0 that holds its null over the corners;
a held line for the deep sections (sections 6 and 7 move code 255 alone, but hold within 2 mV of
vg only with tens of pF against their gate current); line A in the drawn ladder (layout, DRC and
LVS were not done since the change is not kept); dc, ratio, idd, crossings and mismatch runs of
the patch.

The mismatch model's figure at slow_cold (`OMP_NUM_THREADS=1 python3 -m hlw.mismatch`, 10 uA,
90th percentile of the worst of 30 samples; the model has no gate drive, so attempt 2 keeps the
ladder's figure): attempts 1 and 2 (unit 6.4u/12.8u) INL 0.57, DNL 0.72 LSB; attempt 3a (4.2u/12u)
front point of the bound's first scan, M 0.963; attempt 3b and now (5.76u/12.8u) INL 0.58, DNL
0.71 LSB (limits 1.0 and 0.75; doc/attempts-gatedrive.md, doc/attempts-ladder.md).

Why 3b was not kept: with the 5.76u unit vg sits higher, and at fast_hot the switch units'
gate tunnelling (about 2 nA a unit) adds a current to each leg's line whatever the code, which
reads as bit weights of 2^j - 0.06 LSB and a systematic DNL of 0.52 LSB at the major carry (dc,
fast_hot, nominal, c00681e), against 0.42 with the 6.4u unit (bd2bd8e); with mismatch the worst
of 30 samples went past the dnl row. With the gate drive the 6.4u unit is also the better one
at 1 MHz (code 255 at slow_cold 2.53 against 4.50 LSB).

Result: thd met at the three corners and bandwidth met; amplitude missed after four attempts
(pending). The bound (doc/notes-ladderpoint.md, doc/plots/ladder_bound.png): over 226 ladder
units the mismatch model finds none with a 1 MHz error of 1 LSB or less whose INL and DNL (90th
percentile of the worst of 30 samples, every corner) stay within their rows: 1.26 times the
mismatch budget at least, 1.51 times with vg's range at fast_hot 20 uA. The gate drive moves the
error between codes (a common drive nulls code 200's distortion and over-drives code 255, while
codes 32 and 128 hardly move), so it does not close the amplitude row either. The source's
10 MOhm and 0.5 pF take 0.4 LSB at code 255 through the pin's 164 mVpp swing (design review
R10).

## thd at the crossings (<= -50 dBc at code 200 at every crossing of the ranges)

The specification's "every corner" takes in each crossing of 1.08 to 1.32 V and -40 to 85 C with
typical, slow and fast transistors (passives with the transistors, and once each against them).
`make crossings` at b5efa2a (doc/runs/crossings.txt of that commit) ran sine at twelve crossings
with attempt 2's drive: thd missed at six, -48.11 dBc worst (fast, wcs passives, 85 C, 1.32 V).

**Study** (doc/attempts/gatedrive_share/: gd.py runs the whole-cell sine deck of a typical run
folder at commit b5efa2a at another corner with another gate drive, code 200 only; mkgd.py,
mkp.py and mkd.py write the variants; fit.py finds each corner's H2 null from three values of Ca;
nodes.py reads vg's 1 MHz phasor; run from build/study as gd.py's docstring says). Corners: the
three sign-off corners and the twelve crossings (names as in signoff/crossings, without x_).

| variant | what | thd c200 (dBc) | finding |
|---|---|---|---|
| fixed share, Ca 5.2 to 7.6 pF (Cb 13.1) | attempt 2's drive, Ca swept | best Ca: 7.2 to 7.6 at -40 C (tt_cold_lov -61.0, ff_cold_lov -62.4 at 7.6), 6.4 typ (-60.0), 5.2 to 5.8 at 85 C (ss_hot_lov -57.5 at 5.2, fast_hot -52.8 at 5.8) | the -50 dBc windows at -40 C (6.4 pF up) and 85 C (6.0 pF down) do not overlap; vg/n0 at the best Ca 0.33 to 0.34 cold, 0.24 to 0.25 hot |
| P1 | followers of n0 and of vin (port added), rsil 5 kOhm / rhigh 12 kOhm between them, the tap drives Ca 6.6 to 9.8 pF | typ -41.3 to -48.7 | the tap's 5 kOhm lags: vg at -1.6 deg where the null has +0.3; an ideal zero-impedance tap at the same share gave -48.6 (vg at +3.9 deg): the null needs vg's phase as well as its share |
| D1 to D3 | the follower loaded by rsil / rhigh to vdd (share 0.6, then 0.69), an NMOS follower of the tap drives Ca | D1 typ -58.4, tt_hot_lov -52.4, tt_cold_lov -50.7 | the share now follows temperature, at 0.6 too far (vg/n0 0.358 cold where 0.33 nulls) |
| D4 | share 0.78 (rsil 12 kOhm, rhigh 43 kOhm), Ca 10.6 pF | fifteen corners, worst -50.3 (ss_cold_hiv), -51.0 (ff_hot_rwcs) | the null's Ca against the corner (fit over ten corners): +3.6 % per 100 K, -1.7 % per 0.12 V, -6.1 % at wcs passives against typical, +1.1 % for slow transistors |
| D5 | D4's ratio at four times the resistance, a 14 uA source for the follower (no supply dependence) | best typ -56.0, tt_cold -54 | the tap lags 2.6 deg and the deep nulls are gone |
| **D6 (kept)** | rsil 13 kOhm / rppd 34 kOhm (share 0.72), Ca 11.5 pF | fifteen corners, worst -52.4 (fast_hot, ff_hot_lov); typ -57.9 | the null's Ca at 11.1 to 12.0 pF over the corners (fit.py) |
| D6 variants | NMOS follower at 24 uA; at 24 uA and 15u wide; at 10 uA | fast_hot -51.5, -50.9, -51.9 | the floor at fast transistors and 85 C is the cell's (H2 and H3 near -56 dBc), not the follower's |

**Kept netlist** (commit 24e0622: as D6 with four 8u/8u sink copies in place of sixteen 2u/8u),
`signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0 --out build/signoff/gd/C-BENCH`
(or signoff/crossings/hacladderweight-crossings.toml for the crossings); function at slow_cold and
fast_hot and dnl from CI's whole run at d7d5626:

| figure | typ | slow_cold | fast_hot | before (CI's whole run at e830712, the same netlists as b5efa2a) |
|---|---|---|---|---|
| thd (dBc) | -58.78 | -61.45 | -52.02 | -59.60 / -51.32 / -51.22 |
| amplitude c32 / c128 / c255 (LSB) | 0.94 / 3.08 / 10.57 | 1.45 / 3.57 / 4.29 | 0.60 / 3.16 / 13.24 | 1.01 / 3.01 / 9.29; 1.47 / 3.49 / 2.53; 0.69 / 3.10 / 12.25 |
| bandwidth (MHz) | 8.32 | 6.37 | 8.85 | 7.93 / 5.88 / 8.88; fast, -40 C: 5.14 (1.08 V), 5.22 (1.32 V) |
| pm_conveyor / pm_regulator (deg), worst of 0.2 and 20 uA | 70.55 / 79.29 | 69.32 / 67.35 | 62.47 / 85.35 | 70.66 / 79.30; 62.47 / 67.44 (worst over the corners) |
| function 10 uA (LSB) | 0.340 | 0.151 | 0.611 | 0.342 / 0.148 / 0.611 |
| supply current (uA) | 73.89 | | | 55.43 |
| dnl, worst of 30 samples (LSB) | 0.481 | 0.898 (sample 23) | 0.807 (sample 5) | 0.481 / 0.898 / 0.807, the same samples |

At fast transistors and -40 C the bandwidth is now 5.53 MHz at 1.08 V and 5.75 at 1.32 V (ac at
x_ff_cold_lov, x_ff_cold_hiv). `make crossings` at 66ec245 (the netlists of 24e0622;
doc/runs/crossings.txt): thd met at all twelve crossings, worst -52.36 dBc (x_ff_hot_lov),
-53.31 at x_ff_hot_rwcs (from -48.11); function 0.138 to 0.760 LSB (met, as before);
pm_conveyor at least 65.39 deg and pm_regulator at least 66.30 deg wherever the regulator
holds (as before; at x_ff_hot_lov, 20 uA, it still leaves regulation); function_range 1.11 to
2.17 LSB at 0.2 uA (missed, as before: 1.06 to 2.08). CI's whole run at d7d5626 gives every
figure of the table's first three columns again (README), and dnl as the table says: the drive
draws no DC current from the cell's nodes, and the dc bench's staircase reads the same.

## gain_flatness (<= 1.5 %)

| # | change | figures | record |
|---|---|---|---|
| 0 | first cut: vin from a resistor's sheet value | slow_cold 2.08 % | doc/attempts-regulator.md |
| 1 | vin and vx from a bandgap current through rhigh ratios | slow_cold 1.38 %, fast_hot 1.15 % | doc/attempts-regulator.md |
| 2, 3 | resistors as single pieces; final regulator | 1.06 / 1.38 / 1.14 % (typ / slow_cold / fast_hot) | doc/attempts-regulator.md |
| 3b+2 | with the 5.76u unit and the gate drive (c00681e, not kept) | 0.99 / 1.34 / 0.99 % | runs m2_ratio_{typ,slow_cold,fast_hot} |
| now | the 6.4u unit with the gate drive (bd2bd8e); the ratio bench as one dc sweep (6eef17f) | 1.01 / 1.37 / 0.96 % | `signoff sim ... ratio --corner C --samples 0` with the deck of 6eef17f (design notes, "ratio bench: one dc sweep") |

Met at every corner. (CI's whole run at 8f734de had no fast_hot figure: its operating point at
0.356 uA needed ngspice's transient fallback, which the post refuses; the bench now sweeps.)

## dnl (<= 0.75 LSB, worst of the 30-sample run at each corner)

Missed at two of 90 samples in CI's whole run at 8f734de: 0.898 LSB at slow_cold (sample 23:
the MSB weight 0.33 % low, mismatch) and 0.807 at fast_hot (sample 5; 0.42 LSB of it systematic).
The systematic part is the units' gate tunnelling at 85 C (design notes, "Gate current at
fast_hot, traced"): ladder alone, nominal, fast_hot DNL 0.464 LSB, 0.034 with the kit's gate
current switched off. Figures are nominal unless named; "model p90" is the mismatch model's 90th
percentile of the worst of 30 samples at slow_cold, 10 uA (`hlw.mismatch`, with the fix for
groups of the fourth round).

| # | change | figures | record |
|---|---|---|---|
| 0 | 6.4u/12.8u unit with the gate drive (bd2bd8e) | ladder alone DNL 0.061 / 0.176 / 0.464 LSB (typ / slow_cold / fast_hot); whole-cell dc fast_hot 0.425; model p90 DNL 0.72, INL 0.57; CI 8f734de worst of 30: 0.48 / 0.898 / 0.807 | design notes, "DNL at the corners with mismatch" |
| 1 | a dummy unit beside each switch, gated alike and tied to the other line, so that each line takes one leg's gate current whatever the code | whole-cell dc fast_hot 0.32 LSB (INL 0.19); the dummies hang about 5 pF more from vg onto the lines at 1 MHz; not kept | same section (`--out build/signoff/tc1`, worktree on 8f734de) |
| 2 | tapered ladder: one 3.6u/6.4u base device, 2x2 groups in sections 0 to 2, single devices below (less gate area where mismatch hardly counts) | ladder alone DNL 0.045 / 0.032 / 0.229; model p90 DNL 0.73, INL 0.61; drawn, DRC and LVS clean, 4273.5 um^2; but bandwidth 3.97 MHz at slow_cold (extracted; limit 5) and no gate drive found that meets bandwidth and THD together; the dc staircase stops at bit 5's first edge; not kept | design notes, "Tapered ladder (tried, not kept)"; doc/attempts/taper.patch |
| 3 | the MSB section as 2x2 groups of the unit (four times the area at the major carry's split) | model p90 DNL 0.49 (typ 0.39, fast_hot 0.36); gate-current model 0.34 at fast_hot; bandwidth 2.77 MHz typ, 2.25 slow_cold (schematic); not kept | design notes, "MSB section in 2x2 groups (tried, not kept)" |

Missed after three attempts (pending). The bound: the mismatch model puts the 6.4u/12.8u unit
at a 90th percentile of 0.72 LSB against 0.75 at slow_cold, so about one 30-sample run in ten
misses there, and the gate current adds about 0.4 LSB at fast_hot that grows with the gate area
that matching needs. Each lever that cuts either (more area at the MSB split; less area in the
low legs) moves channel charge or stack nodes where the 1 MHz rows have no margin left
(bandwidth 5.88 MHz at its worst corner, thd -51.2 dBc). Over 226 ladder units the bound's scan
found none that meets the static and 1 MHz rows together (the amplitude section above).

## function_range (<= 1 LSB at 0.2 and 20 uA), inl_range and dnl_range (the dc rows at 0.2 and 20 uA)

| # | change | figures | record |
|---|---|---|---|
| 0 | d9af196 | func 0.2 uA 1.22 LSB; dc 0.2 uA nominal INL 1.07, DNL 2.15 | design notes, "dc bench" |
| 1 | ladder unit 5.76u/12.8u (attempt 3b above) | func 0.2 uA 1.12, slow_cold 3.15; fast_hot 20 uA 1.27 | doc/attempts-ladder.md |
| 2 | the ladder's drop lowered to about 0.08 V below 2 uA (cause: channel-length modulation below threshold on the line-side switches) | func 0.2 uA 0.965; dc (study) nominal INL 0.23, DNL 0.45 | doc/attempts-lowcurrent.md, attempt 3 |
| 3 | 2 with the conveyor's cancel cascode held at the line's potential, with a start-up | func 0.2 uA 1.38 / 3.58 / 1.25 (typ / slow_cold / fast_hot); dc at 0.2 uA refused by the settle check | doc/attempts-lowcurrent.md, attempts 5 and 6 (not taken: doc/attempts/lowcurrent.patch) |
| 3b+2 | c00681e (not kept) | func 0.2 uA 1.61 / 1.89 / 2.07, fast_hot 20 uA 1.31; dc 0.2 uA with 8 samples INL to 1.71, DNL to 2.93 (CI at 2c9108a) | runs m2_func_* |
| 4 | regulator on thin oxide only (branch reglv, 01ce875; merged at 6bf9f2c and taken out again: the dc bench's mismatch runs stopped in CI at d34eaee); then its boost pair at vg = vc + nUT ln 8 (not kept) | func 0.2 uA 2.03 / 2.37 / 1.50 (typ / slow_cold / fast_hot); fast_hot 20 uA 1.68, with the offset pair 1.46 (fast_hot 10 uA then 1.07); held at vin, 85 C, 20 uA has a static floor of about 1.35 at code 255 | input node regulator's notes, "Start-up at 85 C and the code-255 plateau" and "Whole-cell runs, second session" (runs reglv2_1 to reglv2_6) |
| now | bd2bd8e | func 0.2 uA 1.71 typical (gate-drive record), 2.05 fast_hot; fast_hot 20 uA 1.08 | run m3_func_fast_hot; CI |

Missed after three attempts (pending). The mismatch model puts inl_range and dnl_range out of
reach at 0.2 uA within the area budget even without the nominal error.

## Runs of the current design (commit bd2bd8e)

`signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0 --out build/signoff/m3_BENCH_C`:
sine (above); dc fast_hot nominal INL / DNL 0.260 / 0.425 LSB; func fast_hot 0.61 / 2.05 / 1.08
LSB at 10 / 0.2 / 20 uA. The gate-drive record (doc/attempts-gatedrive.md, same netlist as
commit 3bf0347) holds func, stab, ac and idd of this design at typical; CI's whole run holds
every row at every corner (README).

Runs named m2_BENCH_C were made the same way at commit c00681e (`--out build/signoff/m2_BENCH_C`):
besides the sine, ac and ratio figures above, stab typ pm_conveyor 79.6 / 71.0 deg and
pm_regulator 85.2 / 81.1 deg at 0.2 / 20 uA; func typ 0.33 / 1.61 / 0.27 LSB, slow_cold 0.16 /
1.89 / 0.17, fast_hot 0.68 / 2.07 / 1.31 at 10 / 0.2 / 20 uA; idd 56.2 uA; dc nominal INL / DNL
0.042 / 0.069 (typ), 0.079 / 0.157 (slow_cold), 0.326 / 0.524 LSB (fast_hot).
