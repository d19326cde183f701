# Gate drive of vg

Block: `ip/hlw_gatedrive.sp` (instance xgd in hlw_core), its 1 uA bias leg XPG in hlw_bias.
Schematic only; nothing is drawn. Figures and their runs (G, M numbers) are in the gate-drive
attempts record.

## What it is and why

With vg floating above the regulator's crossover, the gates ride at about 0.22 of n0's swing
(regulator notes, "Figures"), and the ladder's channels still take their charge from the
signal: without a drive, 6.36 LSB at code 255 and -38.0 dBc at code 200 (typical). An ideal
stand-in that drove vg at beta of n0's swing showed the code-255 error crossing zero near beta
0.26 and a sharp THD null at code 200 near 0.24, with codes 32 and 128 wanting other betas
(design review, second round, R1's lever). This block is that drive on transistors, with a
share that follows the temperature as the null does:

- **Follower** XF, a PMOS source follower of n0 (gate only on n0, no DC load on the input node;
  well tied to its source, so the gain is near 1). Its source current is the divider's: 10 to
  17 uA over the supply range.
- **Divider** XR1 (rsil, 13 kOhm, TC +3100 ppm/K) from fs to mid and XR2 (rppd, 34 kOhm, TC
  +170 ppm/K) from mid to vdd: mid takes R2/(R1 + R2) = 0.72 of fs's swing at 27 C, falling by
  about 0.08 %/K (0.77 at -40 C, 0.69 at 85 C, from the kit's coefficients). The divider also
  lifts mid's DC level to about 0.7 V, where an NMOS follower has room.
- **NMOS follower** XN of mid, 16 uA from four copies of the bias block's 1 uA, about 3 kOhm at
  fd (a fifth of Ca's 14 kOhm at 1 MHz), gain about 0.8 (bulk at vss).
- **Ca** (11.5 pF, fd to vg) and **Cb** (7.9 pF, vg to vss), 19.4 pF on vg as before.
- **The regulator is untouched.** Below about 1 kHz the regulator's 0.26 uS follower sets vg and
  Ca, Cb are only load on vg (19.4 pF beside the ladder's 6 to 45 pF). The drive's own loop (n0,
  followers, vg, ladder, n0) is positive feedback of |T| at most 0.27 from 2 kHz up (the
  regulator loop's records of stab at typ, slow_cold and fast_hot, 0.2 and 20 uA, commit 24e0622,
  read with hlw.loopgain), inside the stab bench's break at vgr (the capacitors are on the
  regulator's side of it).

Why the share must move: with a fixed MIM share (the block's first form, Ca 6.33 pF from a
follower of n0 against Cb 13.1 pF), the code-200 null needed Ca near 7.2 to 7.6 pF at -40 C and
5.2 to 5.8 pF at 85 C (vg/n0 at the null 0.33 to 0.34 cold, 0.24 to 0.25 hot, 0.28 at 27 C), and
no one Ca met -50 dBc at every crossing (design notes, "Gate drive's share over temperature";
the study in the attempts record).

Sizes: the divider's ratio and Ca were set from the study's sweeps over fifteen corners and
crossings: the ratio so that the null's Ca stays put over temperature, rppd rather than rhigh
for R2 so that the ratio falls a little (not rises) at the wcs resistor corner, and R1 + R2 so
that mid's 9.4 kOhm against XN's gate keeps the drive's phase (the null needs vg's phase within
about a degree, not only its share). Cost: about 32 uA of supply (idd 55.4 to 73.9 uA at
typical, limit 140; CI's whole runs at e830712 and d7d5626), 19.4 pF of MIM as before, about 1,500 um^2 of resistor.

## Design failures met (cause, fix)

1. **The first sketch over-drove code 255.** Ca 6.91 pF gave vg/n0 0.288, +11.8 LSB at code 255
   and 8.5 % of peaking at 2.1 MHz (G1, G2), against 0.237 for a null at 255. Cause: the
   sketch's ratio was set from a hand estimate of the ladder's gate coupling. Fix: a Ca sweep
   (attempts record); the code-255 null (4.1 pF) and the THD null (6.2 to 6.5 pF at typical)
   are not at one Ca, and Ca went to the THD null.
2. **Without Cb the drive did not reach the THD null.** Ca alone (2.1 or 3.1 pF) against the
   ladder's gate capacitance gave -41.4 and -40.7 dBc at code 200, with vg leading n0 by 5 to
   7 deg. Cause: vg's ratio then rests on the ladder's own (nonlinear, code- and
   current-dependent) gate capacitance. Fix: keep Cb (13.1 pF); at the same code-255 error the
   THD was 2 dB better with it, and only with it did a null appear.
3. **Amplitude cannot be met with one common drive.** Across the sweep codes 32 and 128 move
   from -1.6 / -3.5 LSB (Ca 4.1 pF) to -0.8 / -2.9 LSB (6.9 pF), while code 255 runs from +0.8
   to +11.8 LSB. Cause: the residue at codes 32 and 128 is the lag of the distributed rest of
   the ladder against the lumped leg, which a gate drive common to every unit does not touch
   (as the ideal stand-in showed). Not fixed; the amplitude row stays missed (worst 12.25 LSB,
   fast_hot, code 255; main 6.73).
4. **The THD null moves with the corner.** At 6.19 pF: -58.2 (typ), -50.2 (slow_cold), -51.9 dBc
   (fast_hot) (G3, G9, G11). The required ratio moves opposite to what the fixed MIM ratio does:
   the code-255 null sits at vg/n0 of about 0.30 at slow_cold and below 0.25 at fast_hot, while
   the drive gives 0.31 and 0.26. First fix: Ca 6.33 pF, which balanced the two ends (-51.3 and
   -51.2 dBc, G17, G18) with about 1.2 dB; at the crossings it missed (-48.1 dBc worst). Fix
   now: the divider's share falls with temperature (design notes, "Gate drive's share over
   temperature").
5. **Start-up at 0.2 uA slower: function_range 1.71 LSB against 1.22 on main** (G26, M1, code
   128). n0 creeps from 0.147 V at 50 us to 0.157 V at 99 us, and is still 9 to 10 mV above vin
   at the end of the code-128 plateau (main: 0.7 mV); through the source's 10 MOhm that is about
   0.5 LSB. Cause: after the start-up helper lets go, vg follows the integrator through the
   regulator's 0.26 uS follower, which now charges Ca + Cb + Cg (about 26 pF at 0.2 uA, against
   about 7 pF) with a time constant near 100 us instead of about 27 us, and the drive's positive
   feedback adds to the creep. Not fixed: the follower's conductance is bounded by its in-band
   cost (regulator notes, failure 14), and Ca and Cb cannot leave vg. The function row (10 uA)
   stays met (0.342 / 0.148 / 0.611 LSB, typ / slow_cold / fast_hot); at fast_hot it was 0.528
   on main.
6. **Phase margins fall** (pm_reg 88.4 to 85.4 deg at typ 0.2 uA and 83.9 to 79.3 at typ 20 uA
   against main, M9, M10; 67.4 at slow_cold 20 uA, G30, against 78.2 at bd2853e in the
   regulator notes; main itself was not run at that corner). Cause: the 19.4 pF on vg
   lowers the vg pole of the regulator's follower towards its crossover. Within the row (>= 55);
   no fix needed. pm_conv rose at typ 20 uA (66.8 to 70.7 deg): vg moves less at the lines'
   frequencies.

## Open

- Amplitude row (failure 3): needs a correction that is not common to every unit, or a ladder
  with less stored charge (the ladder's bound in the architecture).
- Start-up at 0.2 uA (failure 5), and the THD margin under mismatch (not run).
- At fast transistors and 85 C the code-200 THD has a floor near -52.5 dBc at its best share
  (H2 and H3 both near -56 dBc), with the fixed share as with the divider; the drive's phase
  and XN's current did not move it (study, attempts record).

## Sizes: detail from the netlist

The netlist keeps one short line of reason beside each device; the figures behind them are
these.

- **Block**: below about 1 kHz Ca and Cb are only load on vg; the drive's own loop (n0,
  followers, vg, ladder, n0) lies inside the regulator's loop break at vgr.
- **XGN, XGK1..XGK4** (2u/8u diode, four 8u/8u copies): 16 uA into XN; the drive current into Ca
  is a few uA peak at 1 MHz. fd sits near 0.37 V at typical (the idd bench's operating
  point at 24e0622), so the copies stay saturated.
- **XF** (40u/0.5u, four 10 um fingers): gate only on n0; no body effect. Its source current is
  the divider's (vdd - fs)/(R1 + R2), so it follows the supply: the null's Ca falls 3 to 4 %
  from 1.08 to 1.32 V (study).
- **XR1** (rsil 0.5u/947u, 13 kOhm) and **XR2** (rppd 1u/129u, 34 kOhm): ratio 0.72 at 27 C; the
  ratio's TC sets how far the share falls from -40 to 85 C (with rhigh for R2, ratio 0.78, the
  null's Ca still rose by about 4 % per 100 K and fell 6 % at the wcs passives). The Thevenin
  9.4 kOhm at mid with XN's gate puts the mid pole far above 1 MHz; four times the resistance
  (a vdd-independent current) lagged mid by 2.6 deg and lost the deep nulls (study).
- **XN** (10u/0.5u, two fingers): 16 uA; about 3 kOhm at fd, a fifth of Ca's 14 kOhm at
  1 MHz. More current (24 uA) or width did not move the hot floor.
- **XCA** (Ca, 11.5 pF): the code-200 H2 null lies at 11.1 to 12.0 pF over the fifteen corners
  of the study (rppd divider); 11.5 pF puts each within its -50 dBc window.
- **XCB1, XCB2** (Cb, 7.9 pF): Ca + Cb stays 19.4 pF, so the regulator's load on vg and the
  start-up at 0.2 uA are as with the first form.
