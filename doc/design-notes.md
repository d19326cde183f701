# Design notes

What was designed, the numbers behind each choice, and every design failure met, with its cause
and fix. All figures are schematic simulations (nothing is drawn or extracted yet); each names the
run that made it. The whole-cell figures are from `signoff sim signoff/hacladderweight.toml
BENCH --corner C`, one bench at one corner (the README's table names each run's commit); the whole
`signoff run` was not run to its end in this first cut.

## Stored charge and the vg drive (design review R1)

Run: `python3 -m hlw.ladder_study doc/runs/ladder_study.txt` (the ladder alone, typical, ideal
stand-ins for the regulator and the conveyors; W = L units of 4 to 11 um, dV 0.1 to 0.3 V, codes
32, 128 and 255, vg held by a grounded 10 nF or driven from a 1 uS transconductor with no grounded
capacitor). What it shows:

- With vg held, the bandwidth at code 255 falls with unit area and with dV: 17.8 MHz at 4u/4u and
  dV 0.1 V, 3.8 MHz at 8u/8u and dV 0.2 V, 2.1 MHz at 11u/11u and dV 0.2 V; the 1 MHz amplitude
  error at code 255 goes from 0.06 to 11 to 30 LSB. Stored charge grows as WL·dV, as the review
  says.
- The high-impedance drive helps most at code 255 and large units (8u/8u, dV 0.2 V: 3.8 to
  10.6 MHz, amplitude error 11 to 0.6 LSB) and little or nothing at codes 32 and 128, where
  charge moves between the lines (8u/8u: 1.05 and 1.93 LSB).
- The points that meet the 1 MHz amplitude row at all three codes (4u/4u to 6u/6u at dV 0.1 V,
  vg held) fail the mismatch budget (see the next section), and dV 0.1 V makes the line-offset
  INL about 1.4 LSB.

At the chosen unit (6.4u/12.8u, dV 0.2 V) the mismatch model's ladder-only runs give 2.47 MHz
with vg held and 5.98 MHz with the high-impedance drive (code 255, typical): only the
high-impedance drive can meet the 5 MHz bandwidth row, so the regulator drives vg from a
high-impedance output with no grounded capacitor, and the ladder's gate capacitance is its
loop's dominant pole. Neither drive meets the 1 MHz amplitude row at this unit.

A third drive, a follower of n0 that moves vg through MIM at about 0.28 of n0's swing, meets the
THD row at the three corners and keeps the bandwidth, but not the amplitude row, since codes 32
and 128 want other ratios than code 255: see the gate-drive notes ("Design failures met").

## Mismatch model and the ladder's operating point

What was run: `python3 -m hlw.mismatch_bench` standalone (own header: kit `mos_tt|ss|ff_mismatch`,
`.option seed=1`, the corner's `.temp`; seed 2 at typical as well; `mos_tt` without mismatch to
check that it fails), `python3 -m hlw.mismatch` (the operating-point study, fixed seed 1), the tests
in tests/test_mismatch.py, and ladder-only ngspice AC runs (ideal sources at the ladder's pins:
lines held at 0.34 V, n0 fed by 10 uA with 10 MOhm || 0.5 pF to 0.14 V, code 255, gate either
held by a source or fed through 1 MH with no grounded capacitor). Not run: any whole-cell bench,
and the `dc` mismatch run that the prediction is to be compared with.

### Fit (standalone, typical, seed 1, 200 units a point, 8u/8u)
UICM unit (source at 0.14 V, drain 0.01 to 0.3 V above): VT 0.195 V, n 1.175, ISQ 184.8 nA,
rms 4.0 %; slow_cold 0.264 V / 1.185 / 169.9 nA (4.2 %); fast_hot 0.129 V / 1.132 / 179.5 nA
(2.8 %). Eq. 3.3: Noi/N*^2 = 154 %^2*um^2 (slow_cold 250, fast_hot 115), B = 0.55 %*um; rms error
6.7 % over the 7 points, against 1.9 % for a fitted Pelgrom law (AVT 3.91 mV*um, Abeta 0.66 %*um)
and 5.6 % for Pelgrom with the kit's own 3.9 mV*um and 0.5 %*um. The kit draws delvto and a
mobility factor, which is Pelgrom's form; Eq. 3.3 reads about 7 % high in saturated strong
inversion (if = 150), as the thesis's Appendix B finds. The effective inversion capacitance from
the unit's gate-to-channel capacitance is 12.0 fF/um^2 (0.78 Cox). The ladder's prediction at
the present ip/hlw_ladder.sp (8u/8u, dV 0.2 V): sigma of INL at 128 = 0.190 LSB at typical
(0.189 with seed 2; Pelgrom law 0.193; line offset alone 0.008), sigma of DNL into 128 = 0.318.

### Linear ladder: checks with known answers
Uniform unit sigma su gives sigma(INL@128) = 57.0 su and sigma(DNL@128) = 104.1 su; a line offset
gives its INL peak at code 85 of 227.5 e; a 1 % error in the MSB leg's V unit gives DNL 0.6375 LSB
at the step into 128. These three agree with the design review's hand figures (56, 104, 227).

### Stored charge: model against ngspice (ladder alone, typical, code 255, 10 uA)
| unit, vg | model f_3dB | ngspice f_3dB | model / ngspice |H(1 MHz)| |
|---|---|---|---|
| 8u/8u, held | 3.39 MHz | 3.59 MHz | 0.948 / 0.954 |
| 4u/4u, held | 10.5 MHz | 10.3 MHz | 0.995 / 0.995 |
| 8u/8u, high impedance | 5.68 MHz | 6.55 MHz | 0.984 / 0.988 |
| 4u/4u, high impedance | 13.2 MHz | 11.7 MHz | 0.997 / 0.997 |
| 6.4u/12.8u, held | 2.29 MHz | 2.47 MHz | 0.907 / 0.919 |
| 6.4u/12.8u, high impedance | 5.10 MHz (slow_cold 4.63) | 5.98 MHz (slow_cold 5.84) | 0.976 / 0.980 |

### Operating point (recommended)
(A 5.76u/12.8u unit on the bound in the ladder notes, "The ladder's bound", was tried and not
kept: doc/attempts.md. The unit is this section's 6.4u/12.8u.)
Unit W = 6.4u, L = 12.8u (WL 81.9 um^2, W/L 0.5), dV = 0.2 V, vin = 0.14 V (vx = 0.34 V), no 2x2
groups, vg from a high-impedance output, sigma(delta) <= 0.3 mV. From the model (90th percentile
of the worst of 30 samples, sigma(delta) 0.3 mV included):

| corner, Iin | INL p90 | DNL p90 | vg |
|---|---|---|---|
| typ, 10 uA | 0.62 | 0.55 | 0.718 V |
| slow_cold, 10 uA | 0.57 | 0.72 | 0.705 V |
| fast_hot, 10 uA | 0.71 | 0.48 | 0.741 V |
| typ / slow_cold / fast_hot, 20 uA | 0.76 / 0.67 / 0.83 | 0.43 / 0.50 / 0.41 | 0.953 / 0.864 / 1.066 V |
| typ / slow_cold / fast_hot, 0.2 uA | 1.76 / 2.20 / 1.51 | 2.85 / 3.55 / 2.44 | 0.346 / 0.421 / 0.273 V |

vg at 20 uA slow_cold is 0.864 V (limit 0.88) and at 0.2 uA fast_hot 0.273 V (limit 0.25). T at
code 255 with high-impedance vg: f_eq 5.7 MHz (typ), 5.0 (slow_cold), 6.6 (fast_hot); code 32
2.4 to 3.0 MHz, code 128 3.9 to 4.1 MHz. The first cut (8u/8u) gives DNL p90 1.24 LSB at
slow_cold 10 uA and vg 0.241 V at 0.2 uA fast_hot.

No point closes every row together. A scan of W/L 0.25 to 4, WL 9 to 256 um^2, dV 0.1 to 0.3 V
and 0, 1 or 2 grouped sections gives these results. Points with INL <= 0.7 and DNL <= 0.72 at
slow_cold (10 and 20 uA) reach at most 4.4 MHz of high-impedance bandwidth in the model. Points
with a 15 MHz pole or with a 1 MHz amplitude within 1 LSB at codes 32, 128 and 255 have DNL p90
of 1.7 LSB or more. The recommended point gives up:
- T's 15 MHz equivalent pole at code 255. The ladder-only ngspice runs give 5.98 MHz typ and
  5.84 MHz slow_cold. The bandwidth row (5 MHz) keeps only about 17 % for the conveyors' X nodes.
- The 1 MHz amplitude row: the model gives 6.5 LSB at code 255, 4.2 at 128 and 2.6 at 32; the
  ngspice |H(1 MHz)| of 0.980 is about 5 LSB at code 255. It needs more than a static point.
- The INL target of 0.7 LSB at fast_hot 10 uA (0.71) and at 20 uA (0.76 and 0.83 at typ and
  fast_hot). The specification's 1 LSB holds. The line offset dominates there (triode at high
  levels), so sigma(delta) below 0.3 mV buys it back.
- Linearity at 0.2 uA. The ladder is in weak inversion, sigma(ID)/ID is about
  13 %*um/sqrt(WL), and DNL <= 0.72 LSB would need about 24 times the area (about 2000 um^2 a
  unit, far over the 0.01 mm^2 ladder budget) and 24 times the stored charge.

