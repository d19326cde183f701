# Attempts at missed rows: input node regulator

Whole-cell runs: `signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0 --out
build/signoff/NAME`; run numbers (#n) as in doc/notes-regulator.md. Schematic only.

## gain_flatness (limit 1.5 %)

| attempt | change | figures | run |
|---|---|---|---|
| 0 | first cut (vin = 2 uA x 70 kOhm of rppd, vx = 2 uA x 170 kOhm) | slow_cold 2.080 %: 0.650 % source (n0 at 0.1526 V through 10 MOhm), 1.402 % ladder split (dV 0.217 V), 0.062 % conveyors | #1, b669ee4 |
| 1 | vin and vx from a bandgap current through rhigh ratios; integrator sets vg | slow_cold 1.379 %, fast_hot 1.145 %; typ failed (two operating points from ngspice's transient fallback, 65 %) | #9, #10, #8, 491e4b5 |
| 2 | reference resistors as single pieces (operating point converges) | typ 1.066 %, slow_cold 1.384 %, fast_hot 1.141 %: met. slow_cold terms: source 0.116 %, split 1.214 %, conveyors 0.062 % | #11 to #13, 07e86f6 |
| 3 | final netlist (weaker vg follower, small replica) | typ 1.063 %, slow_cold 1.382 %, fast_hot 1.136 %: met | #27 to #29, bd2853e |

What is left at slow_cold is the ladder's own split at 0.2 uA (+1.08 % of the xo share), which
grows with the ladder's drop dV (ladder-only run: +0.32 / +1.04 / +2.0 % at dV = 0.12 / 0.20 /
0.30 V); a ladder decision.

## amplitude (1 LSB), thd (-50 dBc), bandwidth (5 MHz): the regulator's share

| attempt | change | figures (typ) | run |
|---|---|---|---|
| 0 | first cut: OTA onto vg, crossover tens of kHz | amp_err_c255 20.0, c128 6.0, c32 2.4 LSB, thd -33.1 dBc, bw 3.55 MHz (review's run; gain 0.926 at 100 kHz) | design review notes |
| 1 | integrator (0.16 to 0.54 kHz) with a 1 uS follower on vg; replica of 8 full ladder units | amp_err 2.415 / 5.470 / 17.849 LSB, thd -32.30 dBc, bw 3.536 MHz | #18, #17, 07e86f6 |
| 2 | follower at 0.26 uS (3.5 MOhm degeneration) and replica units at 1/16 area: the block bench put 0.43 % (follower) and 1.0 % (replica) of the 1 MHz gain on the regulator, now 0.12 % and 0.03 % | amp_err 1.153 / 4.146 / 9.586 LSB, thd -33.58 dBc, bw 3.922 MHz | #20, #19, bd2853e |

The rows stay missed: with vg ideally floating (block bench, lines ideal) the ladder itself
gives 0.975 at 1 MHz at code 255, and the conveyors hold their lines only up to their crossover
(review). The regulator's remaining share is about 0.12 % of the gain at 1 MHz (0.3 LSB at 255).

## crossing ff, 85 C, 1.08 V at 20 uA (out of regulation) and thin oxide only

| attempt | change | figures | run |
|---|---|---|---|
| 0 | second cut (thick-oxide error amplifier; vc = vg + I_leak/gm2) | loop gain 0.80 at 0.1 Hz, func 1.02 LSB at 20 uA; vc 1.027 V at its ceiling (block bench) | make crossings at 8f734de |
| 1 | thin oxide only; DC path from vc into vg (vc = (vg + VGS)/2 + I_leak/(2 gm2)); 20 pF; helper into the amplifier's tail | stab: pm_regulator 88.65 deg at 137 Hz, pm_conveyor 68.6 deg (20 uA); block bench vc 0.731 V, DC loop gain 50.7 dB; func at 20 uA not run at this commit | reglv_2, 964ab2e |
| 2 | helper's boost four times the excess, passing the cascodes | func 1.74 LSB at 20 uA (code 255; n0 still settling from start-up at 190 to 220 us) | reglv_33, 01ce875 |
| 3 | boost pair holds vg at vc + nUT ln 8 (XG2 0.5u/8u), nearer the 0.12 V that the follower and DC path keep at rest | func 1.38 LSB at 20 uA (fast_hot 20 uA 1.46, from 1.68; fast_hot 10 uA 1.07, from 0.84): not kept | reglv2_1, reglv2_2, reglv2_3; 01ce875 + XG2 0.5u/8u in the worktree |
| 4 | 3 with eight tail units for the helper instead of four (block bench, start-up transient) | slower: vc at 2 mV/us, the cascodes' bias does not follow; n0 35 mV below vin at 300 us | study deck, not committed |
| 5 | 3 with XG2 0.5u/20u (block bench) | n0 18 mV below vin at 300 us (offset too large) | study deck |
| 6 | DC path 5.6 MOhm (XRA 1920 um) and XG2 0.5u/4u (block bench) | vg - vc at rest 0.04 V here; n0 10.7 mV below vin at 300 us: slow through the helper's proportional band | study deck |

The code-255 plateau at 85 C, 20 uA has a static floor: the whole-cell func deck run on to 500 us
with attempt 3 reads 253.62 to 253.66 (1.34 to 1.38 LSB) from 230 us with n0 within 9 mV of
vin, and the block bench at code 255 puts the line currents 0.53 % under Iin with either cut's
regulator (1.36 LSB). The second cut's 1.02 came with n0 22 to 29 mV below vin in the same deck
(and its 1.08 at fast_hot 20 uA with n0 16 to 24 mV below vin, still settling)
(input node regulator's notes, "Start-up at 85 C and the code-255 plateau"). So the row cannot
be met by the regulator's start-up while n0 is held at vin.
