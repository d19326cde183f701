# Attempts: linearity at Iin = 0.2 uA, nominal (function_range, inl_range, dnl_range)

Each attempt: the change, its figures, the run (command and commit or worktree state). Causes
and the studies behind them are in doc/notes-lowcurrent.md.

1. **No change (reference).** `signoff sim signoff/hlw_ladder.toml ladder --corner typ
   --samples 0 --at iin=2e-7 --out build/signoff/lowcurrent_1` (main d9af196): ladder alone INL
   1.069, DNL 2.139 LSB. `signoff sim signoff/hacladderweight.toml func --corner typ --samples 0
   --at iin=2e-7 --out build/signoff/lowcurrent_2` (d9af196): weight_err_lsb 1.2236 (code 128).
2. **Drop pulled to the replica's tap r7 by an amplifier and a sink on vx** (6 nA tail, 4 pF,
   degenerated sink; worktree state before commit of attempt 3). Whole-cell study transient
   (`build/lc/cell.py`, not committed), typical, 0.2 uA: vx reached r7 (0.204 V, within
   0.8 mV) only after about 250 us of slewing; the plateaus before were moving. Dropped, and it
   would also have pulled vx to 0.28 V at slow_cold, 10 uA (r7 there is 0.144 V above vin).
3. **Open-loop drop below about 2 uA** (sink of 0.6 x (I0 - Ir) from vx; the regulator part of
   doc/attempts/lowcurrent.patch). Typical, 0.2 uA:
   vx 0.2204 V; ladder share DNL 0.80 LSB (was 1.95); func weight_err_lsb 0.9647 (`--out
   build/signoff/lowcurrent_3`); func 10 uA 0.2687 (`--out build/signoff/lowcurrent_4`).
   Left: Iout at code 0 is -0.26 LSB (conveyor bleeder residue at x = 0.22 V), so share-based
   INL is 1.41 LSB; slow_cold and fast_hot not run.
4. **Attempt 3 on main's staircase dc bench** (the attempt on commit 16aa846, no other change).
   `signoff sim signoff/hacladderweight.toml dc --corner typ --samples 0 --at iin=2e-7 --out
   build/signoff/lowcurrent2_1`: no figure, the post refuses the record (Iout moves 0.075 LSB
   over a plateau's last 20 us; the deck's 25 us step, doc/notes-lowcurrent.md). Read anyway
   (study): INL 0.229, DNL 0.453 LSB, code 0 at -0.24 LSB, Iout + Ioutb 0.21 % under the pin.
5. **Cancel cascode's drain held at x's potential** (ip/hlw_conveyor.sp XNCE1/2, gate r; worktree
   before the start-up). Conveyor alone: code-0 residue at vx 0.22 V +0.06 / +0.03 / +0.12 nA
   (typ / slow_cold / fast_hot; was -0.21 / -1.70 / -0.14). Whole cell, func 0.2 uA: typical
   1.2867 LSB (err_c0 0.053, err_c128 0.404, err_c255 1.287; `--out build/signoff/lowcurrent2_2`);
   fast_hot 1.2626 (err_c255, n0 10 to 25 mV low; `lowcurrent2_4`); slow_cold 68.1 LSB, the
   cancel path resting off (`lowcurrent2_3`). func 20 uA typical 0.2354 (`lowcurrent2_5`).
   stab typical: pm_conv 76.7 deg, pm_reg 88.3 deg at 0.2 uA (`lowcurrent2_6`); 66.9 / 83.9 deg
   at 20 uA (`lowcurrent2_7`).
6. **Start-up of the cancel path** (XKP, XKD, XKS; the conveyor part of
   doc/attempts/lowcurrent.patch). func 0.2 uA:
   slow_cold 3.5778 LSB (err_c0 0.937, err_c128 1.714, err_c255 3.578; `lowcurrent2_14`),
   typical 1.3775 (err_c0 0.063, err_c255 1.378; `lowcurrent2_15`), fast_hot 1.2510 (err_c0
   0.805, err_c255 1.251; `lowcurrent2_16`). dc 0.2 uA typical: no figure, settle check 0.076 LSB
   (`lowcurrent2_17`); read anyway (study): INL 0.229, DNL 0.453 LSB, code 0 +0.085 LSB,
   Iout + Ioutb 0.04 % over the pin. function_range at 0.2 uA is missed at every corner; at
   typical it is worse than attempt 3's 0.965, which the code-0 residue of -0.26 LSB had offset.
   Other rows with attempt 6 (typical unless named, nominal): ratio gain_flatness 0.337 %
   (`lowcurrent2_18`); sine amp_err 2.256 / 4.027 / 6.310 LSB at codes 32 / 128 / 255, thd
   -38.03 dBc (`lowcurrent2_19`; main 2.27 / 4.04 / 6.36, -38.0); ac bw 5.828 MHz
   (`lowcurrent2_20`; main 5.84: 0.2 % lower); idd 37.72 uA (`lowcurrent2_21`); stab slow_cold
   0.2 uA pm_conv 83.6 deg, pm_reg 88.5 deg (`lowcurrent2_22`). stab at typical 0.2 and 20 uA
   were run before the start-up was added (attempt 5). ratio slow_cold gain_flatness 0.459 %
   (`lowcurrent2_23`). Not run: func 20 uA at slow_cold and fast_hot, stab at typical after the
   start-up, dc at slow_cold and fast_hot, any mismatch samples.

**Not taken into the product.** The attempt was made on commit 16aa846, before the ladder unit
of 5.76u/12.8u and the gate drive came in; it lowers the nominal error at 0.2 uA (dc read as a
study: INL 0.23, DNL 0.45 LSB against 1.07 and 2.1) but moves no row to met (function_range at
0.2 uA: 1.38 / 3.58 / 1.25 LSB at typ / slow_cold / fast_hot), leaves the dc bench without a
figure at 0.2 uA (settle check) and was not run at the other corners at 20 uA or with mismatch
samples. Its circuit is kept as a record in doc/attempts/lowcurrent.patch; the cause it found
(channel-length modulation below threshold on the line-side switches) stands in the notes.