### Design failures met (cause, fix)
- **Kit models not loaded.** ngspice reported "Unknown model type psp103va". Cause: a copied
  kit .spiceinit expands `$PDK`, which pointed at another kit in the environment. Fix: run with
  PDK=ihp-sg13g2 and an own .spiceinit (osdi lines with whole paths) via SPICE_USERINIT_DIR.
- **UICM fit with one n over source potentials 0.10 to 0.35 V.** Errors reached -56 % in weak
  inversion at 0.35 V, because slope and body effect are not one n. Fix: fit the unit as the
  ladder sees it, source at vin and drain 0.01 to 0.3 V above (rms 2.8 to 4.2 %).
- **Probe signs.** The bench's first run read negative currents: a 0 V probe in series counts
  the drain current positive, a supply source counts it negative. Fix: a sign for each kind of
  source.
- **Stored charge 1.2 to 1.3 times too slow with Cox = 15.4 fF/um^2.** Cause: the kit's
  gate-to-channel capacitance is 0.75 to 0.81 of Cox*WL*q/(1+q) (inversion layer and gate
  depletion in series). Fix: the bench measures it at its corner (12.0 fF/um^2 at typical).
- **The high-impedance gate as a flat depletion share (n-1)/n.** This gave 11 to 23 MHz against
  6.5 and 11.7 MHz in ngspice. Cause: the floating gate shifts every level, the lines' too, so
  charge moves between the lines; the loss is code-dependent (code 32 gains little). Fix: a
  gate charge-conservation row in the level-domain network; now within 13 %, reading low.
- **High-impedance gate fed through 1 GOhm.** Gate leakage pulled vg down and n0 to -0.15 V.
  Fix: a 1 MH feed (open at AC, short at DC).
- **Grouped ladder singular.** The inner nodes of an off 2x2 switch group connect to nothing.
  Fix: pin nodes that nothing conducts to.
- **dV = 0.1 V for bandwidth.** INL p90 rose to 1.35 to 1.5 LSB because the line offset
  dominates (share*delta/dV). dV = 0.15 V still puts typ and fast_hot deep in triode (INL 1.01
  at fast_hot 10 uA). Fix: dV = 0.2 V with a narrower unit (W/L 0.5), which raises the levels
  for matching.
- **2x2 groups in the top section.** They cut DNL (0.33 to 0.23 sigma at WL 64) but halve the
  bandwidth, since they store four times the charge where the ladder's potential swings most.
  Fix: none used at the recommended point.

## Conveyor (first cut)

Each failure on the way to the first cut: its cause and its fix. Figures are from ngspice runs of
`benches/conveyor_margin.sp` (one conveyor on line xb of the real ladder) and of run-folder decks.

- **Bench vg servo found a non-physical operating point** (slow_cold, Iin 20 uA: vg = 10 kV, x at
  1.7 V, conveyor off). Cause: an ideal VCVS of gain 1e4 as the vg servo, no limit. Fix: the servo
  is a tanh-limited source (0 to 1.6 V, gain 800) plus .nodeset; a bench fixture only.
- **Folding sinks in triode, DC loop gain 34 to 45 dB.** Cause: the NMOS cascode gate bias (one
  diode) sat at 0.19 V. Fix: a two-diode stack (0.41 V), later replaced by boosters (below).
- **DC loop gain stuck at 68 to 72 dB with any cascode length.** Cause: sg13_lv NMOS in weak
  inversion has an intrinsic gain gm/gds of only 20 to 50, even at L = 10 um, and a 4- or 6-unit
  stack has an Early voltage of about 8 V (13 MOhm at 0.6 uA), so the NMOS side of the folded
  cascode limits the output resistance; PMOS cascodes are 10x better. Fix: each NMOS cascode is
  regulated by a one-transistor booster (XNA1/XNA2), which also holds both folding nodes at the
  same potential. DC loop gain now 78 to 114 dB.
- **Bleeder and its cancellation 2.2 % apart (1.5 nA on Iout at Iin 0.2 uA).** Cause: the bleeder
  stack's drain at x (0.34 V) and the cancel stack's drain at the PMOS diode (0.6 to 0.8 V).
  Fix 1: a cascode on each; with their gates on a separate diode bias the stacks sat in triode at
  fast_hot and still differed by 1 %. Fix 2 (kept): both cascodes gated by vx and carrying the
  same current, so both stacks see the same drain potential; residual 0.1 nA at 0.2 uA (typical),
  0.2 nA at fast_hot.
- **Gate tunnelling current as an error.** An 8-unit strong-inversion PMOS cancel stack (320 um^2
  of gate at Vsg ~0.6 V) drew 0.67 nA from the diode node, a 0.64 nA systematic Iout error at
  Iin 0.2 uA. Fix: 4 units of 4u x 10u in moderate inversion. Note also that the 640 um^2 input
  PMOS draws 40 to 100 pA of gate current from x and from vx.
- **Offset 0.53 mV sigma between two conveyors** (30-sample kit mismatch run, first sizing).
  Cause: the PMOS mirror (2u x 4u, carrying 0.4x the input current) and 4-unit sinks (800 um^2)
  contributed as much as the input pair. Fix: the cascode branch carries 1/6 of the input current
  (mirror 6u x 6u), the sinks are 6-unit stacks of 20u x 10u (1200 um^2, gm/I ~16 /V against
  ~27 /V at the input), input 80u x 8u. Now 0.26 to 0.27 mV (kit mismatch, 30 samples, typ,
  slow_cold and fast_hot, Iin 10 uA); the bench's Pelgrom estimate gives 0.25 to 0.27 mV.
- **Phase margin fell to 57 to 60 deg at fast_hot** after the larger input pair (more capacitance
  on x) and mirror (lower mirror pole). Fix: 4.5 pF -> 7.6 pF at ga; now >= 65 deg.
