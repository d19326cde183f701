# Conveyor (hlw_conveyor): second cut

The first cut held the line only up to its loop crossover (60 to 330 kHz); at 1 MHz the line saw
the cascode's 1/gm (2.9 kOhm at 10 uA) and swung 30 mVpp at code 200 (review 2). This cut holds
it to 141 Ohm at 1 MHz at 10 uA, full line (typical). Every figure below is a schematic
simulation; each names its deck or command. Ports and the ga/gc loop break are unchanged, so
hlw_core and the benches are unchanged.

## What the block is now

- XC, the output cascode (60u/0.5u), as before: the line current flows from out through XC into
  x and through no other device. The bleeder (I_B = 65 / 180 / 280 nA at Iin 0.2 / 10 / 20 uA)
  still sinks from x; its matched cancel current is now split in two equal copies of one
  geometry, one into out and one into a reference diode XR whose source is x.
- Sense of the cascode's own current: r - x is the Vgs of XR (W/L 1) at I_B/2, a device of XC's
  kind at a known current density with its source at x. XS (gate gc) and XQ (gate r) share a
  source and a tail I_T/2, so I(XS)/I(XQ) = (W/L ratios) x I(XC)/(I_B/2): the sense current
  follows XC's current (line + I_B/2) without a threshold in it. Nothing of this is in the
  signal path; XR's I_B/2 is returned by the split cancel (out gets back what XC carries of the
  bleeder, r gets the rest, and only their sum is set by the bleeder's copy).
- Fast stage: a PMOS pair (40u/0.5u, wells at vdd) compares x with vs and drives ga through an
  NMOS mirror (6u/1.5u). Its tail is 72 x the sense current (about 1.15 x the line current) plus
  a floor of I_T/12 from the bias master. The PI zero: C_c = 0.26 pF from ga to a diode XMZ fed
  with 1/9 of the tail, so the proportional gain gm_F/gm_Z (~4) is the same at every line
  current. 1.35 pF on the bias gates keeps the bias pole below the loop crossover.
- Slow stage: a large-area PMOS pair (two 40u x 8u in series a side, 640 um^2, W/L 2.5) with a
  self-cascoded NMOS mirror (16u/4u over 8 x 6u/10u) integrates x - vx on 10 pF at vs, which is
  the fast pair's reference gate. At DC it sets x = vx + its own offset; the fast pair's offset
  (a few mV) only moves vs. Both inputs see 220 kOhm of rhigh, which hides the pair's ~2 pF of
  gate from the line above ~350 kHz.
- Supply current (conveyor_margin, vdd pin, typical): 1.2 to 1.4 uA at Iin 0.2 uA, 3.9 to
  16.5 uA at 10 uA, 6.6 to 34.6 uA at 20 uA (code 255 to 0; limit 40 uA at 20 uA). The whole
  cell's idd row: 42.4 uA at typical (28.4 uA with the first cut; limit 140).

## Hand figures first: what 150 Ohm asks, and the bound

At 10 uA and full line XC has gm_c = 290 uS (1/gm = 3.4 kOhm; 2.9 kOhm counting gmb); the line is
3.4 pF (ladder at code 255, vg floating) plus ~0.5 pF of the conveyor. 150 Ohm at 1 MHz needs
|Y| = gm_c |1 + A(1 MHz)| = 6.7 mS, i.e. |A(1 MHz)| ~ 22.

