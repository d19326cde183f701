# Input node regulator and bias: second cut

Blocks: `ip/hlw_regulator.sp`, `ip/hlw_bias.sp`; wiring in `ip/hlw_core.sp`; block bench
`benches/regulator_margin.sp`. Everything here is a schematic simulation; nothing is drawn.

Two kinds of run make the figures:

- **Whole cell**: `signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0
  [--at iin=X] --out build/signoff/NAME` from the worktree's root. Each is numbered (#n) in the
  run list at the end, with its commit.
- **Block bench**: `benches/regulator_margin.sp` (regulator, bias, real ladder and bit drivers,
  lines held at vx by ideal sources, the fixture's source). The deck has the typical `.lib` lines.
  For the other corners a copy was made with the corner's library lines, temperature and vdd in
  place of them (`mos_ss`/`res_wcs`/`cap_wcs`/`hbt_wcs`, -40 C, 1.08 V for slow_cold, and so on;
  the crossings ss_hot_lo = ss, wcs, 85 C, 1.08 V and ff_cold = ff, bcs, -40 C, 1.32 V). Study
  decks made from it (a transient start-up, loop breaks inside the regulator, a vg held by a
  1 MH inductor) are named where they are used. Unless stated, block figures are at the netlist
  of commit bd2853e (the later commits change comments only).

## What changed and why

| part | first cut | second cut |
|---|---|---|
| vg drive | current-mirror OTA straight onto vg; the ladder's gate capacitance was its pole; crossover tens of kHz | integrator (error amplifier into 10 pF of MIM at node vc), then a weak follower (about 0.26 uS) from vc to vg; crossover 0.16 to 0.54 kHz at the corners |
| DC gain | vg's own output resistance (100 MOhm, 12 dB at fast_hot 20 uA with the gate leak) | the integrator: 54 to 73 dB at every corner and current (block bench) |
| start-up | none (the proportional loop was fast) | helper keyed on the filtered error: n0 through a 5.2 us RC, a 23 mV dead zone, 0.1 uA into vc and a boost of the follower |
| vin, vx | 2 uA from the bias through rppd strings (follow the sheet: 0.128 to 0.152 V) | bandgap current (vertical PNPs, rhigh ratios): vin 0.1390 to 0.1420 V over the corners, crossings, -40..85 C and 1.08..1.32 V |
| replica | 4 full ladder units, 1:1 outputs | 8 units of the ladder's W/L at 1/16 area, 1:2 outputs |
| bias | 9.75 uA, string currents for vx and vin | 5.75 uA: the strings' 4 uA are gone, one 2 uA line (ib) feeds the regulator's NMOS tails |

Port changes (so hlw_core changed with them, in this branch): `hlw_regulator n0 vg vgs vx itra
itrb ib ta ick vdd vss` (vin is internal now; vx is an output; ib replaces tm) and `hlw_bias iref
ib ita ick ifa ifb vdd vss` (ivx, ivn and itm removed). In `hlw_core` only the `xreg` and
`xbias` lines changed; the core's own ports and every bench stay as they were.

## Hand figures (before the circuit)

- **Ladder gate capacitance.** 34 units of 81.9 um^2, the channel's share 12.0 fF/um^2 (the
  mismatch bench's figure) plus overlap: about 35 to 45 pF in strong inversion (10 to 20 uA);
  in weak inversion (0.2 uA) only the depletion share, (n - 1)/n, about 6 to 8 pF. The switch
  gates add about 1 pF each.
- **Crossover.** The signal band starts at 10 kHz, so the loop crosses at or below 1 kHz:
  wc = gm1 x P / CI with P = dn0/dvg (1/n = 0.8 in weak inversion, 0.6 in triode) and CI = 10 pF
  gives gm1 <= 2 pi x 1 kHz x 10 pF / 0.8 = 80 nS at the worst case. The clamp, when it acts,
  adds its own dvin/dvg (about 0.8) to P, so the design point is near 20 nS (0.2 to 0.5 kHz).
  A weak-inversion pair at 3 nA a side (gm 90 nS, thick oxide) with 1:4 output mirrors gives it.
- **The vg pole.** The follower's gm2 against Cg must sit above the crossover: gm2 >= 3 x
  2 pi x 0.5 kHz x 43 pF = 0.4 uS at 20 uA. Found only later (failure 14): any conductance g at
  vg costs 0.22 x R_in x g of the gain at frequencies where vg floats (vg rides at 0.22 of n0's
  swing, R_in = 18 kOhm at 10 uA), so g <= 0.1 uS for 0.1 LSB at code 255. The compromise is
  0.26 uS: 0.12 % at 1 MHz, pole near 1 kHz at 20 uA.
- **Tunnelling current.** 106 nA at fast_hot 20 uA (first cut's figure). A proportional 1 kHz
  drive would need 1/g = 0.35 V / 106 nA; the integrator instead holds vc - vg at
  leak / gm2 (0.20 V measured at fast_hot 20 uA), with the follower's linear range (split tails
  of 0.2 uA, 3.5 MOhm between them) covering it. The integrator's own node sees only
  femtoampere-to-picoampere leaks (thick oxide, failure 2): 7 pA / 20 nS = 0.35 mV at 85 C.
- **Start-up.** The integrator alone slews at gm1 x 2nUT / CI = 0.1 mV/us: 7 ms for vg = 0.7 V.
  The helper puts 0.1 uA into CI (10 mV/us: 70 us for 0.7 V) and 1 uA into the follower's boost
  pair (23 mV/us on 43 pF), so vg follows vc. The filter lags n0 by P x rate x tau_f =
  0.8 x 10 mV/us x 5.2 us = 42 mV, under the dead zone's width (2 x 23 mV): the helper lets go
  inside it. The last few tens of mV then close at the loop's own rate (1/wc = 0.3 to 1 ms).
- **In-band filter rejection.** n0 swings +-90 mV at 10 uA, 5 uA peak; the 31 kHz filter passes
  +-2.9 mV at 1 MHz and +-28 mV at 100 kHz, so the 23 mV dead zone is never reached at 1 MHz
  and only by full-scale signals below about 100 kHz.
- **vin.** Banba core: I = VEB/R1 + dVEB/R2, dVEB = UT ln 8 = 54 mV; zero drift at R1/R2 =
  1.7 mV/K / 0.18 mV/K = 9.3 (28 : 3 units). vin = 4/5 I x R3 (4 units) = 0.140 V and vx =
  3/5 I x R4 (13 units) = 0.343 V, ratios of one rhigh unit. An ideal-amplifier run of the core
  gave 0.1383 to 0.1402 V over the corners and -40..85 C.

## Gain flatness: the terms of the 2.08 %

Study deck (a copy of the ratio bench with zero-volt ammeters between the conveyors and the
ladder's lines): Iout/Iin = (line currents / Iin) x (xo share of the lines) x (Iout / xo line).
Peak-to-peak of each over 0.2 to 20 uA at code 128, 10 points:

| corner, netlist | total | source (lines / Iin) | ladder split (xo share) | conveyor |
|---|---|---|---|---|
| slow_cold, first cut (b669ee4) | 2.080 % | 0.650 % | 1.402 % | 0.062 % |
| typ, first cut | 1.048 % | 0.135 % | 0.831 % | 0.081 % |
| fast_hot, first cut | 0.391 % | 0.656 % | 0.535 % | 0.188 % |
| slow_cold, 07e86f6 | 1.358 % | 0.116 % | 1.214 % | 0.062 % |
| typ, 07e86f6 | 1.066 % | 0.129 % | 0.854 % | 0.082 % |
| fast_hot, 07e86f6 | 1.142 % | 0.490 % | 0.624 % | 0.206 % |

- The source term at slow_cold was the 10 MOhm: n0 at 0.1526 V took +0.63 % at 0.2 uA. With
  vin from the bandgap it is 0.085 % there.
- **The ladder's own split is the largest term.** At 0.2 uA the xo share is +1.08 %
  (slow_cold), +0.88 % (typ) above 0.5. A ladder-only run (ideal lines at vx, n0 held at vin
  by an ideal vg servo) reproduces it, and it grows with the ladder's drop: at slow_cold, 0.2 uA
  the share error is +0.32 % at dV = 0.12 V, +1.04 % at 0.20 V, +2.0 % at 0.30 V, and hardly
  depends on vin. The units that end on the lines are saturated at low current and their drain
  dependence (channel-length modulation) splits the MSB unevenly; it fades in triode at high
  current. The first cut's dV was 0.217 V at slow_cold (vx and vin both on the sheet), this cut's
  0.203 V. The rest of the term belongs to the ladder's design (dV against line-offset INL).
- At fast_hot the source term is the ladder's gate current leaving through n0 (-0.53 % at
  20 uA), not the 10 MOhm.

## Figures

### Whole cell, final netlist (bd2853e)

| bench, corner, Iin | figure | run |
|---|---|---|
| stab typ 0.2 uA | pm_reg_deg 88.45, ugf 270 Hz (pm_conv_deg 76.4) | #21 |
| stab typ 20 uA | pm_reg_deg 83.88, ugf 344 Hz (pm_conv_deg 78.2) | #22 |
| stab slow_cold 0.2 uA | pm_reg_deg 88.63, ugf 207 Hz (pm_conv_deg 79.2) | #23 |
| stab slow_cold 20 uA | pm_reg_deg 78.22, ugf 538 Hz (pm_conv_deg 84.9) | #24 |
| stab fast_hot 0.2 uA | pm_reg_deg 88.44, ugf 353 Hz (pm_conv_deg 73.3) | #25 |
| stab fast_hot 20 uA | pm_reg_deg 88.69, ugf 156 Hz (pm_conv_deg 70.7) | #26 |
| ratio typ | ratio_var_pct 1.0626, vin_err_mv 67.89, vg_lo 0.3457, vg_hi 0.7850 | #27 |
| ratio slow_cold | ratio_var_pct 1.3815, vin_err_mv 58.33, vg_lo 0.4191, vg_hi 0.7466 | #28 |
| ratio fast_hot | ratio_var_pct 1.1360, vin_err_mv 71.48, vg_lo 0.2733, vg_hi 0.8518 | #29 |
| func typ 10 uA | weight_err_lsb 0.2507 (err_c255), t_start_us 99.6 | #30 |
| func typ 0.2 uA (function_range) | weight_err_lsb 1.2924 (err_c128), t_start_us 72.8 | #31 |
| func typ 20 uA (function_range) | weight_err_lsb 0.2506, t_start_us 99.7 | #32 |
| sine typ | amp_err_c32 1.153, amp_err_c128 4.146, amp_err_c255 9.586, thd_dbc -33.58 (amp_err_c200 9.54) | #20 |
| ac typ | bw_mhz 3.922 | #19 |
| idd typ | idd_ua 24.10 (whole cell) | #33 |

- **vin_err_mv is the clamp.** The ratio bench's vin_err_mv is the worst |v(iin) - 0.14 V| over
  0.2 to 20 uA; above about 11 uA the clamp lowers vin on purpose (to 0.072 / 0.082 / 0.068 V at
  20 uA, typ / slow_cold / fast_hot), and that is what the row prints. Read from the same
  records below the clamp (Iin <= 10 uA): 1.24 mV (typ), 1.71 mV (slow_cold), 0.8 mV up to
  6.3 uA and 5.1 mV at 10 uA (fast_hot, where the clamp already acts at 10 uA).
- vg stays 0.33 V below vdd at slow_cold 20 uA (R4) and at 0.273 V at fast_hot 0.2 uA (R6).
- **Start-up.** In #30, n0 is at +18 mV from its set-point at the end of the first plateau
  (100 us) after an overshoot, and within 1 mV of its final value only at about 190 us.
  t_start_us (the last time before the first step that n0 is 1 mV or more from its value at
  the step) is therefore 99.6 us: it says n0 was still moving, not that it settled at 99.6 us.
  At 0.2 uA (#31) n0 is 5.5 mV high at 100 us. The weight rows do not feel it at 10 uA (0.25 LSB).
  The plateaus were not lengthened: the code-step recovery does not need it.
- **1 MHz.** Against the first cut (20.0 LSB at code 255 in the review's run, 17.85 with this
  cut's first follower in #18), the amplitude error at 255 is 9.59 LSB; the bandwidth rose from
  3.55 to 3.92 MHz. See doc/attempts-regulator.md.

### Block bench (regulator_margin), lines ideal, code 128

| corner | Iin | vg | n0 - vin (mV) | vin | crossover | PM | DC loop gain | idd_reg |
|---|---|---|---|---|---|---|---|---|
| typ | 0.2 uA | 0.346 | +0.1 | 0.1411 | 271 Hz | 88.4 | 65 dB | 3.8 uA |
| typ | 10 uA | 0.707 | 0.0 | 0.1409 | 160 Hz | 87.2 | 61 dB | 9.6 uA |
| typ | 20 uA | 0.785 | -0.1 | 0.0721 (clamp) | 345 Hz | 83.8 | 68 dB | 16.6 uA |
| slow_cold | 0.2 uA | 0.419 | 0.0 | 0.1417 | 207 Hz | 88.6 | 65 dB | 3.1 uA |
| slow_cold | 10 uA | 0.696 | -0.1 | 0.1417 | 154 Hz | 87.0 | 62 dB | 7.2 uA |
| slow_cold | 20 uA | 0.747 | -0.1 | 0.0818 (clamp) | 540 Hz | 78.1 | 73 dB | 12.7 uA |
| fast_hot | 0.2 uA | 0.273 | +0.6 | 0.1391 | 353 Hz | 88.4 | 54 dB | 5.0 uA |
| fast_hot | 10 uA | 0.720 | +0.2 | 0.1347 (clamp) | 211 Hz | 87.6 | 58 dB | 12.5 uA |
| fast_hot | 20 uA | 0.852 | 0.0 | 0.0684 (clamp) | 155 Hz | 88.7 | 54 dB | 21.5 uA |
| ss_hot_lo | 0.2 uA | 0.334 | +0.2 | 0.1420 | 168 Hz | 88.8 | 62 dB | 3.6 uA |
| ss_hot_lo | 20 uA | 0.919 | -2.6 | 0.0656 (clamp) | 55 Hz | 110.9 | 8.6 dB | 16.8 uA |
| ff_cold | 0.2 uA | 0.360 | +0.1 | 0.1404 | 510 Hz | 87.8 | 65 dB | 4.2 uA |
| ff_cold | 20 uA | 0.669 | 0.0 | 0.0770 (clamp) | 931 Hz | 78.0 | 73 dB | 15.6 uA |

- idd_reg is the regulator's own vdd current, tracking outputs included (they are most of it:
  2 x about 0.25 Iin). At most 21.5 uA, under the 25 uA budget; the bias takes 5.75 uA more.
- **vin over the corners** (regulator and bias with n0 and vg held, the reference alone):
  0.1411 V typ; 0.1410 / 0.1407 V at -40 / 85 C; 0.1416 / 0.1407 V at 1.08 / 1.32 V; 0.1417 V
  slow_cold; 0.1390 V fast_hot; 0.1420 V ss_hot_lo; 0.1404 V ff_cold: 0.1390 to 0.1420 V, within
  +-2 mV of vin_nom. The error amplifier's offset adds to it (not simulated with mismatch; the
  input pair and the 1:4 copies are sized for about 1 mV sigma, the reference's amplifier for
  about 0.7 mV at its taps, 1.1 mV at vin).
- **Gain at frequency** (source to line xo, loop closed, normalised to 10 Hz; typ, 10 uA,
  code 255): 0.9989 at 1 kHz, 0.9983 at 100 kHz, 0.9736 at 1 MHz; with vg floating ideally
  (the regulator's output through 1 MH) 0.9986 and 0.9748; first cut 0.926 at 100 kHz. At code
  128: 0.9983 at 100 kHz. vg rides at 0.22 to 0.23 of n0 at 1 MHz.
- **Other loops** (study deck: regulator and bias with n0 and vg held, breaks inside the block):
  the bandgap loop at pg, DC gain 30 to 36 dB, PM 74 to 87 deg at 49 to 131 kHz (typ,
  slow_cold, fast_hot); the replica-source loop at gf, PM 65 to 103 deg. The follower is a
  one-stage unity loop on vg's 40 pF.
- **Tracking ratio** itra/Iin: 0.23 (typ 10 uA), 0.25 to 0.31 at 20 uA, down to 0.04 at
  slow_cold 0.2 uA (the small replica units, L = 3.2 um, sit at another threshold than the
  ladder's); the conveyors' 1 uA floor dominates their tails below about 2 uA.
- **Code steps** (block transient, typ, 10 uA, 30 us plateaus): a 128 to 255 step dips vg by
  about 50 mV; the line error is -1.3 LSB after 10 us and -0.24 LSB after 29 us.

## Design failures met (cause, fix)

1. **Helper's excess output held its own comparator off.** The excess diode at the comparator's
   output node sat at one VGS (0.24 V), below the pair's common source, so the output side of
   each pair was cut off and both helper directions and the boost ran at full current: the
   loop crossed at 11 kHz with 22 dB of DC gain. Fix: each side's current reaches the excess
   node through a mirror, so the node rests near 0 V (off) and the pair stays saturated.
2. **Thin oxide at nanoamperes.** The integrator's node carries 1 to 4 nA. Off thin-oxide
   devices leaked into it: 0.13 nA (typ) and about 4 nA (fast_hot) through the helper's output
   copies, 0.1 nA through a thin-oxide PMOS; the error amplifier's thin-oxide NMOS loads had
   VGS of 14 to 74 mV at 1.25 nA (15 nA of leakage at VGS = 0, 85 C), so the 1:4 copies were
   2.4 times off. n0 sat 6.8 mV off vin at fast_hot 0.2 uA. Fix: every device at vc, and the
   error amplifier entire, in thick oxide (VT near 0.5 V, no gate current): n0 within 0.6 mV.
3. **Reference amplifier's systematic offset.** Its mirror diode ran at another current density
   than the output's load (the reference units), 3 mV between the core nodes, vin +4 %. Fix:
   the mirror at the reference units' density (1u/16u at 0.1 uA). The first edit missed the
   diode (a whitespace mismatch in the replace); the run showed it, 0.189 V of vin.
4. **Start-up sink from node B too large.** A fixed 10 nA sink (it came out 21 nA) raises the
   core current by 1.48 times itself: +3.5 % of vin. Fix: R1 at B 0.64 % shorter than at A,
   a ratio that keeps vb below va under the PNPs' knee and adds a fixed 0.6 % to the CTAT part.
5. **Reference amplifier in triode at slow_cold.** Inputs at VEB = 0.82 V and drains at
   vdd - VSG = 0.53 V: vin 0.183 V. Fix: sense R1's 3/4 taps (0.47 to 0.62 V), the taps at
   equal ratios at both nodes (R1 at B shortened uniformly, not in one piece).
6. **Start-up pull-down leaking into pg.** A thin-oxide NMOS with VGS near 0 took 16 nA at
   fast_hot: vin 0.1464 V. Fix: thick oxide.
7. **Supply over budget.** 28 uA at fast_hot 20 uA. Fix: the reference at half the current
   (resistors twice as long), the replica at Iin/8 with 1:2 outputs, one clamp copy: 21.5 uA.
8. **Follower out of range at ss, 85 C, 1.08 V, 20 uA.** Its PMOS load's VSG (0.6 V) left the vc
   input in triode above 0.8 V; vg stopped at 0.763 V with n0 at -16 mV. Fix: wide PMOS load
   (8u/2u, VSG near |VT|): vg 0.919 V in regulation there.
9. **Crossover over 1 kHz at ff_cold 20 uA** (1.37 kHz: cold gm and the clamp's share). Fix:
   error amplifier tail 10 to 6 nA: 0.93 kHz there, 0.16 to 0.54 kHz at the three corners.
10. **Helper's follower slewing.** Its source current (90 nA after the reference was halved)
    all went into the filter, nf lagged n0 by 170 mV and the helper overshot n0 by 36 mV at
    0.2 uA. Fix: three units of source current, filter 8.3 to 5.2 us.
11. **Conveyors lost their margin on vx.** vx from R4 is 1.2 MOhm (the first cut's string was
    170 kOhm); the conveyors' input pairs couple the line into it: pm_conv_deg 26.7 at typ
    20 uA (#3). Fix: 3 pF of MIM on vx: 78.5 deg in a study copy of that run, 70.7 deg worst in
    #21 to #26.
12. **Operating point of the cell failed at two Iin** (#8, typ ratio: 65 %). Newton, gmin
    stepping and source stepping failed ("singular matrix" at a node inside the 13-piece R4
    chain) and ngspice's transient operating point returned vg = -0.12 V. Fix: every reference
    and filter resistor in one piece (contacts accounted in the lengths): 18 of 18 points
    converge at all three corners (#27 to #29, no transient operating point).
13. **Duplicate instance names.** The single-piece R2, R3, R4 were named XR2 to XR4, as three
    replica units. ngspice kept both (their inner names differ), so the runs of 07e86f6 hold;
    renamed in bd2853e.
14. **The vg driver and the replica acted in band.** With gm2 = 1 uS and eight full-size replica
    units, amp_err_c255 was 17.85 LSB (#18). The block bench's float test put 0.43 % of the gain
    at 1 MHz on the follower (any conductance g at vg takes 0.22 R_in g) and 1.0 % on the replica
    (655 um^2 of gate whose channel is held). Fix: 3.5 MOhm of degeneration (0.26 uS) and
    replica units of 1/16 area: 0.12 % and 0.03 %, amp_err_c255 9.59 (#20). Cost: the tracking
    ratio at low current (above).
15. **A faster helper (0.2 uA into vc) overshot** n0 by up to 67 mV; at 10 uA vg passed the
    clamp's onset and the clamp pulled vin down to 0.118 V during start-up. Reverted to 0.1 uA.
16. **Start-up left n0 30 mV short** with a 37 mV dead zone; the rest closes at the loop's own
    1/wc of 0.3 to 1 ms. Dead zone made 23 mV (the 1 MHz swing still reaches the helper at
    3 % of it): n0 within 5 to 18 mV of vin at 100 us in the whole cell.

## Open

- Start-up is not settled to 1 mV within the first plateau (n0 +18 mV at 100 us, 1 mV at about
  190 us, #30). A faster final approach needs either a faster loop (the 1 kHz limit at the worst
  corner bounds the typical one to about 0.3 kHz) or a smaller dead zone (the helper would then
  act on full-scale signals up to some 100 kHz).
- function_range at 0.2 uA is 1.29 LSB (#31, code 128): mostly the ladder's own split at
  0.2 uA (+0.88 % of Iout/Iin at code 128, about 1.1 LSB), with 2 to 5 mV left of the start-up.
- The ladder's split (1.21 % of the 1.38 % at slow_cold) and its drop dV belong to the ladder.
- At ss, 85 C, 1.08 V, 20 uA vc runs into the error amplifier's PMOS output (0.997 V at
  vdd = 1.08 V): DC loop gain 8.6 dB, n0 2.6 mV off vin; still in regulation.
- Not run: mismatch (offsets), noise, the crossings of the whole cell, slow_cold and fast_hot
  sine, ac and func, layout. Area is large: about 12,300 um^2 of MIM (integrator 10 pF, filter
  2.5, vx 3, replica amplifier 3) and 4.2 mm of 0.5 um rhigh.
- The clamp acts at 20 uA at every corner (vin 58 to 76 mV low); it is the first cut's clamp with
  one copy into a 360 kOhm R3 (the same gain).

## Whole-cell runs (33 in all)

| # | bench, corner, Iin | commit | figures |
|---|---|---|---|
| 1 | ratio slow_cold | b669ee4 (first cut) | ratio_var_pct 2.0798, vin_err_mv 41.32, vg_lo 0.4313, vg_hi 0.7633 |
| 2 | stab typ 0.2 uA | 3340277 | pm_reg_deg 88.70 at 260 Hz, pm_conv_deg 67.8 |
| 3 | stab typ 20 uA | 3340277 | pm_reg_deg 86.64 at 378 Hz, pm_conv_deg 26.7 (failure 11) |
| 4 | stab slow_cold 0.2 uA | 491e4b5 | pm_reg_deg 88.89 at 198 Hz, pm_conv_deg 79.2 |
| 5 | stab slow_cold 20 uA | 491e4b5 | pm_reg_deg 83.36 at 569 Hz, pm_conv_deg 82.9 |
| 6 | stab fast_hot 20 uA | 491e4b5 | pm_reg_deg 88.72 at 222 Hz, pm_conv_deg 72.4 |
| 7 | stab fast_hot 0.2 uA | 491e4b5 | pm_reg_deg 88.49 at 383 Hz, pm_conv_deg 73.2 |
| 8 | ratio typ | 491e4b5 | 65.2 % (two operating points wrong, failure 12) |
| 9 | ratio slow_cold | 491e4b5 | 1.3786 %, vin_err_mv 58.37 |
| 10 | ratio fast_hot | 491e4b5 | 1.1447 %, vin_err_mv 71.39 |
| 11 | ratio typ | 07e86f6 | 1.0662 %, vin_err_mv 67.89, vg_lo 0.3457, vg_hi 0.7850 |
| 12 | ratio slow_cold | 07e86f6 | 1.3836 %, vin_err_mv 58.33, vg_lo 0.4191, vg_hi 0.7466 |
| 13 | ratio fast_hot | 07e86f6 | 1.1411 %, vin_err_mv 71.43, vg_lo 0.2733, vg_hi 0.8518 |
| 14-16 | func typ 10 / 0.2 / 20 uA | 07e86f6 | weight_err_lsb 0.2018 / 0.9234 / 0.2632, t_start_us 99.1 / 52.0 / 99.3 |
| 17 | ac typ | 07e86f6 | bw_mhz 3.536 |
| 18 | sine typ | 07e86f6 | amp_err 2.415 / 5.470 / 17.849 (c32/c128/c255), thd_dbc -32.30 |
| 19 | ac typ | bd2853e | bw_mhz 3.922 |
| 20 | sine typ | bd2853e | amp_err 1.153 / 4.146 / 9.586, thd_dbc -33.58 |
| 21-26 | stab typ, slow_cold, fast_hot at 0.2 and 20 uA | bd2853e | in the table above |
| 27-29 | ratio typ, slow_cold, fast_hot | bd2853e | in the table above |
| 30-32 | func typ 10 / 0.2 / 20 uA | bd2853e | in the table above |
| 33 | idd typ | bd2853e | idd_ua 24.10 |

(`signoff sim ... func` runs the bench at 10 uA and at both function_range points: three runs.)

## Third cut: thin oxide only (branch reglv; not kept)

**Not kept.** This cut was merged at 6bf9f2c and taken out again: CI's whole run at d34eaee
(`.ci/run` on a clean clone) stopped 9 of the dc bench's 90 mismatch runs at 10 uA with
"timestep too small" (in the bandgap's PNP XQ1, typical sample 21 and others) and 6 of its 16
runs at the range's ends (at line xo), so rows inl and dnl had no figure; the nominal dc runs of
this cut (reglv2_11, reglv2_12) had converged, and no run with mismatch samples had been made
before the merge. The product's regulator is the second cut again; this cut's netlist is kept as
doc/attempts/regulator_thin.patch. Its crossings (`make crossings` at 6bf9f2c) are in that
commit's doc/runs/crossings.txt, not in the current one.

The specification puts every circuit on sg13_lv MOS. The second cut had 43 sg13_hv lines: the
error amplifier, its output mirrors, the helper's excess diodes and output copies, and the
bandgap's start-up pull-down. This cut has none (`grep -c sg13_hv ip/*.sp` gives 0 for every
file). Commits 964ab2e (the thin-oxide cut) and 01ce875 (the helper's boost passes the
cascodes and is four times the excess). Block figures below are `benches/regulator_margin.sp`
copied with the corner's library lines, temperature and vdd (study decks, not committed).

### What changed and why

| part | second cut | third cut |
|---|---|---|
| error amplifier | sg13_hv pair and 1:4 mirrors at 3 nA a side into 10 pF | sg13_lv pair (4u/4u) at 3 nA a side; NMOS units 0.3u/40u; the two 1:4 copies cascoded from a common bias vcb, so both see the same VDS; 20 pF |
| vg drive | 0.26 uS follower: vc sits I_leak/gm2 above vg (0.19 V at 85 C, 20 uA) | the same follower plus a DC path from vc (degenerated NMOS, 3.5 MOhm, mirrored into vg; no conductance at vg): vc = (vg + VGS)/2 + I_leak/(2 gm2) |
| helper outputs | 0.1 uA into or out of vc (thick-oxide copies, off at rest) | the excess (detected on PMOS diodes near vdd at rest) adds four times itself to the error amplifier's tail; nothing of the helper touches vc |
| boost tail | thick-oxide NMOS copies of the excess | an NMOS diode fed by PMOS copies of the excess, four thin copies |
| start-up of the bandgap | thick-oxide NMOS pulling pg down | thin PMOS (source pg) whose gate sun is held at vdd by an inverter while running: reverse-biased, off |

### Hand figures

- **Thin oxide at nanoamperes, ff, 85 C** (device decks, kit models): a 1u/1u NMOS passes 8 nA
  at VGS = 0; 0.3u/40u 0.43 nA, 0.15u/40u 0.56 nA (the narrow device has the lower VT); two in
  series 1.33 against 1.99 nA for the single one of the same W/L (no stack effect at long L). A
  2u/1u PMOS passes 0.32 nA at VSG = 0, 0.15u/10u 6.5 pA. So at rest an NMOS is never off at
  85 C; the helper's off state is taken on PMOS, and no device that is off at rest touches vc.
- **Mirror copies**: a 0.3u/40u NMOS near 2 nA gains 14 % of current from VDS = 0.2 to 1.1 V
  (1u/40u 22 %, 0.5u/80u 15 %). The up copy drains into the PMOS diode (about vdd - 0.2 V), the
  down copy into vc (0.2 to 0.75 V): uncascoded, n0 sat 2.9 mV (typ 10 uA) to 6.5 mV (fast_hot
  0.2 uA) off vin and the DC loop gain fell to 40 dB. Both copies now have a cascode at vcb, a
  diode at 240 times their current density: VDS = nUT ln 240 = 0.14 to 0.24 V for both.
- **Gain at vc**: gm = 3 nA/(n UT) / 4 = 22 nS (typ); the vg drive adds a DC gain of
  1 + 0.25 uS/0.26 uS = 2 from vc to vg, so 20 pF keeps the crossover of the second cut:
  22 nS x 2 x 0.8 / (2 pi 20 pF) = 280 Hz.
- **Gate tunnelling into vc**: the drain-gate overlap of the devices with a gate on vc (follower,
  boost and DC-path inputs) gives 2.0, 2.3 and 0.8 pA at fast_hot 0.2 uA (kit figure ige): 5 pA,
  0.2 mV against 28 nS. The inputs were made 1u/2u and 0.5u/2u for it.
- **vc's range at fast transistors, 85 C, 1.08 V, 20 uA**: second cut vc = 1.027 V at vg =
  0.842 V (its ceiling, out of regulation); third cut vc = 0.731 V at vg = 0.854 V.
- **Input pair area**: an 8u/8u thin PMOS on n0 cost 0.05 % of the gain at 1 MHz (h_1meg 0.97348
  against 0.97394, typ 10 uA, code 128): thin oxide has about twice the gate capacitance. 4u/4u
  gives 0.97515 (sigma of VT about 0.55 mV).

### Block bench, third cut (offset = n0 - vin; second cut in brackets)

| corner, Iin | offset (mV) | vc (V) | DC loop gain (dB) | crossover (Hz), PM (deg) |
|---|---|---|---|---|
| typ 10 uA | 0.14 (-0.02) | 0.538 | 61.2 (61.2) | 150, 85.5 |
| typ 0.2 uA | 0.26 (0.10) | 0.299 | 65.1 (65.0) | 256, 87.0 |
| slow_cold 0.2 uA | 0.09 (0.00) | 0.391 | 64.8 (64.8) | 195, 87.3 |
| slow_cold 20 uA | 0.02 (-0.11) | 0.608 | 73.1 (72.8) | 489, 70.2 |
| fast_hot 0.2 uA | 1.28 (0.63) | 0.211 | 49.1 (53.8) | 363, 87.3 |
| fast_hot 10 uA | 0.70 (0.18) | 0.542 | 54.5 (57.8) | 204, 86.9 |
| fast_hot 20 uA | 0.49 (0.03) | 0.716 | 52.2 (54.5) | 150, 88.5 |
| ff, 85 C, 1.08 V, 20 uA | 0.13 (out of regulation) | 0.731 (1.027) | 50.7 (-2.4) | 136, 88.6 |
| ff, -40 C, 1.32 V, 20 uA | 0.18 (0.01) | 0.514 | 73.5 (73.3) | 839, 71.5 (928, 68.7) |
| ss, 85 C, 1.08 V, 20 uA | 0.08 | 0.714 | 57.4 (8.6) | 109, 86.7 |

(Netlist of 964ab2e but for an 8u/8u pair, except typ 10 uA and fast_hot 0.2 uA, which are at
964ab2e; the pair's size moved the offset by under 0.01 mV there.) The fast_hot offset is the
remaining VDS difference of the copies (x1 and x2 6 mV apart) and the up diode's 3 pA of
overlap tunnelling; it is 0.65 mV above the second cut's.

### Design failures met (cause, fix)

1. **Boost of the tail from NMOS copies of the excess.** At rest the excess node sits at
   UT ln 2 (26 to 38 mV), not 0, and the copies leaked 1.8 nA each at fast_hot: 7.3 nA added
   to a 9.4 nA tail, 13 nA into the boost pair's tail, n0 6.3 mV off vin. Fix: the excess is
   taken on PMOS diodes that rest near vdd; their copies leak 0.14 nA each.
2. **Uncascoded thin copies.** 14 % of current over 0.9 V of VDS at 2 nA; up and down copies at
   different drain voltages: n0 2.9 to 6.5 mV off vin, DC loop gain 40 dB. Fix: cascodes.
3. **Cascodes biased from vc.** A diode-connected cascode on vc and the other's gate at vc
   (equal VDS whatever vc is) shut the up path whenever vc < VGS (about 0.3 V at slow_cold):
   the operating point at slow_cold latched with vc = 0 and vg = -0.04 V, and ngspice found no
   point at 0.2 uA. A PMOS follower of vc as the up cascode's gate (tried) gave 2.3 mV at
   fast_hot. Fix: both cascode gates at vcb, a diode at 240 times their current density.
4. **Short cascodes** (2u/0.5u): their DIBL put the copies' drains 30 mV apart (2.1 mV of
   offset). Fix: 2u/2u and the density ratio 80 -> 240: 1.28 mV.
5. **The helper's boost stopped at the cascodes.** vcb is set for nanoamperes, so with the
   tail boosted the copies went to triode: vc rose at 0.15 mV/us after power-up (study
   transient, typ 10 uA). Fix: the excess also feeds vcb's diode (8 mV/us).
6. **Thin input pair of 64 um^2 on n0**: -0.05 % of the gain at 1 MHz. Fix: 4u/4u.
7. **Start-up is slower than the second cut's at 20 uA** (not mended): the boost pair holds vg
   at vc while the helper acts, but the DC path wants vg = 2 vc - VGS, which vg reaches only
   at C/gm2 (about 0.3 ms) after the helper lets go; vc overshoots its final value meanwhile.
   At ff, 85 C, 1.08 V, 20 uA n0 is still 30 mV low at 130 us and reaches vin near 200 us, so
   the func bench's code-255 plateau reads 1.74 LSB (run reglv_33). Traced in "Start-up at 85
   C and the code-255 plateau" below: an offset in the boost pair mends the hand-over at 20 uA
   but not at 10 uA, and the 20 uA row has a static floor of about 1.35 LSB at 85 C.

### Whole-cell runs of the third cut

`signoff sim CONFIG BENCH --corner C --samples 0 --at iin=X --out build/signoff/reglv_N`,
CONFIG signoff/hacladderweight.toml, or signoff/crossings/hacladderweight-crossings.toml for
the crossing x_ff_hot_lov (ff, bcs, 85 C, 1.08 V).

| run | bench, corner, Iin | commit | figures (second cut in brackets, from the pending list, the crossings record or CI) |
|---|---|---|---|
| reglv_2 | stab x_ff_hot_lov 20 uA | 964ab2e | pm_reg_deg 88.65 at 137 Hz, pm_conv_deg 68.6 (no crossover: loop gain 0.80 at 0.1 Hz) |
| reglv_18 | stab x_ff_hot_lov 0.2 uA | 01ce875 | pm_reg_deg 87.16 at 366 Hz, pm_conv_deg 61.0 (85.4, 61.0) |
| reglv_6 | stab fast_hot 20 uA | 964ab2e | pm_reg_deg 88.56 at 151 Hz, pm_conv_deg 67.9 |
| reglv_8 | stab typ 20 uA | 964ab2e | pm_reg_deg 80.71 at 322 Hz, pm_conv_deg 70.7 |
| reglv_10 | stab slow_cold 20 uA | 964ab2e | pm_reg_deg 70.57 at 483 Hz, pm_conv_deg 69.4 |
| reglv_12 | stab typ 0.2 uA | 964ab2e | pm_reg_deg 87.04 at 255 Hz, pm_conv_deg 79.3 |
| reglv_14 | stab fast_hot 0.2 uA | 964ab2e | pm_reg_deg 87.45 at 379 Hz, pm_conv_deg 62.5 |
| reglv_16 | stab slow_cold 0.2 uA | 01ce875 | pm_reg_deg 87.34 at 194 Hz, pm_conv_deg 76.4 |
| reglv_31 | func typ 10 uA | 01ce875 | weight_err_lsb 0.337 (c255; 0.34) |
| reglv_35 | func fast_hot 10 uA | 01ce875 | 0.841 (c255; 0.61) |
| reglv_37 | func slow_cold 10 uA | 01ce875 | 0.332 (c255; 0.16) |
| reglv_39 | func fast_hot 20 uA | 01ce875 | **1.684** (c255; 1.08) |
| reglv_41 | func typ 20 uA | 01ce875 | 0.251 (c255) |
| reglv_20 | func x_ff_hot_lov 10 uA | 01ce875 | 0.975 (c255; 0.62) |
| reglv_33 | func x_ff_hot_lov 20 uA | 01ce875 | **1.737** (c255; 1.016) |
| reglv_26 | func x_ff_hot_lov 0.2 uA | 01ce875 | 1.518 (c128; 2.04) |
| reglv_22 | idd typ | 01ce875 | idd_ua 55.46 (55.4) |
| reglv_24 | ac typ | 01ce875 | bw_mhz 8.22 (7.93) |

The stab runs at 964ab2e differ from 01ce875 only in the helper's idle leakage (three more
PMOS copies at rest and two more boost-tail copies); they were not rerun. Not run in the first
session: ratio (three corners), sine, dc, func at 0.2 uA at the sign-off corners, the other
crossings (run in the second session, below).
The func rows at 10 uA hold at the three corners but are worse than the second cut's, and the
20 uA row is missed at fast transistors, 85 C (both supplies): the start-up (failure 7).

### Start-up at 85 C and the code-255 plateau (failure 7 traced)

Study decks (not committed): `benches/regulator_margin.sp` with the corner's library lines,
temperature and vdd, the supply ramped from 0 over 10 us, code 0, `tran 20n 300u 0 50n uic`;
and the whole-cell func deck that `signoff` writes, run by hand with the code-255 plateau
carried on to 500 us. Commit 01ce875 unless named.

- **vg - vc at rest** (block bench, operating point, code 0): 0.046 / 0.170 / 0.183 V at typ
  0.2 / 10 / 20 uA; 0.029 / 0.138 V at slow_cold 0.2 / 20 uA; 0.061 / 0.175 / 0.132 V at
  fast_hot 0.2 / 10 / 20 uA; 0.119 V at ff, 85 C, 1.08 V, 20 uA; 0.208 V at ss, 85 C, 1.08 V,
  20 uA. The follower and the DC path hold vg above vc by 0.03 to 0.21 V, less where the gates'
  tunnelling takes part of the DC path's current (85 C, 20 uA). The boost pair holds vg near vc,
  so at the hand-over vc sits high by about that much.
- **Start-up transient, ff, 85 C, 1.08 V, 20 uA**: vc ramps at about 5 mV/us from 20 us; n0
  reaches vin at 180 us with vc at 0.810 V against its final 0.735 V; then vg rises on the DC
  path, n0 settles 17 mV above vin (inside the helper's dead zone) and vc falls at 0.1 mV/us
  (still 0.800 V at 300 us).
- **Boost pair with an offset, XG2 0.5u/8u** (vg = vc + nUT ln 8, 70 to 85 mV): the same
  transient has no overshoot, n0 within 0.6 mV of vin at 280 us (vc 0.736 V). XG2 0.5u/20u
  (ln 20) overshoots the other way: n0 still 18 mV below vin at 300 us. XG2 0.5u/8u with eight
  tail units in place of four: slower (vc at 2 mV/us), the cascodes' bias does not follow.
- **The code-255 plateau at 85 C, 20 uA is a static floor.** The whole-cell func deck with
  XG2 0.5u/8u at ff, 85 C, 1.08 V, 20 uA, code 255 held from 190 to 500 us: 256 Iout/Iin reads
  253.62 to 253.66 from 230 us to 500 us (1.34 to 1.38 LSB) while n0 moves from 1.6 to 8.7 mV
  above vin; with the second cut's regulator in the same deck it reads 253.92 to 253.96
  (1.04 to 1.08 LSB) with n0 22 to 29 mV below vin (out of regulation, vg 0.82 V against
  0.86 V). The block bench at code 255 (lines ideal, operating point; 01ce875, and the same to
  0.001 % with XG2 0.5u/8u) gives the same shortfall for both cuts: line
  currents 0.531 % (third cut) and 0.529 % (second cut) under Iin at fast_hot 20 uA, 0.533 and
  0.498 % at ff, 85 C, 1.08 V, 20 uA, 0.284 and 0.282 % at fast_hot 10 uA (1.36, 1.36 and
  0.73 LSB at code 255). With n0 held at vin a start-up can bring the 20 uA rows at 85 C down
  to this floor of about 1.35 LSB, not under 1 LSB. The second cut read 1.02 at ff, 85 C,
  1.08 V because it lost regulation, and 1.08 at fast_hot 20 uA because it had not yet reached
  it: the same long deck at fast_hot 20 uA with its regulator reads 253.88 to 253.93 from 230
  to 500 us with n0 16 to 24 mV below vin and vc still rising (0.976 V at 500 us against 1.020 V
  at its operating point).
- **At fast_hot 10 uA** the same deck with XG2 0.5u/8u settles at 254.28 (0.72 LSB, the static
  floor) but only after 250 us: the 128 -> 255 step pulls n0 33 mV down, the helper acts, and
  at its hand-over vc is again high (the offset is 0.175 V there, the pair's 0.08 V), so n0
  rises through the plateau and the func bench reads 1.07 at 218 to 220 us. With the pair at
  01ce875 n0 passes its final value before 218 us and reads 0.84.
- **A smaller DC path with the offset pair** (XRA 1920 um, 5.6 MOhm, and XG2 0.5u/4u; block
  bench): vg - vc at rest falls to 0.117 V (fast_hot 10 uA), 0.039 V (ff, 85 C, 1.08 V, 20 uA),
  0.125 V (typ 10 uA), 0.023 to 0.039 V (0.2 uA), so the hand-over leaves vc within 13 mV of its
  final value at fast_hot 10 uA; but n0 still approaches slowly from below (8.5 mV above vin at
  300 us at fast_hot 10 uA, 10.7 mV below at ff, 85 C, 1.08 V, 20 uA). The slow part is now the
  approach through the helper's proportional band (10 to 60 mV of error, where its excess is
  small) and then the error amplifier alone; neither offset of the pair mends it.

What is kept: the circuit of 01ce875. The offset pair brings the 20 uA rows from 1.74 / 1.68
to 1.38 / 1.46 LSB, close to their static floor of about 1.36 LSB, but costs the row at fast_hot
10 uA (0.84 to 1.07 LSB), which holds at 01ce875; no start-up brings the 20 uA rows under 1 LSB
at 85 C while n0 is held at vin.

### Whole-cell runs, second session

`signoff sim CONFIG BENCH --corner C --samples 0 [--at iin=X] --out build/signoff/reglv2_N`
(CONFIG as above; crossings at 20 uA). Commit 01ce875 unless named; "+XG2" is 01ce875 with
XG2 0.5u/8u in the worktree (not committed).

| run | bench, corner, Iin | state | figures (second cut or earlier record in brackets) |
|---|---|---|---|
| reglv2_1 | func x_ff_hot_lov 20 uA | +XG2 | weight_err_lsb 1.379 (c255; 1.737 at 01ce875, 1.016 second cut) |
| reglv2_2 | func fast_hot 20 uA | +XG2 | 1.465 (c255; 1.684, 1.08) |
| reglv2_3 | func fast_hot 10 uA | +XG2 | 1.074 (c255; 0.841, 0.61) |
| reglv2_4 | func typ 0.2 uA | 01ce875 | **2.026** (c128; 1.71) |
| reglv2_5 | func slow_cold 0.2 uA | 01ce875 | **2.369** (c128; c255 2.17, c0 0.74; 1.89) |
| reglv2_6 | func fast_hot 0.2 uA | 01ce875 | **1.502** (c128; 2.05) |
| reglv2_8 | ratio typ | 01ce875 | ratio_var_pct 1.016 (1.063) |
| reglv2_7 | ratio slow_cold | 01ce875 | 1.377 (1.382) |
| reglv2_10 | ratio fast_hot | 01ce875 | 0.978 (1.136) |
| reglv2_9 | sine typ | 01ce875 | amp_err c32 / c128 / c255 0.969 / 2.857 / 9.618 LSB, c200 3.72 (1.01 / 3.01 / 9.29); thd_dbc -60.21 (-59.6) |
| reglv2_12 | dc typ | 01ce875 | inl 0.038, dnl 0.065 LSB, sum_err 0.034 % (0.04 / 0.07) |
| reglv2_11 | dc fast_hot | 01ce875 | inl 0.262, dnl 0.428 LSB, sum_err 0.273 % (0.26 / 0.43) |
| reglv2_13 | func x_ss_cold_hiv 20 uA | 01ce875 | weight_err_lsb 0.282 (c255; 0.207) |
| reglv2_14 | stab x_ss_cold_hiv 20 uA | 01ce875 | pm_reg_deg 69.94 at 496 Hz, pm_conv_deg 68.3 (66.4) |
| reglv2_15 | func x_ss_hot_lov 20 uA | 01ce875 | weight_err_lsb 1.050 (c0; 0.286) |
| reglv2_16 | stab x_ss_hot_lov 20 uA | 01ce875 | pm_reg_deg 86.72 at 109 Hz, pm_conv_deg 74.7 (109.4) |
| reglv2_17 | func x_ff_cold_hiv 20 uA | 01ce875 | weight_err_lsb 0.173 (c128; 0.190) |
| reglv2_18 | stab x_ff_cold_hiv 20 uA | 01ce875 | pm_reg_deg 71.73 at 837 Hz, pm_conv_deg 65.5 (69.0) |
| reglv2_19 | func x_ss_cold_rbcs 20 uA | 01ce875 | weight_err_lsb 0.094 (c128; 0.142) |
| reglv2_20 | stab x_ss_cold_rbcs 20 uA | 01ce875 | pm_reg_deg 72.16 at 736 Hz, pm_conv_deg 68.3 (69.7) |
| reglv2_21 | func x_ff_hot_rwcs 20 uA | 01ce875 | weight_err_lsb 1.313 (c255; 0.894) |
| reglv2_22 | stab x_ff_hot_rwcs 20 uA | 01ce875 | pm_reg_deg 89.28 at 88 Hz, pm_conv_deg 72.5 (88.5) |

Crossing figures in brackets are the crossings record at 8f734de (second cut). The crossings
at -40 C hold (func 0.09 to 0.28 LSB, pm_regulator 70 to 72 deg). Two rows at 85 C are missed:
x_ff_hot_rwcs reads 1.31 LSB at code 255 (second cut 0.89; likely the floor of "Start-up at
85 C and the code-255 plateau", not traced); x_ss_hot_lov (ss, 85 C, 1.08 V) reads 1.05 LSB on the
code-0 plateau (second cut 0.29): the start-up is slower still there, n0 is at -0.25 V at
100 us and at 0.013 / 0.054 V at 190 / 220 us (vg must reach about 0.92 V on the helper's ramp
of vc); not traced further.

idd typ (55.46 uA, run reglv_22) and the stab rows (runs reglv_2 to reglv_18) stand for 01ce875,
whose circuit these runs keep. The func rows at 0.2 uA are missed at all three corners, as in
the pending list, and worse than it at typ and slow_cold (the code-128 plateau); they were not
traced here.


## Sizes: detail from the netlist

The netlist keeps one short line of reason beside each device and a few lines over each
block; the figures and alternatives behind them are these (moved from the comments).

- **Reference**: vin and vx are ratios of one rhigh unit, so the sheet corner and the
  resistor's drift cancel; the PNP's VEB (CTAT) and dVEB = UT ln 8 (PTAT) are weighed by
  R1/R2 = 9.3 for a flat vin over -40..85 C. The unit (w 0.5 um, l 30 um) is about 89 kOhm.
- **R1 strings** (XR1A1..XR1B2): the contacts of the units a piece stands for are 2 x 160 Ohm.
  The strings are single pieces, since series chains of many short pieces left floating nodes
  that made the cell's operating point fail at two Iin of the ratio bench.
- **XR1B1**: below the PNPs' knee vb < va and the amplifier raises the current; the 0.64 %
  adds 0.6 % of CTAT current, which is in the sizes.
- **XCX** (3 pF): the conveyors' input pairs couple their line's swing into vx; without it the
  conveyor loops keep 27 deg at 20 uA (78 deg with it).
- **XBA1** (4u/8u): R1's 3/4 tap keeps the pair's drains saturated at vdd = 1.08 V with
  VEB = 0.83 V (-40 C); the 0.7 mV offset appears at 1.6x in vin.
- **XSU1** (third cut: thin PMOS, source pg, gate sun at vdd while running, so reverse-biased;
  the second cut's thick-oxide NMOS was there because a thin NMOS at VGS = 0 leaks about 16 nA at
  85 C: 3 mV of vin).
- **Error amplifier**: loop crossover gm x (dn0/dvg) / CI is 0.15 to 0.55 kHz over 0.2 to 20 uA
  at the three corners (0.93 kHz at fast, -40 C, 20 uA, where the clamp adds its share). Second
  cut: every device thick-oxide. Third cut: thin oxide, NMOS units of W/L 1/133 so that 0.75 nA
  sits above VGS = 0 at 85 C, and cascoded copies (section "Third cut").
- **XE1** (second cut 8u/8u thick, third cut 4u/4u thin): bulk at vdd: the body effect lifts te so that the pair stays saturated over
  the loads (0.3 to 0.57 V) and with n0 near 0 V.
- **vg drive**: inputs at 0.25 to 1.1 V. Above the loop's crossover vg rides at 0.22 of n0's
  swing; what vg's driver conducts costs 0.12 % of the gain at 1 MHz here (0.43 % at 1 uS). The
  pole with the ladder's 40 pF is near 1 kHz at 20 uA, above the crossover there; the pair
  carries up to 0.2 uA, over the ladder's gate current (0.11 uA at fast_hot, 20 uA, which sets
  vc 0.2 V above vg).
- **XF3** (8u/2u): vc up to 1.05 V at vdd = 1.08 V; ss, 85 C needs vg of 0.93 V at 20 uA.
- **Start-up helper**: the filter is 5.2 us, 31 kHz (n0's swing at 1 MHz arrives at 3 %); the
  dead zone is 19 to 28 mV over -40..85 C; the outputs give up to 0.1 uA into or out of vc and
  up to 1 uA into the boost pair's tail.
- **XS1B** (6u/16u): about 0.27 uA, over twice what the filter draws on a start-up ramp, so the
  follower does not slew.
- **XUE** (second cut, thick oxide; third cut: the excess is taken on the PMOS diodes XHU, XHD,
  which rest near vdd): a thin-oxide NMOS leaks 0.1 to 4 nA there at 85 C.
- **XUPO** (second cut; the third cut boosts the error amplifier's tail instead): 0.1 uA moves vc at 10 mV/us, slow enough that the filter's 5 us lag leaves n0 within
  the dead zone.
- **XR1..XR8** (1.44u/3.2u): source at vr, held at vin; the eight in series act as one unit of
  8x the length. Small because the replica's gates hang on vg with their channel held.
- **XR8**: its drain at 0.36 V or more makes the replica a little more saturated than the ladder.
- **XPD**: the replica at Iin/8 rather than Iin/4 saves 0.15 Iin of supply.
- **XMF** (1u/4u): triode at 5 uA, where gf is still below vdd - 0.4 V.
- **XCA** (3 pF): the vr node's pole at 0.2 uA is the replica's source capacitance over its
  50 nA.
- **Clamp**: XQ is a vg sensor of the ladder's kind (NMOS, long, in strong inversion like the
  ladder at high current), grounded. The copy out of vin works into R3 (360 kOhm): vin falls
  while vx stays, so the ladder's drop grows and it needs less vg. XQ's W/L 1/56 sets the 1 uA
  onset near 11 uA of ladder current.