- **Phase margin at line current Iin/256 and Iin = 0.2 uA.** Cause: 0.78 nA gives the cascode
  25 nS, an x pole near 5 kHz, while the tail (1 uA + Iin/4) keeps the amplifier fast. Fix: the
  conductance floor, a bleeder of 65 / 180 / 280 nA (Iin 0.2 / 10 / 20 uA) through the cascode,
  returned into out by a matched PMOS source (cancel error 0.3 nA sigma at 0.2 uA, 0.6 nA at
  10 uA, from the kit's mismatch models).

Open (not fixed in the first cut):

- **The line is not held above the loop crossover (60 to 330 kHz).** |T| at 1 MHz is 0.14 (Iin
  10 uA, full line). Seen from the ladder, the conveyor input is 1/gm in parallel with an
  inductance 1/(gm*wc); with the ladder's ~6 pF at the line this resonates near 1 to 1.5 MHz.
  With the real ladder and vg held still by 1 uF, the Iin-to-Iout -3 dB frequency at Iin 10 uA
  and full line is 1.2 MHz (typical; 1.0 fast_hot, 1.6 slow_cold), against 3.5 MHz with the line
  held by an ideal source (0.9 against 2.8 MHz at code 128). The conveyor's own line-to-out
  transfer is 68 MHz (full line) and 36 MHz (Iin/2), at most 1 % peaking; at Iin/256 it is
  0.9 MHz with 16 % peaking. The design review's X-node budget (>= 15 MHz with zeta >= 0.6)
  is not met. Cause: the crossover is bounded by the x pole at code 1, set by the bleeder floor,
  and the floor is bounded by the cancel error at Iin 0.2 uA, where the 1 uA floor of the tail
  keeps the bleeder large relative to the line. A faster loop needs either a floor of the order
  of the line current at full scale (cancel error then ~0.4 % of it) or a loop whose crossover
  follows the line current (proportional-plus-integral gain with a current-buffer zero). Not
  tried yet.
- **Slow recovery from a railed loop.** When x starts far below vx the folded cascode can raise
  ga only with twice the cascode-branch current, so start-up from zero takes ~20 us at Iin 10 uA
  and 40 to 90 us at 0.2 uA (typical to slow_cold) in a run with an ideal line sink. A slew helper
  was not added.

## Regulator and bias (first cut)

Every figure below is a schematic simulation: benches/regulator_margin.sp, or a study deck made
from it. The ladder is the 6.4u/12.8u one; the lines are held at v(vx) by ideal sources. Nothing
was drawn or extracted.

### What failed on the way (cause, fix)

1. **Error amplifier gain too low (loop gain 27 dB, n0 moved 12 mV from 0.2 to 20 uA).**
   Cause: the kit's long lv NMOS has a low output resistance, about 8 MOhm at 0.5 uA even at
   L = 8 um (Early voltage near 4 V; 16 MOhm for two in series), so the mirror pull-down limited
   the gain. PMOS is about 15x better. Fix: both NMOS mirrors cascoded, with each cascode gate
   0.25 uA x 175 kOhm (rhigh) above its diode's gate. The pull-down keeps its gain down to
   vg = 0.25 V.
2. **Gate tunnelling current of the ladder loads vg.** Cause: 2.2 nm oxide. A ladder unit leaks
   0.6 nA at 0.6 V and 2.7 nA at 0.8 V (27 C). vg supplies 13.5 nA at 20 uA typical and 106 nA at
   fast_hot. That is about 0.2 uS of load at 85 C, which caps the DC loop gain at fast_hot
   20 uA (12 dB, n0 23 mV below vin). The same current leaves the lines: the line current is
   0.55 % below Iin at fast_hot 20 uA (0.33 % at 10 uA). That is a ladder figure for the
   flatness budget. Also: larger-area sense devices on vg added gate current that the OTA had to
   supply, so the vg sensor is small (12.5 um^2). Not fixed. A slow integrating path beside the
   OTA would restore the DC gain, but it needs about 3 to 12 pF of MIM.
3. **Wide single-finger devices.** A PMOS with W = 40 um and ng = 1 carries about 30x less than
   4 x 10 um at VSG = 0.2 V. An NMOS with W = 16 um and ng = 1 carries 2.6x what W = 8 um does in
   weak inversion. Fix: fingers of 10 um or less; ratios made only from repeated identical units.
4. **10 uA to 2 uA NMOS mirror off by 5 %, then off by a vdd-dependent amount.** Cause: the
   output's Vds (the PMOS diode at vdd - VSG, 0.39 to 0.73 V) differs from the diode's. At
   L = 16 the error still ran from -1.3 to +2.7 % over the corners, and it happened to offset
   part of the resistor corner. Fix: self-cascode NMOS (W/L 8u/2u over 2u/16u). The string
   currents now stay within -0.15 to +1.0 % over vdd 1.08 to 1.32 V and the corners.
5. **vin cannot be held within 8 mV over the corners with iref x a kit resistor.** Cause: the
   rppd sheet corner is +/-10 %. With drift, vin = 0.1524 V at slow_cold and 0.1283 V at
   fast_hot, and 0.1249 to 0.1566 V at the crossings. Every kit resistor moves the same way at
   wcs/bcs (rppd +/-10 %, rhigh +/-25 %, rsil +/-14 %), and a resistor network fed by an ideal
   current scales with them. Ratios of types that cancel the sheet corner do not cancel
   temperature (rhigh -2300 ppm/K, rsil +3100 ppm/K, rppd +170 ppm/K). rsil at 7 Ohm/sq is far
   too low for tens of kOhm. Not fixed: it needs a voltage reference that does not depend on
   the resistors' absolute value, or the limit revisited. Consequence: the line current at
   0.2 uA is off by (v(n0) - vin_nom)/10 MOhm, +0.63 % at slow_cold and -0.79 % at fast_hot
   (up to 0.84 % at the crossings).
6. **Amplifier offset sigma 3.6 mV (20-sample fixed-seed mismatch run).** Cause: the NMOS
   loads ran at a higher gm/I than the input pair, so their VT spread was amplified. Fix: the
   input pair is in weak inversion (8u/4u at 0.25 uA); the loads are long (1u/16u, strong
   inversion). The offset sigma is now 1.6 mV at 10 uA and 1.1 mV at 0.2 uA (20 samples).
   Larger loads (2u/32u) pushed the diode-node pole to about 300 kHz and cut the phase margin
   at 0.2 uA to 52 deg, so they were not kept.
7. **Input pair out of saturation at fast_hot 20 uA (n0 - vin = -88 mV).** Cause: with the
   clamp active, n0 goes near 0 V. The weak-inversion pair's VSG at ff/85 C then left its drain
   only 20 mV above the loads. Fix: the input pair's bulk goes to vdd. The body effect gives
   about 0.1 V more VSG, and n0 - vin is -23 mV there.
8. **The replica-source loop.** With a 5-transistor OTA, the output could not reach the sink's
   gate: 0.06 V for 50 nA at ff/85 C with a 2u/1u sink. Loop gain fell to 3 dB at fast_hot
   0.2 uA, and the phase margin was 54 deg at typical 0.2 uA. Fix: a current-mirror OTA (output
   0.1 V to vdd - 0.2 V), a long 1u/4u sink, a 0.25 uA tail and 3 pF of MIM. Its phase margin is
   at least 69 deg at 0.2 uA (every corner and crossing). At 20 uA hot, its loop gain falls
   below 1 (the sink is in triode). There vr sits 13 to 17 mV above vin, and the tracking ratio
   is still 0.22 to 0.30.
9. **A loop break at the regulator's output pin missed the clamp loop.** Cause: the clamp
   sensed vg inside the regulator. With the clamp acting, T at the pin read 0 dB and had no
   margin. Fix: a vg-sense pin vgs (the replica and the clamp sensor hang on it). The cell ties
   it to vg, and the bench breaks the loop between vg and (vgs, ladder, drivers).
10. **A PMOS clamp sense (vg against vdd) was either too weak or too sharp.** Its exponential
    onset made the clamp's share of the loop gain about 5 at onset, while its diode pole
    passed through the crossover: 71 deg at best, and down to about 45 deg predicted. After the
    ladder's unit went to W/L 0.5, vg at 20 uA rose to 0.95 (typical), 1.09 (fast_hot) and
    1.19 V (ss, 85 C). The +/-22 mV clamp was then far too weak. Fix: an NMOS vg sensor of the
    ladder's kind, 0.5u/25u in strong inversion, with a 1 uA onset and 4x copies out of vin. It
    acts above about 11 uA, with about 0.8 V of vin per volt of vg. At 20 uA vin is 0.075 to
    0.10 V, and vg is 0.31 to 0.49 V below vdd at the product corners. The worst phase margin
    through the onset is 80 deg (slow_cold, 11 uA). The threshold is an absolute vg, not
    vdd - 0.2 V. At ss, 85 C, 1.08 V (a crossing) vg = 0.93 V is 0.15 V below vdd at 20 uA.
    The loop is still in regulation there (PM 94 deg, 21 dB).
11. **ngspice: a parameter named `ln`** collides with the log function ("Undefined parameter
    [l]"). Renamed.

### Not done

- No conveyor in the loop (lines ideal), no 1 MHz sine or AC run through the regulator (R1's
  gain not re-measured), no noise, no layout, no mismatch at corners (20 samples at typical
  only), no signoff run (the bench is not in the configuration yet), no clamp transient step.

## Whole cell (first cut)

hlw_core's loop breaks: gaa/gca are conveyor A's amplifier output and cascode gate, gab/gcb
conveyor B's; vgr is the regulator's output and vgl the ladder's gates, the drivers' vg rail and
the regulator's own vg sense (replica and clamp), so that every loop through vg is in the break;
the gate drive's capacitor is on vgr, so its loop (vg, ladder, n0, follower) is in the break too.

Runs: `signoff sim signoff/hacladderweight.toml BENCH --corner C` on the blocks above, first at
typical while the cell was put together, then at each corner (the README's table names the
commits). Schematic only.

### Design failures met in the whole cell (cause, fix)

- **An on switch gate 0.27 mV below vg** (driver alone, vg = 0.25 V, fast_hot; `driver_leak`
  bench). Cause: the vg-rail pull-up PMOS has only |Vgs| = vg and was 2 um wide, while the
  pull-down's off leakage at 85 C is not small. Fix: pull-ups 8u/0.13u, pull-downs 0.15u/4u:
  0.056 mV at fast_hot (`doc/runs/driver_leak.txt`).
- **The weight at code 255 was 0.77 LSB off 12 us after a step from code 128** (func bench,
  typical). Cause: a step that turns many bits charges their switch gates (about 1 pF each) from
  the vg rail, which has no capacitor of its own (the high-impedance drive); vg dips, n0 falls to
  0.09 V and the regulator's 0.5 uA output recovers it in tens of microseconds. Fix in the bench
  only for now: 30 us plateaus (0.10 to 0.16 LSB then). Open: a faster recovery (a slew boost in
  the regulator's output stage) for code changes under load.
- **Conveyor margin 42 deg at 20 uA, full line, in the whole cell** (stab bench, typical), against
  69 deg in the conveyor's own bench. Cause: in the cell vg is not held, and the ladder seen from
  the line differs from the block bench's (vg held by 1 uF). Fix: 7.6 to 15 pF at the amplifier
  output; the stab bench then gives 58.8 / 65.5 / 55.5 deg at 20 uA and 78.7 / 81.2 / 76.1 deg at
  0.2 uA (typ / slow_cold / fast_hot; `signoff sim ... stab --corner C` at the commit "Conveyor:
  15 pF at the amplifier output").
- **Two measurement slips in the benches' posts** (func): code plateaus were read at their first
  sample, which a 100 ps edge leaves between codes, and a vector named iin hid the node voltage
  v(iin). Fix: plateaus read at their end, the vector renamed; not design failures, noted here
  because they first looked like ones.
- **Every DC operating point at slow_cold needed gmin stepping** (first cut): about 2 to 3 s a
  point at -40 C, over 13 minutes a nominal dc run, so the dc rows there were not measured.
  Resolved in the second round; see "dc bench: convergence" below.

### Where the first cut stands against the rows

The whole-cell figures are in the README's table. In short: the cell does its job at every corner
(function rows), meets INL and DNL at 10 uA, the supply current and both stability rows; it misses
the 1 MHz rows (amplitude and THD) and the bandwidth, as the operating-point study predicted
(stored charge with high-impedance vg gives about 6 MHz for the ladder alone, and the conveyors
hold their lines only up to their 60 to 330 kHz crossover, so the lines move at 1 MHz); gain
flatness is missed at slow_cold (vin moves with the rppd sheet corner, and the 10 MOhm of the
source then carries part of the 0.2 uA); and linearity at 0.2 uA is out of reach of any static
operating point within the area budget (see "Operating point").

## dc bench: convergence (second round)

Runs: decks made from the dc bench's run folders (`signoff sim signoff/hacladderweight.toml dc
--corner C --samples 0`, commit b669ee4 and after), cut to a few codes, run with ngspice 45
alone; the count is of "Starting dynamic gmin stepping" in the log (one is the first operating
point). All at Iin = 10 uA, nominal.

What was found:
- Replacing the two vg-rail inverters of each bit driver by ideal levels (s = vg or 0) removes
  every fallback (16 binary whole-code steps at slow_cold: 1.4 s against 20 s); an ideal first
  inverter does not (it made things worse). Replacing the regulator's drive of vg by a source
  also removes the fallbacks on the steps that turn a bit off at fast_hot. One driver alone with
  vg held by a source converges on whole steps in both directions. So the failure needs both:
  the vg-rail inverters' outputs jumping by vg, and vg being a high-impedance node (the
  regulator's output, about 10 nS), on which Newton's linearised driver currents move vg far
  off (the PSP model has no voltage limiting in ngspice).
- Which steps fail depends on the corner and on the direction of the bit: at slow_cold the
  whole steps that turn a bit on, at fast_hot the whole steps that turn a bit off, at typical
  the intermediate levels of a bit that turns off (there the vg-rail inverters pass their
  switching point inside one step of 54 mV of the bit and draw crowbar current from vg: vg
  dips from 0.707 to 0.650 V at the middle of the edge).
- Neither itl2 (10 to 300), rshunt (1e12), a finer step (1/50 of a code made it worse) nor
  longer or wider driver devices changed it.

**The vg-rail inverters' crowbar current (cause found, fixed in the driver).** The failing
points sit where a bit passes its switching point: there both devices of a vg-rail inverter
conduct, and the crowbar current through the 0.15u/4u pull-down (about a microampere at
fast_hot) is more than the regulator's output supplies, so vg collapses at that point of the
sweep and Newton iteration has to find its way back. With the pull-downs lengthened to
0.15u/40u (crowbar tens of nA, below the regulator's output current) every falling edge at
fast_hot converges (the first-cut regulator, codes 2 to 3 and 5 to 6, both edge profiles); the
on gates also sit closer to vg (driver_leak at fast_hot: 0.011 mV, was 0.056 mV;
`signoff sim ... driver_leak --corner fast_hot`). A switch gate now takes about 2 us to
discharge, well inside the time vg takes to recover from a code step.

What the bench did in the second round (benches/dc.sp, benches/bits_gray.sp): a Gray-ordered sweep
(one bit a step) in twentieths of a step; a rising bit is a linear continuation path; a falling bit
drops at once, except above 60 C, where it falls linearly too. With the driver's long pull-downs and
the second-round regulator (integrator and weak follower on vg), nominal runs at 10 uA take 70 s at
typical (no fallback), 98 s at fast_hot (one) and 255 s at slow_cold (four); at -40 C each point
needs about 29 Newton iterations against 18 at typical, so the cold runs are the long ones. Falling
bits at once at fast_hot (19 fallbacks in the first minutes, about 10 s each) and linear falling
bits at typical and slow_cold (over 40 fallbacks each) were the other two choices.

Found on the way: at Iin = 0.2 uA (typical, nominal) the weight is not linear even without
mismatch: INL 1.07 LSB, DNL 2.15 LSB at the step into code 128 (run: `signoff sim ... dc --corner
typ --samples 0 --at iin=2e-7`, commit 84eb012). The bit weights read 0.957, 1.923, 3.871, 7.80,
15.72, 31.69, 63.96 and 129.07 LSB, the same on both lines: the division itself is off by up to
0.8 %. Likely cause (not yet shown by a run that isolates it): in weak inversion the kit's NMOS
has an Early voltage of only 4 to 8 V, and the ladder's units see different drain-source
potentials (the units at the lines are saturated across most of dV = 0.2 V, inner ones are
not), so the identical-unit division is off by a few tenths of a percent per section. It adds
to the mismatch spread that the model already puts out of reach at 0.2 uA (row dnl_range).

## dc bench: a staircase in time (third round)

With the second-round conveyor (bias following the line's own current) merged, the DC sweep of
the codes fell back to gmin stepping 73 times in a nominal typical run (over 13 minutes): Newton
iteration lost a share of the bit edges again, at node xo (NaN in the PSP evaluation). The bench
now walks the codes as a transient: the Gray-ordered positions as a staircase of pulse sources
(benches/bits_gray.sp: each bit a square wave, period 2^(j+2) positions), each bit edge a 2 us
ramp and each code a 150 us plateau; the post reads each code at the end of its plateau and
fails a record whose Iout still moved by more than 0.01 LSB over the plateau's last 20 us
(`settle_lsb`). Runs: decks copied from the bench's run folders (`signoff sim
signoff/hacladderweight.toml dc --corner C [--samples N] [--at iin=...]`, worktree on d9af196),
ngspice 45 alone, cut to a few codes where the failure came early.

What was found:
- **A behavioural staircase stalls the transient.** A B-source position `floor(time/P) + ramp`
  has corners that ngspice does not see as breakpoints; at slow_cold the first bit edge stopped
  with "Timestep too small" (every integration method tried). The same staircase as a PWL
  source ran through (10 codes, slow_cold). Fix: pulse sources, which set breakpoints at every
  corner and need no generated file.
- **Settling after a code step.** After a step Iout rings for about 0.5 us (the switch gate's
  charge, the conveyor's loop) and then settles with a time constant of about 16 us (typical)
  and 19 us (fast_hot); a 60 us plateau left 0.03 to 0.08 LSB of drift over its last 40 us at
  fast_hot. 150 us leaves under 0.003 LSB over the last 20 us (typical 0.0027, fast_hot 0.0022,
  nominal 10 uA).
- **Integration settings.** Backward Euler without truncation-error control stopped at fast_hot
  at a rising bit (3.97 ms and at the first edge with 5 us ramps); the trapezoidal rule without it
  rang from point to point (1.3 to 2 LSB over a plateau's last 20 us); with its truncation-error
  control on (trtol 7 to 300) Gear stopped at other edges or took 2 to 3 times as long. Second-
  order Gear with trtol 1000 ran through every nominal run at 10 uA; with reltol 1e-4 it still
  stopped at some edges at 0.2 and 20 uA. With reltol 1e-3 the figures agree with reltol 1e-4 to
  within 3e-5 LSB (typical, 10 uA: INL 0.03640 against 0.03638, DNL 0.06157 against 0.06157) and
  4e-4 LSB (fast_hot, 0.2 uA, mismatch sample 1, run with trtol 100: INL 1.2837 against 1.2835,
  DNL 1.5961 against 1.5964).
- **Not solved: some edges still stop the transient** ("Timestep too small", reported at the
  regulator's PNP or at xo), at slow_cold at 0.2 uA (position 51 to 52, every sample) and at
  20 uA (position 3 to 4), with settings that pass elsewhere; which edge fails moves with the
  settings. A run that stops has no figure, and its row fails or stays listed in
  signoff/pending; no sample is dropped.
- Cost: about 1.5 CPU minutes a run at 10 uA (typical, slow_cold and fast_hot alike), against
  70 s to over 13 minutes for the DC sweep.

The sweep's figures with the merged conveyor (nominal, 10 uA): INL 0.036 / DNL 0.062 LSB at
typical; INL 0.258 / DNL 0.423 at fast_hot; (slow_cold with 3 mismatch samples: INL 0.16 to
0.29, DNL 0.15 to 0.28; fast_hot with 2: INL 0.27 to 0.33, DNL 0.34 to 0.38; fast_hot at 20 uA
with 2: DNL 0.58 to 0.67 LSB).

## Bit driver

### Sizes: detail from the netlist

The netlist keeps one short line of reason beside each device; the figures behind them are
these (moved from the comments).

- **XP2, XP3** (8u/0.13u, well at vg, no body effect): at vg = 0.25 V, 85 C, fast, 2u left s
  0.27 mV below vg; 8u leaves < 0.1 mV.
- **XN2, XN3** (0.15u/40u): the off leakage at 85 C stays far below the pull-up's subthreshold on
  current; while b crosses the switching point, the current (the crowbar drawn from the vg rail,
  tens of nA) stays below what the regulator's output supplies. It discharges a switch gate
  (about 0.8 pF) in about 2 us.

## DNL at the corners with mismatch (third round)

CI's whole run at commit 8f734de (6.4u/12.8u unit with the gate drive) put 88 of the 90 dnl
samples within 0.75 LSB and two past it: slow_cold sample 23, 0.898 LSB, and fast_hot sample 5,
0.807 LSB, both at the major carry (127 to 128). Means over 30 samples: 0.20 (typical), 0.30
(slow_cold), 0.43 LSB (fast_hot).
- slow_cold sample 23 is the ladder's mismatch: its MSB weight reads 127.58 LSB (0.33 % low)
  while the lower bits sit within 0.1 LSB of theirs. The mismatch model put the 90th percentile
  of the worst of 30 at slow_cold at 0.72 LSB against the 0.75 limit (doc/notes-ladderpoint.md):
  the unit sits on the bound, and this run drew a worse set than the 90th percentile.
- fast_hot carries a systematic 0.42 LSB (nominal, `signoff sim ... dc --corner fast_hot
  --samples 0` at bd2bd8e: bit weights 2^j - 0.06 LSB up to the MSB's +0.26). The on switch of
  each leg passes its gate's tunnelling current (about 2 nA at 85 C) into the line it is on,
  whatever the bit's weight. A study with a dummy unit per switch, gated alike and tied to the
  other line (so that each line gets one leg's gate current whatever the code), lowered the
  nominal DNL to 0.32 and INL from 0.26 to 0.19 LSB (worktree on 8f734de, `--out
  build/signoff/tc1`, not committed). The rest is the gate current of the other units (fourth
  round, "Gate current at fast_hot, traced"). The dummies are no fix: they would hang about 5 pF more from vg's swing onto the
  lines at 1 MHz. A unit with less gate area has a higher vg and more tunnelling (the 5.76u
  unit: 0.52 LSB nominal, 0.786 worst of 30).
The row stands in signoff/pending with these figures; the attempts at it are in the fourth
round and doc/attempts.md.

## ratio bench at fast_hot (third round)

With the gate drive the ratio bench's operating point at Iin = 0.356 uA, fast_hot, needs
ngspice's transient fallback after gmin and source stepping fail (CI's whole run at 8f734de,
run.log of ratio/fast_hot); the post refuses such a point, so gain_flatness has no figure at
fast_hot. A staircase of Iin in time (20 us ramps, 4 ms plateaus, as the dc bench) stopped with
"Timestep too small" at its first step at typical and fast_hot, with reltol 1e-4 or 1e-3 and
with or without truncation-error control (worktree on 8f734de, `--out build/signoff/rt_C`, not
committed). Mended in the fourth round ("ratio bench: one dc sweep").

## Crossings (third round)

`make crossings` (doc/runs/crossings.txt, at 66ec245): func, stab, driver_leak and sine at
twelve crossings of the ranges (slow and cold at 1.32 V; fast and hot at 1.08 V; slow and hot at
both supplies; fast and cold at both supplies; typical transistors at -40 and 85 C at both
supplies; slow transistors with fast passives, cold; fast transistors with slow passives, hot).
thd holds at all twelve (worst -52.36 dBc, fast and hot at 1.08 V; section "Gate drive's share
over temperature"). Every block works at eleven of them: function (10 uA) at most 0.76 LSB,
pm_conveyor at least 65.4 deg, pm_regulator at least 66.3 deg, the on gap at most 0.017 mV;
function_range is missed at 0.2 uA at each, as at the sign-off corners. At fast transistors,
85 C and 1.08 V the regulator leaves regulation at 20 uA: its loop gain is 0.80 at 0.1 Hz (no
crossover to judge) and func reads 1.02 LSB there. vg would have to rise past what the
regulator's follower reaches with the ladder's gate tunnelling current at 85 C (the same wall
that the ladder's bound meets, doc/notes-ladderpoint.md). Listed in signoff/pending; not mended.

## Bench posts without the fallback check (third round)

Only the dc post refused an operating point that ngspice had solved by its transient fallback;
the ratio, sine, ac, stab, idd and ladder posts read such points as good (cause: the check was
written for the dc sweep alone). Fix: every post of a bench that solves an operating point
refuses one (commit 3ef3005). It is what left gain_flatness without a figure at fast_hot until
the ratio bench became one dc sweep (fourth round).

## ratio bench: one dc sweep (fourth round)

Cause of the missing fast_hot figure: each of the bench's 18 points was a fresh operating point
(`op` after `alter`), and at 0.356 uA, fast_hot, Newton, gmin and source stepping all failed from
scratch. Fix: one `dc` sweep of a point index from 20 uA down to 0.2 uA, the current set by a
table (`pwl`) of the index, so that each point starts from the last point's solution; the
fixture's own source is set to 0 A and the swept source sits beside it with the same sense. The
record and the post are unchanged. `signoff sim signoff/hacladderweight.toml ratio --corner C
--samples 0` with this deck (commit 6eef17f): gain_flatness 1.01 % (typ), 1.37 % (slow_cold),
0.96 % (fast_hot), no point by the transient fallback; typ and slow_cold read as before (1.01
and 1.37 % in CI's whole run at 8f734de). A first version named the vector of the swept
current `iin` before reading `v(iin)`, so vin_err_mv read 140 mV; the node's potential is now
read first.

## Gate current at fast_hot, traced (fourth round)

The ladder alone at fast_hot, nominal (`signoff sim signoff/hlw_ladder.toml ladder --corner
fast_hot --samples 0`, commit 4b22441, extracted ladder): INL 0.283, DNL 0.464 LSB, Iout + Ioutb
0.307 % above Iin. The same deck run by hand on copies of the kit's model files with one PSP
switch turned off (study only, nothing committed): gate current off (swigate = 0) gives INL
0.017 and DNL 0.034 LSB and a sum error of 0.0001 %; junction currents off (swjuncap = 0) or
GIDL off (swgidl = 0) change nothing. So the whole systematic error at fast_hot is the units'
gate tunnelling: 30.7 nA over the 26 conducting units, about 1.2 nA an 82 um^2 unit at vg =
0.73 V, 85 C, and next to none from an off switch. A linear model of it (the mismatch model's
ladder with 0.9 nA entering each conducting unit's channel, half at each end; study script, not
committed) gives DNL 0.39 and INL 0.26 LSB, and 0.32 LSB
with the switch dummies of the third round (simulated 0.32). Every leg receives about the same
current whatever its weight, so the error is a count of the bits that are on, and the major
carry (one bit against seven) takes the most. Levers: less gate area in the low legs (their
mismatch hardly counts), lower vg (the kit's oxide tunnels about twice as much per 0.1 V), or
more current per unit of gate area (Iin is the specification's).

## Tapered ladder (tried, not kept; fourth round)

Change: every device of the ladder one base device, 3.6u/6.4u; in sections 0 to 2 (legs of 128,
64 and 32 LSB) each element a 2x2 group of it (two strings of two in series: the base's W/L,
four times its area, 92 um^2), in sections 3 to 7 and the termination single base devices
(23 um^2). A group and a single then differ only in the stack, not in the geometry of any device:
single 3.2u/6.4u devices beside 6.4u/12.8u units (study) read DNL 3.0 (typ), 6.3 (slow_cold) and
1.6 LSB (fast_hot), nominal, from the kit's geometry terms. W = 3.6u rather than 3.2u puts vg
where the 6.4u/12.8u unit had it (0.851 V at slow_cold, 20 uA, against 0.851). Record:
doc/attempts/taper.patch (netlist, layout script, planted fault).
- Ladder alone, nominal (the ladder bench run by hand on the schematic, study copies of
  4b22441's run folders): DNL 0.045 / 0.032 / 0.229 LSB at typ / slow_cold / fast_hot (was
  0.061 / 0.176 / 0.464), INL 0.023 / 0.016 / 0.115 (was 0.036 / 0.088 / 0.283). The slow_cold
  gain is not explained.
- Mismatch model (fixed for groups, below): 90th percentile of the worst of 30 at slow_cold INL
  0.61, DNL 0.73 LSB (the 6.4u/12.8u unit: 0.57, 0.72).
- Drawn (branch ladder-layout at 4439cea): 4 x 20 array of 70 devices and 10 dummies, 165.00 x
  25.90 um, 4273.5 um^2 (6035.4 before), DRC clean, LVS match, LU.b worst 11.20 um, the planted
  switch-row fault caught by LVS (`signoff run signoff/hlw_ladder.toml --only drc,lvs,pex`).
- Whole cell, gate drive as it is (Ca 6.3 pF), `signoff sim ... BENCH --corner C --samples 0` on
  the taper branch: with the schematic ladder (commit f91fd65 and a copy of the configuration
  without the ladder's layout key, not committed) sine at typ amplitude 0.86 / 3.02 / 5.15
  LSB at codes 32 / 128 / 255 (was 1.01 / 3.01 / 9.29), THD -53.6 dBc (was -59.6), ac 5.26 MHz typ; with the
  drawn ladder extracted (commit 20a52c9) ac 5.21 MHz typ, **3.97 MHz slow_cold**, 6.03 MHz fast_hot (was 7.93 and
  5.88 at its worst corner).
- Gate drive retuned (schematic ladder, typical): Ca 5.0 / 7.6 / 9.0 pF give bandwidth 4.53 /
  5.84 / 6.30 MHz and, at 7.6 and 9.0 pF, THD -44.5 and -39.7 dBc (amplitude 2.70 and 2.17
  LSB). The drive that puts code 200's distortion at its null leaves code 255 without the
  over-drive that carried the bandwidth row before; more drive loses THD first. Two milder
  forms, at Ca 6.3 pF: groups in sections 0 to 4 and single devices below, 5.98 MHz typ and
  4.27 MHz slow_cold; base 3.4u/6.0u (groups of 81.6 um^2, as the unit now), 4.39 MHz slow_cold,
  THD -54.5 dBc and amplitude 4.02 LSB typ. A group is slower than one unit of its area: each
  string adds a middle node with its own junction and overlap capacitance.
- The dc staircase stops with "Timestep too small" at 4.8626 ms, the first edge of bit 5 (the
  last grouped section's switches), at fast_hot and slow_cold, schematic and extracted, with
  Gear or trapezoidal integration, itl4 = 100, gmin = 1e-11 or rshunt = 1e12; not traced.
Not kept: the bandwidth row fails at slow_cold, and no drive found keeps both it and THD.

## MSB section in 2x2 groups (tried, not kept; fourth round)

Change: the four elements of section 0 (V, both switches, series) each a 2x2 group of the
6.4u/12.8u unit, four times its area, the rest as it is. The mismatch model (fixed for groups)
gives the 90th percentile of the worst of 30 DNL at 0.49 / 0.39 / 0.36 LSB at slow_cold / typ /
fast_hot (0.72 / 0.55 / 0.48 now), INL 0.49 / 0.58 / 0.69; the linear gate-current model 0.34
LSB at fast_hot (0.39 now). Whole cell with the schematic ladder (study copy of 4b22441, `ac
--corner C --samples 0`): bandwidth 2.77 MHz typ, 2.25 MHz slow_cold: the MSB section's four
times larger channel charge sits where n0 swings most. Not kept.

## Mismatch model: grouped switches to xb (fourth round)

- **A group's switch to xb read at the wrong levels.** The model took every device's levels from
  the network at code 255, where every switch group to xb is off and its inner nodes float (held
  at 0 by the solver's pin), so the group's lower device read the line's level over its whole
  length: its sigma came out 1.5 times too large and the 2x2 groups looked 10 to 15 % worse
  than single units of their area. Fix: a switch to xb takes its levels from code 0 (commit
  with the test `test_grouped_switches_to_xb_sit_at_their_conducting_levels`). The chosen ladder
  has no groups, so none of its figures move; the earlier scans with groups ("2x2 groups in the
  top section" above, the bound's scan) read groups about 10 % too poor.

## Verilog-A model and its agreement

The model (`model/hlw_cell.va`, compiled by `make model` with OpenVAF into
build/model/hlw_cell.osdi) has the transistor cell's pins and these equations:

    input pin   V(iin) = vin0 - rin i                          i: the current out of pin iin
    pole        i_f + (1 / (2 pi fp)) di_f/dt = i
    weight      G = sum_k w_k b_k                              b_k: bit k, a smooth step about vdd/2
    terms       F = 1 + a2 x + a3 x^2,  x = (i_f - inom) / inom
    outputs     Iout = i0o + G i_f F,   Ioutb = i0b + (gsum - G) i_f F

The command bench `model` (`hlw/model_bench.py`, row model_dc) simulates the transistor cell
(schematic blocks, the drawn ladder extracted with its capacitance) in the bench fixture, fits
the parameters (`hlw/model_fit.py`), writes the model card, then runs the compiled model in the
same fixture. The bench loads the model with `pre_osdi` in its own deck, so no other bench needs
the compiled file; `make check` and `make` build it first. Where each parameter comes from, all
at Iin = 10 uA unless said:

- **w0 .. w7, i0o**: a staircase in time through the single-bit codes, one bit moving a step (0,
  1, 3, 2, 6, 4, ..., 192, 128, then on to 255; 200 us a plateau, read at its end after a settle
  check). i0o = Iout(0), since at code 0 no bit steers Iin to iout; w_k = (Iout(2^k) - i0o) / (i F).
- **a2, a3, i0b, vin0, rin**: a dc sweep of Iin at code 255 from 15 down to 5 uA in 1 uA steps,
  each point from the last (as the ratio bench). (Iout - i0o) / i = g0 F(i) is a quadratic in x:
  a2 and a3. Ioutb = i0b + (gsum - G) i F is a line in i F: i0b is its value at no input. V(iin)
  against i, a line over the points at or below 10 uA, where the regulator holds the pin: vin0, rin.
- **gsum**: (Ioutb(0) - i0b) / (i F) from the staircase's code 0.
- **fp**: the ac bench's run (Iin to Iout, code 255): 1/|H|^2 = (1 + (f/fp)^2) / H0^2, a least-squares
  line in f^2 over the points from 1 kHz to the last one above the -3 dB edge.

The figure dc_err_lsb is the largest |Iout(model) - Iout(transistors)| over the 256 codes, the
transistors read from the dc bench's own Gray staircase (`benches/dc.sp` as it is), the model from
a dc sweep of the code; the LSB is Iin / 256 with Iin the fixture's ideal 10 uA (39.06 nA).
`signoff sim signoff/hacladderweight.toml model --corner C --samples 0` at commit d81e62f (runs
mdl_5, mdl_6, mdl_7), about 1.6 to 2 CPU minutes a corner:

| corner | dc_err_lsb (code) | Ioutb's | superposition of the bits | bw: transistors / model | w7, w0 (x 256) | a2, a3 | rin |
|---|---|---|---|---|---|---|---|
| typ | **0.0047** (245) | 0.0076 | 0.0032 | 7.93 / 8.76 MHz | 127.99, 0.994 | -2.2e-4, 1.7e-4 | 39 Ohm |
| slow_cold | **0.0025** (224) | 0.0046 | 0.0020 | 5.88 / 6.02 MHz | 127.90, 1.000 | -1.4e-5, 1.0e-5 | 5.7 Ohm |
| fast_hot | **0.0194** (255) | 0.033 | 0.023 | 8.88 / 10.08 MHz | 127.87, 0.949 | -2.5e-3, 1.1e-3 | 763 Ohm |

model_dc (limit 0.2 LSB) is met at every corner with the first form of the model. The error is
what the sum of the single-bit steps misses: the transistors' own Iout departs from that sum by
0.002 to 0.023 LSB ("superposition"), most at fast_hot (not traced further; the units' gate
tunnelling is largest there). The cards at each
corner are in `model/params_<corner>.sp` (`make model-params`).

What the model leaves out (no row holds them; they matter for records taken with the model):

- **The input clamp.** V(iin) against Iin at code 255 (sweep record): at typical 0.141 V up to
  10 uA, then 0.138, 0.130, 0.122, 0.114 and 0.106 V at 11 to 15 uA; at slow_cold it holds 0.142 V
  to 11 uA and falls to 0.136 V at 12 uA and 0.114 V at 15 uA; at fast_hot it already sags below 10 uA (0.139 V at 5 uA, 0.135 V
  at 10 uA, 0.099 V at 15 uA). The clamp thus acts from about 10 uA, not from 15 uA. The model's
  pin is the line of the regulated branch; the row does not see the pin (the source's 10 MOhm
  takes 0.1 nA per 1 mV).
- **The gate drive's peaking and the regulator's loop.** |Iout/Iin| at code 255 rises to 1.062
  at 1.9 MHz at typical (1.008 at slow_cold, 1.097 at fast_hot); at 1 MHz the transistors give
  1.028 against the model's 0.989 at typical. Below 100 kHz the regulator's loop moves the gain
  by up to 0.5 % (a dip near 50 kHz), and at 1 kHz the small-signal gain is 0.99406 against the
  dc sweep's slope of 0.99543. One pole fitted below the edge lies above the -3 dB frequency
  because the peaking lifts the band (8.76 against 7.93 MHz at typical).

### Failures met on the way (cause, fix)

- **Input steps in time stalled.** The first extraction record stepped Iin in time at code 255
  after the bit codes; at typical ngspice stopped on the step from 6 to 5 uA ("timestep too
  small" at a pnp of the regulator; run mdl_1, commit d041663). Fix: one dc sweep of Iin from 15
  down to 5 uA, each point from the last, as the ratio bench.
- **The pin's line over the whole sweep.** Fitted over 5 to 15 uA, the line took the clamp in:
  rin 3.35 kOhm and vin0 0.166 V, the model's pin 8.5 mV low at 10 uA, so the source's 10 MOhm
  took 0.85 nA more and Iout at code 255 read 0.022 LSB low (dc_err_lsb 0.032, run mdl_2). Fix:
  the line over the points at or below 10 uA (rin 39 Ohm; dc_err_lsb 0.0037, run mdl_3).
- **A seven-bit edge.** The staircase went from code 128 straight to 255: at typical Iout still
  moved 0.009 LSB in the last 20 us of a 150 us plateau (the settle check allows 0.01), and at
  slow_cold ngspice stopped on that edge ("timestep too small" at the line xo; run mdl_4). Fix:
  one bit a step, as the dc bench's Gray staircase (runs mdl_5 to mdl_7).

## Model records

Three records that are too long for CI's transistor runs, run on the Verilog-A model
(`model/hlw_cell.va`, compiled by `make model`) with the card of `model/params_typ.sp`. Until the
block runs at typical write that card, it is a placeholder of the model's own defaults (its first
line says so): the ideal cell, binary weights, no offsets, no second- or third-order terms, a
10 MHz pole and 100 Ohm at the input pin. The card's model is named hlw_model, as in the model
bench's generated cards; the decks instance that name and the posts refuse a card of another.
Every record's second line says which kind of card it ran on. The records were first run on the
placeholder (commit a219531: the records' floor and the combiner's quantisation, not the cell),
then on the extracted card of typical (`make two-tone model-linearity combiner` at commit
6949897, the committed doc/runs files). Each target takes seconds.

- **`make two-tone`** (benches/model_two_tone.sp, hlw.twotone; doc/runs/two_tone.txt). Code 200,
  10 uA, two equal tones at 0.95 and 1.05 MHz beside the fixture's source (both and every product
  to order 3 on a 50 kHz grid), tone amplitude 0.5 to 4 uA, 2.5 uA the headline (5 uA peak in all,
  as the sine bench). Coherent DFT of Iout over the last 20 us after a cubic-spline resampling;
  IM3 (worst of 2f1-f2, 2f2-f1), IM2 (worst of f2-f1, f1+f2) and H2 in dBc against the smaller
  tone, the input-referred IP3, and beside each the closed form of the card's a2, a3
  (`hlw.twotone.predicted`). Extracted card, 6949897: IM3 -101.8 dBc and IM2 -99.7 dBc at
  2.5 uA (closed form -101.9 and -99.7), IIP3 878 uA; the transistors' two_tone bench reads
  -70.7 and -62.5 dBc at typical (sht_17 at baa672d): the model's static terms are not the
  cell's 1 MHz distortion. Placeholder, a219531: IM3 -153.3 dBc and IM2 -171.4 dBc, the run's
  numerical floor (reltol 1e-7, fixed 2 ns step). With a trial card (a2 = 0.02,
  a3 = -0.01, not committed) the run read IM3 -66.82 dBc against -66.83 in closed form, IM2
  -52.24 against -52.25, and the same within 0.03 dB at every amplitude from 0.5 to 4 uA.
- **`make model-linearity`** (benches/model_linearity.sp, hlw.model_linearity;
  doc/runs/model_linearity.txt). A dc sweep of the code (0 .. 255) at Iin = 0.2, 1, 5, 10 and
  20 uA; end-point INL and DNL (hlw.linearity), Iout(255)/Iin and the sum error at each; and a dc
  sweep of the source from 0.2 to 20 uA in 0.1 uA steps at code 128 for Iout/Iin (peak-to-peak
  as % of its 10 uA value, the ratio bench's figure). Extracted card, 6949897: INL 0.038 and DNL
  0.065 LSB at every current (the card's weights), ratio_var_pct 0.29 % (the transistors: 1.01 %
  in CI's whole run). Placeholder, a219531: INL and DNL 0.0000 LSB, Iout/Iin at code 128
  0.499995 (the 10 MOhm beside the source takes 1e-5 of it).
- **`make combiner`** (benches/model_combiner.sp, hlw.combiner; doc/runs/combiner.txt). Four
  model cells, each with its own input (the fixture's source: 10 uA, 10 MOhm || 0.5 pF to
  0.14 V) holding a wanted tone (1 MHz, 1 uA, 30 degrees more a tap) and an interferer (1.25 MHz,
  3 uA x 1.0 / 0.95 / 1.05 / 0.9, 100 degrees more a tap), every Iout into one line and every
  Ioutb into the other of a shared differential load (1.25 kOhm || 4 pF to 0.6 V each: the
  fixture's load seen by four cells). A tap's signed weight is (Iout - Ioutb)/Iin = 2 G(c) - gsum,
  (c - 128)/128 ideal, so the code's MSB is the sign. `hlw.combiner search` takes the card's
  weight law and the deck's scenario, finds the continuous weights that null the interferer with
  the most wanted tone left (linear programs), then judges every code combination near that
  solution scaled by 0.5 to 1 and near a quarter-LSB grid on the plane of nulling weights, by
  |interferer|/|wanted| with at least half the continuous wanted tone kept. A reference run puts
  tap 1 alone at code 255 and the others at 128. Extracted card, 6949897: codes 134, 26, 101, 18;
  the interferer falls by 87.47 dB (predicted 87.27) and the wanted tone rises by 4.28 dB.
  Placeholder, a219531: codes 32, 37, 19, 69
  (weights -0.750, -0.711, -0.852, -0.461); the interferer falls by 80.74 dB against the
  reference and the wanted tone rises by 7.57 dB (the four taps add it), output SIR 78.8 dB from
  -9.5 dB at one tap's input; the search's linear prediction reads the same to 0.01 dB. With a
  second trial card (weight errors of 0.1 to 0.3 %, gsum 0.998, offsets of 2 and 3 nA, a2 =
  0.004, a3 = -0.003, rin 150 Ohm, a 7.9 MHz pole; not committed) the search chose other codes
  (47, 19, 26, 44) and the run reached 85.86 dB (predicted 85.76).

Plots: `make model-plots` at 6949897 wrote doc/plots/model_two_tone.png and
doc/plots/model_inl_dnl.png from the extracted card's records.

### What the records can't show (the model's limits)

- The model's weights do not depend on Iin, and F multiplies every code alike, so its end-point
  INL and DNL are the same at every input current by construction; the transistor cell's grow at
  0.2 uA (inl_range 1.67 LSB, dnl_range 3.12 LSB in CI's whole run at e830712). The record at 0.2 and
  1 uA shows the card's weights only. A weight error that depends on Iin (an offset current per
  bit, or weights taken at more than one current) would be a change to the model.
- F = 1 + a2 x + a3 x^2 is memoryless after the pole, so the model's IM2 and IM3 do not change
  with the tones' frequency; the cell's H2 comes from stored charge and grows with it. The
  two-tone record holds at the frequency at which the terms were taken.
- x runs from -0.98 at 0.2 uA to +1 at 20 uA, so Iout/Iin at code 128 over the range is the card's
  a2, a3 carried far outside the +/-0.5 of a 5 uA sine about 10 uA: the second trial card gave
  1.64 %.
- The model's iref is a resistance, so the four cells' shared bias of the later combiner is not
  modelled; each cell gets its own 10 uA.

### Failures met (cause, fix)

- **The code search missed a known null.** The first search looked only at the 7 codes nearest
  each tap's weight of the continuous optimum, scaled by 0.5 to 1; on a four-tap case built to
  be nulled exactly by known codes it left the interferer at 1e-4 of the wanted tone, and on the
  record's scenario it reached 66.2 dB. Cause: with four real weights and a complex null the
  nulling weights form a plane, and the codes that lie closest to it are anywhere on it, not near
  the point with the most wanted tone. Fix: the plane scan (a quarter-LSB grid on it, each point
  rounded to its nearest codes, some 10^5 combinations, about 8 s): the known case is nulled
  exactly and the record reaches 80.7 dB.
- **A search with no wanted-tone floor chose nothing.** With the floor at zero, all four codes
  at 128 (no wanted tone, no interferer) scored 0 and the ratio divided by zero. Fix: a
  combination must pass some wanted tone (more than 1e-9 of the continuous optimum).
- **IIP3 printed in amperes** under a microampere heading; fixed before the records were run.

## Planted faults

Four [[fault]] entries, each a patch that `signoff run` applies to a copy (its first lines say
that it is a deliberate test bug). CI's whole run at b14ebf6 caught all four (faults check: 3 of
3 in hacladderweight, 1 of 1 in hlw_ladder); the fourth's own figures are the single-bench runs
below:
- **switch_rows_swapped** (`signoff/hlw_ladder.toml`): the layout script gives every leg's
  switch to xo the gate line of the switch to xb; LVS catches it.
- **bias_branch_width** (`signoff/hacladderweight.toml`): in the bias block the lower device of
  the branch that feeds the PMOS diode drawn 20u wide in place of 2u, so that every bias line
  carries more current; row supply_current catches it (165.6 uA at typical against 140; the
  patch applied to a copy and `signoff sim ... idd --corner C --samples 0` at baa672d; 198.9 uA
  at fast_hot, no operating point at slow_cold). A first candidate, the gate drive's mirror at
  20u, gave 128.7 uA and would not have been caught.
- **model_bit_order** (`signoff/hacladderweight.toml`): the Verilog-A model's bit lines give b7
  the LSB's weight and b0 the MSB's; the extraction is untouched, so the card is right and the
  model alone is wrong. Row model_dc catches it: 127 LSB at typical (the patch applied to a copy,
  `make model`, `signoff sim ... model --corner typ --samples 0`).
- **driver_pullup_size** (`signoff/hacladderweight.toml`), the transistor slip that moves the
  model's figures: the bit driver's sb pull-up (XP3) written with the pull-down's size, w=0.15u
  l=40u. sb still rises to vg, but through megaohms, and the xb switches' gate tunnelling current
  holds it below vg while the xo switches' gates sit at vg. A leg's current then depends on the
  line that it is steered to, so the bits no longer add: the extracted weights move (w7 0.50018
  at typical), the model's input resistance with them (rin 763 Ohm at fast_hot), and the sum of
  the single-bit steps departs from the transistors' Iout (sup_err). Row model_dc catches it:
  0.402 LSB at typical, 2.593 at fast_hot, 0.102 at slow_cold, where the tunnelling current is
  least (the patch applied to a copy of 89be75a, `signoff sim ... model --corner C --samples 0
  --out build/signoff/fcm_2`, `fcm_3slow_cold`, `fcm_3fast_hot`).
- Tried and not taken as that fault:
  - bit 6's driver fed from bit 7's switch line in place of vg (a wrong net name in hlw_core).
    With bit 6 alone on, its leg has no gate drive at all, and the model bench's extraction run
    stopped at typical and slow_cold ("timestep too small"): a crash, which catches nothing.
  - conveyor B fed from conveyor A's bias line (ita for itb in hlw_core, a copy-and-paste
    slip). In an M-2M ladder with both lines at one potential the bits add exactly whatever a
    switch's strength, so a circuit slip moves model_dc only through the lines' potentials or
    through a difference between a leg's two switches. The conveyors' bias follows their own line
    current, and model_dc read 0.0061 LSB at typical (the patch applied to a copy, `signoff sim
    ... model --corner typ --samples 0` at c87f904), not caught.
  - the sb pull-up's source and well on vdd in place of vg (sb at 1.2 V where s is at vg): the
    model bench's extraction run stopped at typical ("timestep too small" at 2.83 ms, in the
    bandgap's PNP; the patch applied to a copy of 89be75a, `--out build/signoff/fcm_1`).

## Datasheet benches (compliance, settle, two_tone)

Benches outside CI's rows for the datasheet's figures (doc/runs/datasheet_figures.txt holds every
figure with its command; runs at baa672d). Failures met (cause, fix):
- **The compliance deck read a current as the pin's potential.** The deck made a vector named
  `iout`, which hid the node iout, so the "pin potential" was the current. Fix: the potential is
  read before the vector is made, and the post checks it against the load's drop.
- **The settle post's first window ran into the next step's edge.** Fix: each step's window holds
  its whole edge and ends before the next.
- **The first planted circuit fault was not caught.** The gate drive's mirror at 20u for 2u gave
  128.7 uA at typical, within supply_current's 140. Fix: the slip moved to the bias block's
  feeding branch (165.6 uA; design notes, "Planted faults").
- **idd at slow_cold, 5 uA, has no figure.** ngspice's transient operating point failed (run
  sht_19); not tried again, so that point is not measured.

## First section's gate line (tried, not kept; attempt 4 at the amplitude row)

The change, its figures and runs are in doc/attempts.md (amplitude, "Attempt 4"); the patch is
doc/attempts/sectioned_gate.patch. Failures met (cause, fix):
- **The thd row fell from -59.7 to -40.0 dBc** (schematic ladder, typical; -38.2 slow_cold,
  -43.1 fast_hot) while amplitude came to 1.54 LSB (worst of three corners 2.13). Cause: the
  code-200 null of the gate drive needs every gate on one line driven near 0.28 of n0; with V0
  and M0 apart, no drive of vg gives better than -51.6 dBc, and there code 255 is +18.7 LSB. Not
  fixed: the change is not taken. An NMOS from n0 to vx (a capacitance that falls as n0 rises)
  reached -51.3 dBc at typical with 8u/8u but -43.4 at slow_cold.
- **Every gate group but V0 with M0 moves a DC split.** A second line for the MSB switch pair, V0
  or M0 alone, the second section or the deep sections needs its gate within 0.1 to 2 mV of vg
  (0.09 to 0.32 LSB of DNL per mV, 0.16 per 10 mV for sections 6 and 7), which the units' gate
  current does not allow through a resistor that would let the line ride apart at 1 MHz. Fix:
  only V0 and M0 (both from n0) take their own line, whose offset leaves every split at 10 uA.
- **A study read the ladder with the new port and left it floating** (measurement slip): with
  ip/hlw_ladder.sp already carrying vga, the AC study's decks left vga undriven and read code
  128 near -10 LSB in every case. Fix: the study reads vga as vg unless a case drives it
  (doc/attempts/ladder_ac_study.py).

## Regulator on thin oxide only (fifth round; not kept)

**Not kept.** This cut was merged at 6bf9f2c and taken out again: CI's whole run at d34eaee
(`.ci/run` on a clean clone) stopped 9 of the dc bench's 90 mismatch runs at 10 uA with
"timestep too small" (in the bandgap's PNP XQ1, typical sample 21 and others) and 6 of its 16
runs at the range's ends (at line xo), so rows inl and dnl had no figure; the nominal dc runs of
this cut (reglv2_11, reglv2_12) had converged, and no run with mismatch samples had been made
before the merge. The product's regulator is the second cut again; this cut's netlist is kept as
doc/attempts/regulator_thin.patch. Its crossings (`make crossings` at 6bf9f2c) are in that
commit's doc/runs/crossings.txt, not in the current one.

The input node regulator's 43 sg13_hv devices are gone (commits 964ab2e, 01ce875; the input
node regulator's notes, "Third cut: thin oxide only", hold the figures and runs). At 85 C a thin
NMOS is never off at rest (8 nA at VGS = 0 for 1u/1u, 0.43 nA for 0.3u/40u, no stack effect at
long L), so every device that rests off is a PMOS near vdd, and nothing of the start-up helper
touches the integrator's node: the helper adds to the error amplifier's tail instead. A DC path
from vc into vg supplies the gates' tunnelling current, so vc no longer runs into its ceiling at
fast transistors, 85 C, 1.08 V, 20 uA: the loop holds there (pm_regulator 88.6 deg, run
reglv_2). Failures met (cause, fix): NMOS copies of the helper's excess leaked 7.3 nA into a
9.4 nA tail (excess taken on PMOS); uncascoded thin copies gain 14 % over 0.9 V of VDS, n0 up
to 6.5 mV off vin (cascodes from a common bias); cascodes biased from vc latched the amplifier
off at slow_cold (fixed bias vcb); the boost stopped at the cascodes (the excess lifts vcb);
an 8u/8u thin pair on n0 cost 0.05 % of the 1 MHz gain (4u/4u). Not mended: the start-up at
20 uA is slower than before (func 1.74 LSB at code 255 at ff, 85 C, 1.08 V, run reglv_33).

Start-up of the thin-oxide regulator at 85 C (fifth round, second session; the input node
regulator's notes, "Start-up at 85 C and the code-255 plateau"). Failures met (cause, fix):
- **The helper hands over with vc high.** Its boost pair holds vg near vc, but the follower and
  the DC path keep vg 0.03 to 0.21 V above vc at rest, so after the hand-over vc must fall by
  up to that much at the error amplifier's slow rate, with n0 up to 17 mV off vin inside the
  dead zone. Tried: an offset in the pair (vg = vc + nUT ln 8) and a smaller DC path; the
  hand-over gets nearer, but a fixed offset cannot follow the gates' tunnelling, which sets the
  rest offset at 85 C: it helped 20 uA and cost fast_hot 10 uA (1.07 LSB, from 0.84). Not
  kept; the slow part left is the approach through the helper's proportional band.
- **More tail boost stalls at the cascodes.** Eight tail units with the cascodes' bias lifted
  as for four: the copies go to triode and vc ramps slower (2 mV/us). Not kept.
- **The func row at 85 C, 20 uA is not a start-up matter.** Held at vin, the cell reads 1.34 to
  1.38 LSB at code 255 after 500 us; the lines carry 0.53 % less than Iin at code 255 with
  either cut's regulator (block bench). The second cut's 1.02 and 1.08 came with n0 16 to 29 mV
  below vin (out of regulation at 1.08 V, still settling at 1.32 V).


## Gate drive's share over temperature (sixth round)

The change, its study and runs are in doc/attempts.md ("thd at the crossings"); the block's
notes say what it is now. Failure met (cause, fix):
- **THD at code 200 missed -50 dBc at six crossings** (make crossings at b5efa2a: -48.1 dBc at
  fast transistors, wcs passives, 85 C, 1.32 V; -48.5 and -48.6 at slow, 85 C; -49.5 and -49.6 at
  fast, -40 C; -49.6 at slow with bcs passives, -40 C). Cause: the gate drive put a fixed MIM
  share of n0's swing onto vg, and the share that nulls the ladder's code-200 H2 falls as the
  temperature rises (vg/n0 at the null 0.33 to 0.34 at -40 C, 0.24 to 0.25 at 85 C); the windows
  of Ca that met the row cold and hot did not overlap. Fix: the follower of n0 feeds an rsil /
  rppd divider to vdd whose ratio falls about 0.08 %/K, and an NMOS follower of its tap drives
  Ca (11.5 pF) against Cb (7.9 pF). make crossings at 66ec245: met at all twelve crossings,
  worst -52.36 dBc (fast, 85 C, 1.08 V).
- On the way: a divider that drove Ca directly (between followers of n0 and of vin) lagged and
  reached no null (best -48.7 dBc at typical), since the null needs vg's phase within about a
  degree as well as its share, so the tap is buffered; with rhigh for the divider's lower
  resistor the null's Ca moved 12 % between the wcs and bcs passives, so it is rppd; a divider
  four times larger on a supply-independent current lagged 2.6 deg at the tap and lost the deep
  nulls, so the divider's current still follows vdd (the null's Ca moves 3 to 4 % over the
  supply range).
- **make datasheet-figures ran no bench at first** (script slip): its job runner shifted the
  first argument away, so every `signoff sim` got no bench name and the record step found no
  post.log and stopped (the record was left as it was). Fix: the runner keeps the arguments
  (commit c10f992).
