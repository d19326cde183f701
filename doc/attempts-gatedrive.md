# Attempt 2 at the 1 MHz rows: a charge-cancelling drive of vg

Rows: amplitude (<= 1 LSB, worst of codes 32, 128, 255), thd (<= -50 dBc, code 200), bandwidth
(>= 5 MHz, code 255). What must hold: pm_regulator and pm_conveyor (>= 55 deg at 0.2 and 20 uA),
function (<= 1 LSB at 10 uA). Schematic, with the drawn ladder's extracted capacitance (the
configuration's `parasitics = "c"`). The circuit and its reasons are in the gate-drive notes.

Every run below is `signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0
[--at iin=X] --out build/signoff/gatedrive_N` from the worktree's root. G runs: branch gatedrive
on d9af196 with the gate drive in the worktree (the netlist of commit 3bf0347 for the final
column; the earlier columns differ from it only in XCA's size). M runs: commit d9af196 itself
(main), run from a `git archive d9af196` copy inside the worktree's build folder, same command.
beta is Ca/(Ca + Cb); vg/n0 is |v(vg)/v(n0)| at 1 MHz, code 255, typical, from an AC study deck.

## Table

| change | amp_err c32 / c128 / c255 (LSB) | thd c200 (dBc) | bw (MHz) | pm_reg / pm_conv (deg), 0.2 and 20 uA | func 10 uA (LSB) | idd (uA) | runs |
|---|---|---|---|---|---|---|---|
| main, no gate drive (vg floating at about 0.22 of n0) | typ 2.27 / 4.04 / 6.36; slow_cold 2.21 / 4.00 / 6.19; fast_hot 2.30 / 4.46 / 6.73 | typ -38.03; slow_cold -38.43; fast_hot -38.52 | typ 5.84; slow_cold 5.31; fast_hot 5.82 | typ 88.4 / 79.3 and 83.9 / 66.8 | fast_hot 0.528 | 37.4 | M4, M3, M5 (sine); M6-M8 (ac); M9, M10 (stab); M2 (func); M11 (idd) |
| sketch: Ca 6.91 pF, Cb 13.08 pF, beta 0.345, vg/n0 0.288 | typ 0.82 / 2.87 / 11.77 | typ -55.65 | typ 8.22 (8.5 % peak at 2.1 MHz) | not run | not run | not run | G1, G2 |
| Ca 6.19 pF, beta 0.321 (study's THD null at typ) | typ 1.05 / 3.04 / 8.72; slow_cold 1.50 / 3.51 / 2.11; fast_hot 0.75 / 3.15 / 11.60 | typ -58.23; slow_cold -50.23; fast_hot -51.86 | typ 7.85; slow_cold 5.81; fast_hot 8.80 | typ 85.4 / 79.3 and 79.3 / 70.7 | typ 0.341; fast_hot 0.610 | 55.4 | G3, G9, G11; G4, G12, G13; G5, G6; G7, G15; G8 |
| **final: Ca 6.33 pF, beta 0.326, vg/n0 about 0.28** (commit 3bf0347) | typ 1.01 / 3.01 / 9.29; slow_cold 1.47 / 3.49 / 2.53; fast_hot 0.69 / 3.10 / 12.25 | typ **-59.60**; slow_cold **-51.32**; fast_hot **-51.22** | typ 7.93 (6.2 % peak at 1.9 MHz); slow_cold 5.88; fast_hot 8.88 (9.7 % peak at 2.2 MHz) | typ 85.4 / 79.3 and 79.3 / 70.7; slow_cold 85.3 / 76.4 and 67.4 / 69.4; fast_hot 85.3 / 62.5 and 87.9 / 67.9 | typ 0.342; slow_cold 0.148; fast_hot 0.611 | 55.4 | G16-G18; G19-G21; G22, G23, G29-G32; G24, G25, G28; G27 |

Result: **thd met at all three corners** (worst -51.2 dBc, fast_hot; main -38.0); bandwidth kept
(worst 5.88 MHz, slow_cold); both stability rows met at every corner run (worst pm_reg 67.4 deg,
slow_cold 20 uA; worst pm_conv 62.5 deg, fast_hot 0.2 uA); function met at the three corners.
**amplitude still missed**, and at code 255 worse than main at typ and fast_hot (9.29 and 12.25
against 6.36 and 6.73 LSB): the drive that nulls code 200's distortion over-drives code 255,
while codes 32 and 128 hardly move (see the notes, failure 3). Costs: idd +18 uA (37.4 to 55.4 uA
of 140), 19.4 pF of MIM (about 12,900 um^2), and function_range at 0.2 uA 1.71 against 1.22 LSB.

## Other figures of the final netlist

- func at 0.2 / 20 uA, typ: 1.714 (code 128) / 0.252 LSB (G26, G14 at Ca 6.19: 0.252); main
  at 0.2 uA 1.224 (M1). Row function_range stays missed at 0.2 uA, as on main.
- Regulator loop above its crossover: the drive's own loop (n0, follower, vg, ladder, n0) is
  positive feedback of |T| at most 0.245 over 2 kHz to 1 GHz in G22, G23, G29 to G32 (gain margin
  at least 12 dB), read from the runs' stab_v_reg / stab_i_reg records with hlw.loopgain.
- Block bench (`benches/regulator_margin.sp`, typical, 10 uA, code 128, lines ideal; ngspice -b
  from the worktree root with the kit's models on the source path, commit 3bf0347): vg 0.707 V,
  n0 - vin +0.93 mV, pm_reg 84.8 deg at 161 Hz, DC loop gain 61 dB, h_1meg 0.9739, vg_1meg 0.277,
  idd_gd 17.1 uA.
- Mismatch model (the ladder unit is unchanged, 6.4u/12.8u, dV 0.2 V): `OMP_NUM_THREADS=1
  python3 -m hlw.mismatch` prints slow_cold by default. At slow_cold, 10 uA: sigma(INL at 128)
  0.144 LSB, sigma(DNL into 128) 0.244 LSB, INL p90 0.57, DNL p90 0.72 LSB (worst of 30, 90th
  percentile); 20 uA 0.67 / 0.50; 0.2 uA 2.20 / 3.55. The model has no gate drive: its 1 MHz
  figures (slow_cold, vg floating: 2.55 / 3.85 / 6.78 LSB) do not apply to this attempt.

## The Ca sweep (study decks, not signoff runs)

Each point is the sine deck of a G run's folder (G1 for typ, G9 for slow_cold, G11 for fast_hot)
copied to build/study, with XCA's w = l changed and the two Cb pieces replaced by one square of
the same capacitance (93.34 um, 13.08 pF), codes 200 and 255 only (all four at 4.13 pF), run by
`ngspice -b run.sp` in the copy and measured with hlw.spectrum as the sine post does. The AC
points are the ac deck of G2 (G12, G13 at the corners) with codes 32, 128, 255 and v(vg)/v(n0)
written. Plot: doc/plots/gatedrive_ca_sweep.png.

| Ca (pF) | beta | thd c200 typ / slow_cold / fast_hot (dBc) | c255 error typ (LSB, sine) | vg/n0 typ / slow_cold / fast_hot (AC) |
|---|---|---|---|---|
| 4.13 | 0.240 | -43.7 / - / - | +0.75 (c32 -1.61, c128 -3.51) | 0.237 / - / - |
| 5.16 | 0.283 | -48.5 / - / - | +4.56 | 0.258 / - / - |
| 5.67 | 0.302 | -52.3 / -46.8 / -52.8 | +6.56 | - / 0.303 / 0.249 |
| 6.19 | 0.321 | -58.2 / -50.2 / -51.9 | +8.72 | 0.278 / 0.313 / 0.258 |
| 6.33 | 0.326 | -59.6 / -51.3 / -51.2 (G16-G18) | +9.29 | - |
| 6.91 | 0.345 | -55.7 / -55.8 / -48.1 | +11.77 | 0.290 / 0.327 / 0.270 |
| 8.25 | 0.387 | -45.4 / - / - | +17.81 | - |
| 2.06, no Cb | - | -41.4 / - / - | +0.83 (c32 -2.12, c128 -3.90) | 0.307 (7 deg lead) |
| 3.10, no Cb | - | -40.7 / - / - | +6.35 | 0.339 |

The code-255 error crosses zero at vg/n0 of about 0.30 at slow_cold, 0.237 at typical and below
0.25 at fast_hot; the THD null lies at 6.2 to 6.5 pF at typical, above 6.9 at slow_cold and
below 5.7 at fast_hot. 6.33 pF leaves about 1.2 dB of margin at both ends.

## Run list

G1 sine typ · G2 ac typ · G3 sine typ · G4 ac typ · G5 stab typ 0.2 uA · G6 stab typ 20 uA ·
G7 func typ (10 uA point; `func` without --at starts its three points at once, so the 0.2 and
20 uA runs were stopped to keep two simulations at once, and run as G10 and G14) · G8 idd typ ·
G9 sine slow_cold · G10 func typ 0.2 uA · G11 sine fast_hot · G12 ac slow_cold · G13 ac fast_hot
· G14 func typ 20 uA · G15 func fast_hot 10 uA · G16 sine typ · G17 sine slow_cold · G18 sine
fast_hot · G19 ac typ · G20 ac slow_cold · G21 ac fast_hot · G22 stab typ 0.2 uA · G23 stab typ
20 uA · G24 func typ 10 uA · G25 func slow_cold 10 uA · G26 func typ 0.2 uA · G27 idd typ · G28
func fast_hot 10 uA · G29 stab slow_cold 0.2 uA · G30 stab slow_cold 20 uA · G31 stab fast_hot
0.2 uA · G32 stab fast_hot 20 uA. G1 to G15 at Ca 6.91 (G1, G2) or 6.19 pF (G3 to G15); G16 to
G32 at the final 6.33 pF. M1 func typ 0.2 uA · M2 func fast_hot 10 uA · M3 sine slow_cold · M4
sine typ · M5 sine fast_hot · M6 to M8 ac typ, slow_cold, fast_hot · M9, M10 stab typ 0.2 and
20 uA · M11 idd typ.

Not run: the crossings, the dc and ratio benches, mismatch samples, noise, THD at other input
currents, stab at the corners with Ca 6.19 pF, func at 0.2 and 20 uA at slow_cold and fast_hot.