- An integrator amplifier (the first cut's kind): A = wA/s. Then 150 Ohm puts the loop's natural
  frequency at f0 = sqrt(Y f / (2 pi C_x)) = 14.6 MHz, and its damping needs a real conductance
  of 2 zeta w0 C_x = 500 uS at the line for zeta = 0.6; the cascode gives 290 to 345 uS, so
  zeta ~0.38 (~37 deg). A proportional part A_p in the amplifier adds gm_c A_p of real
  conductance: A_p >= 0.5 to 1 up to ~100 MHz closes it (a two-node hand model of the loop, scanned
  over gm, C_c, A_p, a Miller capacitor and the bias floor).
- A bias that follows Iin (the itail pin) instead of the line current: at line currents between
  Iin/64 and Iin/4 the amplifier is then too fast for the x pole gm_c/C_x. The hand model needed
  gm_F = 420 uS at 10 uA (14 uA in one device) for 57 deg and 167 Ohm, with a Miller capacitor
  across XC as lead. So the bias has to follow the line current (design review R13).
- With the bias following the line current, the model gives 65 deg and 137 Ohm for a tail about
  equal to the line current, C_c 0.8 pF and A_p = 2.
- The bound met in the kit: at 1 MHz the fast stage is not yet an integrator. Its output
  resistance (XF1 and XFM2, ~190 kOhm at 10 uA) and C_ga (~0.45 pF) put its pole near 2 MHz, so
  |A(1 MHz)| <= gm_F R_ga, the stage's intrinsic gain, 25 to 30 for sg13_lv at L 0.5 to 1.5 um
  (measured A = v(ga)/v(x) = 23 at 1 MHz, 126 deg; more tail current lowers R_ga as it raises
  gm_F, so the product stays). That bounds the line at Z >= 1/(gm_c (n + A)) ~ 120 to 140 Ohm at
  10 uA. A cascode would lift it tenfold, but ga must swing from 0.27 V (fast_hot, lowest code)
  to 0.71 V (slow_cold, 20 uA) while the pair's tail node sits at x + Vsg <= vdd - 0.15 V: there
  is no room for a cascode on either side of ga. Two more levers cost margin directly: a smaller
  C_c (0.22 pF: 151 Ohm and 6 deg less) and a longer mirror (8u/2u: 134 Ohm, 55.5 deg at
  fast_hot). Out's own swing (5 kOhm load) couples into gc through XC's Cgd: with out held at AC
  the line shows 142 instead of 158 Ohm.
- Reached: 141 Ohm typical, 105 slow_cold, 180 fast_hot (conveyor_margin, 10 uA, full line).
  The 150 Ohm target holds at typical and slow_cold, not at fast_hot.

## Figures of the block bench

`benches/conveyor_margin.sp` (one conveyor on line xb of the real ladder, the other line ideal,
vg floating at AC as in the cell; typical as committed, the other corners by the three lines the
header names), at commit 0b474b0. Records: doc/runs/conveyor_margin.txt.

| corner | worst PM (deg) | worst DC loop gain (dB) | Z at 1 MHz, 10 uA full line (Ohm) | x - vx (mV) |
|---|---|---|---|---|
| typ | 64.6 (20 uA, Iin) | 73.0 (20 uA, Iin/256) | 140.9 | -0.08 to +0.06 |
| slow_cold | 65.4 (10 uA, Iin) | 78.5 (20 uA, Iin/256) | 105.4 | -0.05 to +0.05 |
| fast_hot | 61.2 (20 uA, Iin) | 64.6 (20 uA, Iin/256) | 180.1 | -0.44 to +0.24 |

- Cases: Iin 0.2, 10, 20 uA x line Iin/256, Iin/16, Iin/4, Iin/2, Iin (15 a corner); the table
  per case is in the record.
- The DC loop gain misses 70 dB where the line current is smallest at 10 and 20 uA at fast_hot
  (69.5 and 64.6 dB): there the ladder's own line conductance (about 9 uS per 10 uA of Iin) and
  the bleeder cascode load x more than XC's gm, so x/gc is 0.2 to 0.3 at DC. The amplifier's own
  gain there is 78 dB and more. The first cut's folded cascode had about 100 dB and the full
  bleeder through XC, and met 78 dB in every case.
- x - vx is common to both conveyors (it changes by 0.02 mV over the codes at one Iin), so the
  two lines stay together; the offset between them is below.
- Iout - line current (bleeder residue): 0.04 to 0.06 nA at 0.2 uA, up to 0.9 nA at fast_hot
  20 uA (0.01 LSB).

Offset between two conveyors, `benches/conveyor_offset.sp` (30 pairs in one operating point,
kit mismatch sections, seed 1, Iin 10 uA, code 128 lines), at commit 0b474b0; records in
doc/runs/conveyor_offset.txt:

| corner | sigma(x - vx), one conveyor (mV) | sigma_delta (mV) |
|---|---|---|
| typ | 0.160 | 0.251 |
| slow_cold | 0.164 | 0.257 |
| fast_hot | 0.153 | 0.240 |

With mismatch on one group of devices at a time (typical): the slow pair alone gives 0.107 mV a
conveyor, the self-cascode's upper devices 0.05 mV (at 8u/2u), the fast stage 0.002 mV.

Line-current steps, `benches/conveyor_step.sp` (an ideal line stepped Iin/2 -> Iin/256 -> Iin ->
Iin/256 in 10 ns, 111 kOhm and 3.4 pF to ground; Iin 0.2, 10, 20 uA at the three corners; record
doc/runs/conveyor_step.txt): the bias follows a falling line current (the case where it lags,
through 1.35 pF and its own diode current) and the loop stays stable while it does; 5 us after
every step Iout - pin current is within 0.01 LSB of where it is 40 us later, and every value
read is within 0.09 LSB of Iin. At fast_hot, 20 uA, x moves by -32 / +13 mV during the 10 ns
steps, rings at about 14 MHz for 0.2 us, then has a slow tail of up to 2.4 mV (one overshoot
and one undershoot, the slow path and the bias settling) that is gone within about 10 us; it is
back at its DC value (within 0.001 mV) 40 us after the step.

## Figures of the whole cell

`signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0 [--at iin=...]` at commit
0b474b0; first cut (the review's figures, commit 56cf826 / b669ee4) beside them.

| figure | this cut | first cut |
|---|---|---|
| pm_conv_deg, typ, 0.2 / 20 uA | 80.3 / 67.1 | 78.7 / 58.8 |
| pm_conv_deg, slow_cold, 0.2 / 20 uA | 72.6 / 67.4 | 81.2 / 65.5 |
| pm_conv_deg, fast_hot, 0.2 / 20 uA | 67.5 / 64.2 | 76.1 / 55.5 |
| pm_reg_deg, typ / slow_cold / fast_hot, 20 uA | 93.7 / 75.1 / 106.8 | 90.1 / 85.8 / 104.4 |
| sine, typ: amp_err c32 / c128 / c255 (LSB) | -2.80 / -4.42 / -13.14 | -2.4 / -6.0 / -20.0 |
| sine, typ: thd_dbc (code 200) | -37.0 | -33.1 |
| ac, typ: bw_mhz (code 255) | 5.37 | 3.55 |
| func, typ: weight_err_lsb (10 / 0.2 / 20 uA) | 0.155 / 1.22 / 0.154 | 0.094 / 1.28 / 0.19 |
| func, slow_cold (10 / 0.2 / 20 uA) | 0.110 / 2.46 / 0.155 | 0.110 / 2.47 / 0.157 |
| func, fast_hot (10 / 0.2 / 20 uA) | 0.925 / 2.29 / 1.34 | 0.859 / 2.02 / 1.33 |
| idd, typ (uA) | 42.4 | 28.4 |

- The review measured -13.5 / -5.0 / -3.5 LSB with the lines held by ideal sources: the
  conveyors' part of the 1 MHz error is gone (their ~6.5 LSB at code 255); what remains is the
  ladder's charge and the regulator acting in band.
- Line swing in the sine bench (the sine deck of the run above with v(xo), v(xb) and v(iin)
  written, typical, 5 uA peak at 1 MHz): code 200, xo 1.49 mVpp and xb 2.59 mVpp (first cut:
  30 mVpp); code 255, xo 1.49 mVpp, xb 17 mVpp (xb carries Iin/256 there).
- The regulator's margin moves with the conveyors' slow loop at 20 uA (slow_cold 85.8 -> 75.1
  deg), since the present regulator crosses over near 40 kHz; the redesigned regulator
  (<= 1 kHz) will sit far below both.
- The fast_hot function row (0.925 LSB, limit 1) is the code-255 plateau still settling from the
  many-bit step (-5.4 LSB 2 us after the step, -0.90 LSB at its end); that is the vg rail's
  recovery (design notes, whole cell), 0.07 LSB later than with the first cut.
- function_range at 0.2 uA stays missed at all three corners, as with the first cut (it is the
  ladder's linearity at 0.2 uA).

## Design failures met (cause, fix)

1. **A bias that follows Iin cannot hold the middle codes.** With the tail from itail and a
   Miller capacitor across XC as lead, the hand model kept 57 deg only with 14 uA in the input
   device at 10 uA, and the worst case sat at line currents Iin/64 to Iin/4. Cause: the x pole
   follows the line current, the amplifier followed Iin. Fix: the bias follows XC's own current.
2. **An NMOS common-source fast stage with its source held by a flipped follower** (study
   versions 1 to 3: the x replica for the sense was the fast device's own Vgs). Its input sits at
   its source plus Vgs(bias), so every code step moved x by up to 0.19 V until the slow loop
   caught up; the follower's sink had to span 0.3 to 9 uA and went to triode at 0.2 uA (x 11 mV
   low); at fast_hot the loop latched with gc at 1.1 V (the slow loop railed, the follower's
   reference device off, the bias feeding itself); and the source node sat at 0.07 V at
   slow_cold. Fix: a PMOS pair as fast stage and a separate sense (XR, XS, XQ).
3. **No start-up from gc = 0** (study version 4: the sense gives no bias when XC carries
   nothing, so the loop had a stable off state at 10 uA, code 255). Fix: a floor into the fast
   tail from the bias master (XPFL).
4. **Fast-pair offset beyond the trim range** (versions 5 and 6: an auxiliary pair on the fast
   stage's mirror took the slow loop's output). XF1 ran at 0.09 V of Vsd at high current (ga
   near its tail node), so the fast offset reached ~24 mV; the auxiliary pair railed, x sat 3 to
   10 mV low and the DC loop gain fell to 15 to 20 dB. Fix: fast-pair wells at vdd (+0.08 V of
   Vsg, room for ga), and the slow integrator drives the fast pair's reference gate directly
   (vs), so any fast offset only moves vs and the slow stage's full gain counts at DC.
5. **The bias fed the signal back through an unbalanced auxiliary pair** (version 8): the tail
   follows gc, and an unbalanced pair turns tail changes into output current. The line
   impedance showed a notch at 1 MHz (65 Ohm there, 130 to 210 Ohm beside it) and a negative
   real part; with the bias frozen it was 433 Ohm. Fix: no auxiliary pair (item 4); with the
   bias frozen the line now shows 149 against 158 Ohm, so the bias ripple is a small effect.
6. **A cascoded fast mirror leaves the loop at fast_hot** (version 7): its output needs ga >=
   mf + 0.1 V, and gc is 0.25 to 0.27 V at fast_hot at the lowest codes. Fix: a plain mirror.
7. **Mirror leakage above the floor at fast_hot**: a W/L 10 NMOS mirror leaked ~120 nA at zero
   bias at 85 C, more than the 0.2 uA tail floor, and the loop latched off (gc 0.04 V) at
   0.2 uA. Fix: W/L 4 mirror (6u/1.5u).
8. **The block bench held vg by 1 uF**, which makes the ladder present 12 to 16 pF at the line
   instead of 3.4 pF (vg floating, as in the cell above the regulator's crossover); margins from
   it were 5 to 20 deg off. Fix: the bench floats vg at AC (DC servo only).
9. **The slow pair's wells at vdd** (for headroom) put its gate-to-well capacitance on x below
   ~350 kHz (through 220 kOhm): 48 to 51 deg at fast_hot, 0.2 uA, Iin/256. Fix: wells at the
   tail node again; headroom from a W/L 2.5 stack instead of W/L 10 (about 50 mV more Vsg).
10. **Offset 0.44 mV between two conveyors** (30 pairs, typical) with a 90 um^2 slow mirror at
    gm/I ~15: the mirror alone gave 0.29 mV a conveyor. Fix: 480 um^2 lower stack (W/L 0.075)
    under a 64 um^2 self-cascode device: 0.25 mV.
11. **DC loop gain 61 to 67 dB at fast_hot, 0.2 uA**: XP2 had 0.13 V of Vsd and the 5T mirror's
    output conductance limited the slow gain to ~80. Fix: self-cascode mirror and the W/L 2.5
    stacked pair: 71 to 78 dB there.
12. **Cancel split 4 % off**: a 4u-wide cancel diode with two 2u-wide copies (narrow-width
    effect) left 9 nA on Iout. Fix: the diode as two 2u stacks.
13. **Bench slips (not design failures)**: a vector of a meas is lost once a later analysis makes
    a new plot (values are kept as variables now); two `signoff sim` of one bench started at
    once empty each other's run folder (runs are sequential now).

## Open

- 150 Ohm at fast_hot (180 Ohm), and below ~120 Ohm anywhere, needs more gain in the fast stage
  than one uncascoded stage gives (see the bound); the ga swing leaves no room for a cascode.
- DC loop gain at the smallest line current at 10 and 20 uA, fast_hot: 69.5 and 64.6 dB
  against 70 (the line's own conductance, not the amplifier).
- Not run: the whole cell's sine and ac at slow_cold and fast_hot; the offset bench at 0.2 and
  20 uA; the step bench with the real ladder (the func runs are the whole-cell check).
- Area added: C_s 10 pF (82 x 82 um), C_b 1.35 pF, C_c 0.26 pF, two 220 kOhm rhigh, the 960 um^2
  of slow mirror; no layout yet.

## Sizes: detail from the netlist

The netlist keeps one short line of reason beside each device; the figures and alternatives
behind those lines are these (moved from the device comments).

- **XC** (60u/0.5u): weak inversion up to 20 uA (IC < 0.25), so Vdsat ~0.12 V fits the 0.16 V
  from x (0.34 V) to out (0.5 V), and gm/I is the highest.
- **XS** (1u/0.5u, W/L 2, XQ at 5x): I(XS)/I(XQ) ~0.2 at full line (10 uA), so the sense stays
  near linear; it is compressed 17 %.
- **XCB** (1.35 pF): the bias node's pole is its diode's gm over this capacitance; it stays below
  the loop crossover at every line current, as both scale with the current.
- **XPZ** (I_tail/9, A_p ~4): I_tail/4 (A_p ~2) had 7 deg less margin.
- **XPFL** (I_T/12): 0.09 to 0.5 uA; the mirror's leakage it stays above is the one at fast_hot.
- **XF1** (40u/0.5u): well at vdd: the body effect lifts tf ~0.08 V, which leaves room for ga up
  to 0.71 V at slow_cold.
- **XFM1** (6u/1.5u): the leakage is the zero-bias leakage at fast_hot; W/L 10 latched the loop
  off. Mirror pole ~100 MHz.
- **XFM2**: ga reaches ~0.1 V because gc is 0.27 V at fast_hot, lowest code; its gds and XF1's
  set the fast gain (~30) that bounds the 1 MHz impedance.
- **XMZ** (W/L 20): in weak inversion its gm follows its current as gm_F does, so A_p holds at
  every line current.
- **XCC** (0.26 pF): 0.30 pF gave 158 Ohm; 0.22 pF gave 6 deg less margin.
- **XP1A..XP2B** (two 40u x 8u in series a side): W/L 2.5 gives ~50 mV more Vsg than W/L 10,
  which keeps XP2 saturated at fast_hot (DC gain 61 -> 71 dB at 0.2 uA); well at the tail node,
  which bootstraps the gate capacitance.
- **XM1A** (16u/4u): the self-cascode holds the stack's drain as a cascode would; 64 um^2 so that
  its own mismatch stays small.
- **XM1B..XM1I** (8 x 6u/10u): moderate inversion, gm/I ~13 /V against ~27 at the pair; 90 um^2
  gave 0.29 mV per conveyor.
- **XM2A**: the worst DC loop gain with a plain stack was 63 dB (typical); the self-cascode
  raised it by ~7 dB.
- **XCS** (10 pF): slow-path unity gain 27 kHz at 0.2 uA to 95 kHz at 10 uA; the fast loop's
  lowest crossover (0.33 MHz) is at fast_hot, 0.2 uA, Iin/256.
- **XPBB** (I_T/32): the 8-unit stacks carry 65 / 180 / 280 nA at Iin 0.2 / 10 / 20 uA.
