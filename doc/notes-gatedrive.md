# Gate drive of vg

Block: `ip/hlw_gatedrive.sp` (instance xgd in hlw_core), its 1 uA bias leg XPG in hlw_bias.
Schematic only; nothing is drawn. Figures and their runs (G, M numbers) are in the gate-drive
attempts record.

## What it is and why

With vg floating above the regulator's crossover, the gates ride at about 0.22 of n0's swing
(regulator notes, "Figures"), and the ladder's channels still take their charge from the
signal: at main, 6.36 LSB at code 255 and -38.0 dBc at code 200 (typical). An ideal stand-in
that drove vg at beta of n0's swing showed the code-255 error crossing zero near beta 0.26 and a
sharp THD null at code 200 near 0.24, with codes 32 and 128 wanting other betas (design review,
second round, R1's lever). This block is that drive on transistors:

- **Follower** XF, a PMOS source follower of n0 (gate only on n0, no DC load on the input node;
  well tied to its source, so the gain is near 1) at 16 uA from eight 2 uA PMOS sources. Its
  output fs sits one VSG above n0, with about 3 kOhm of output resistance, a tenth of Ca's
  impedance at 1 MHz.
- **Ca** (6.33 pF, fs to vg) and **Cb** (13.1 pF, vg to vss): vg = (Ca a vfs + ladder's own
  coupling) / (Ca + Cb + Cg). Measured vg/n0 at 1 MHz: about 0.28 at typical, 0.31 slow_cold,
  0.26 fast_hot (code 255).
- **The regulator is untouched.** Below about 1 kHz the regulator's 0.26 uS follower sets vg and
  Ca, Cb are only load on vg (19.4 pF beside the ladder's 6 to 45 pF). The drive's own loop (n0,
  follower, vg, ladder, n0) is positive feedback of |T| at most 0.245, inside the stab bench's
  break at vgr (the capacitors are on the regulator's side of it).

Sizes: Ca was chosen from a sweep (4.1 to 8.3 pF) at the centre of the code-200 THD window over
the three corners; Cb keeps the ratio on the MIMs rather than on the ladder's nonlinear gate
charge. Cost: 18 uA of supply (idd 37.4 to 55.4 uA at typical, limit 140), about 12,900 um^2 of
MIM (Ca 4,212, Cb 8,712 um^2; the regulator already holds about 12,300 um^2), some 330 um^2 of
gate.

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
   the drive gives 0.31 and 0.26. Fix: Ca 6.33 pF, which balances the two ends (-51.3 and
   -51.2 dBc, G17, G18); the margin is about 1.2 dB, so mismatch and the crossings may take it.
   A stiffer drive (larger Ca and Cb) would fix vg/n0 at the MIM ratio and so follow the corner
   less, not more.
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
- Start-up at 0.2 uA (failure 5), and the THD margin at the corners (failure 4) under mismatch
  and at the crossings (not run).
- The follower's 16 uA were not reduced; a smaller current raises fs's output resistance, which
  moves the drive's phase and the null, and was not tried.

## Sizes: detail from the netlist

The netlist keeps one short line of reason beside each device; the figures behind them are
these (moved from the comments).

- **Block**: at signal frequencies vg rides at about 0.27 of n0's swing (the floating gate's own
  ratio is about 0.22). Below about 1 kHz Ca and Cb are only load on vg; the drive's own loop
  (n0, follower, vg, ladder, n0) lies inside the regulator's loop break at vgr.
- **XGP** (2u/8u): its copies stay saturated with fs up to about 0.8 V at vdd = 1.08 V.
- **XGS1..XGS8** (16 uA): the drive current into Ca is about 3.5 uA peak at 1 MHz.
- **XF** (40u/0.5u, four 10 um fingers): gate only on n0; no body effect. Its 3 kOhm is a tenth
  of Ca's 26 kOhm at 1 MHz, so the drive lags by a few degrees only.
- **XCA** (Ca, 6.3 pF): bottom plate on the follower's low-impedance output. The code-200 THD
  null lies near 6.2 to 6.5 pF at typical, above 6.9 at slow_cold and below 5.7 at fast_hot (Ca
  swept with Cb 13.1 pF); 6.3 pF gives both ends about equal margin. Ca/(Ca+Cb) = 0.33.
- **XCB1, XCB2** (Cb, 13.1 pF): with Ca, about half the ladder's gate capacitance at 10 uA.
  Without Cb, at the same code-255 error, THD at code 200 was 2 dB worse.
