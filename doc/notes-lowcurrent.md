# Linearity at Iin = 0.2 uA, nominal: cause and first mend

At 0.2 uA, typical, with no mismatch, the weight was not linear: INL 1.07 LSB, DNL 2.15 LSB at the
step into code 128 (dc bench), function_range 1.22 LSB (func bench). Bit weights 0.957, 1.923,
3.871, 7.80, 15.72, 31.69, 63.96, 129.07 LSB, the same on both lines. Every figure below is a
schematic simulation of the extracted ladder (capacitance only), nominal, and names its run.

## Cause: channel-length modulation below threshold in the units that end on the lines

**The ladder alone carries the whole error.** `signoff sim signoff/hlw_ladder.toml ladder --corner
typ --samples 0 --at iin=2e-7` (ideal lines at 0.34 V, ideal vg servo holding n0 at 0.14 V, gates
at vg or 0): INL 1.069, DNL 2.139, inl_mid 1.069 LSB, sum_err 0.011 %. The conveyors, the
regulator and the drivers add nothing measurable; the whole cell's code-128 share (Iout over
Iout + Ioutb, which removes the source's 10 MOhm) gives the same weights (INL 1.12, DNL 1.95).

**One model term.** `python3 -m hlw.clm_study TAG 2e-7 0.34 0.14 typ k_X=0` (the same ladder on a
copy of the kit's lv NMOS card with one term scaled to zero; typical, 0.2 uA, dV = 0.2 V):

| term switched off | INL (LSB) | DNL (LSB) | code-128 split - 0.5 |
|---|---|---|---|
| none (the kit) | 1.069 | 2.139 | +0.426 % |
| CLM below threshold (PSP ALP2) | 0.254 | 0.426 | -0.085 % |
| CLM above threshold (ALP1) | 0.884 | 1.736 | +0.347 % |
| CLM prefactor (ALP) | 1.063 | 2.126 | +0.424 % |
| DIBL (CF) | 1.069 | 2.139 | +0.426 % |
| gate tunnelling (IGINV, IGOV) | 1.064 | 2.128 | +0.424 % |
| junction leakage and GIDL | 1.069 | 2.139 | +0.426 % |
| all of the above | 0.428 | 0.855 | -0.169 % |

So 80 % of the INL is the kit's channel-length modulation below threshold (ALP2 = 2.68 x
(1 um/L)^0.25, still 1.4 at L = 12.8 um); DIBL is nil at this length (CFL x L^-3.97), and gate
and junction currents are 0.01 % of Iin at 27 C. The residue with all terms off (-0.17 %, of the
opposite sign) was not traced further.

**Why the sections differ.** In weak inversion each section moves the node potential by about
nUT ln 2: n0..n7 = 0.140, 0.165, 0.187, 0.207, 0.227, 0.246, 0.264, 0.282 V (typical). Every switch
that ends on a line then sees a drain-source potential of 0.34 V minus its leg's node, 0.18 V at
the MSB to 0.04 V at the LSB: all but the last are saturated, and their CLM gives each leg a
little more than half of its node's current, compounding toward the MSB (weights 0.7 % a section
short). In triode (10 uA) the same units are not saturated and the division holds (INL 0.035 LSB
at 10 uA, typical, same bench).

**It grows with the ladder's drop** (the same bench, typical, 0.2 uA, lines at vin + dV):

| dV (V) | 0.06 | 0.08 | 0.10 | 0.12 | 0.15 | 0.20 | 0.25 |
|---|---|---|---|---|---|---|---|
| INL (LSB) | 0.118 | 0.232 | 0.382 | 0.528 | 0.648 | 1.069 | 1.621 |
| DNL (LSB) | 0.236 | 0.464 | 0.765 | 1.056 | 1.260 | 2.139 | 3.242 |

slow_cold: 0.123 / 0.372 / 1.315 LSB INL at dV 0.06 / 0.10 / 0.20; fast_hot: 0.192 / 0.361 / 0.930.
At 1 uA with dV = 0.2 V: INL 0.37 (typ), 0.53 (slow_cold), 0.43 (fast_hot); at 5 uA 0.06 to 0.19.

**Line offset at a low drop.** In weak inversion the line-offset error is e = (delta/UT) x
rho/(1 - rho), rho = exp(-dV/UT) the reverse-to-forward ratio at the lines: dV 0.2 V gives
nothing, dV 0.065 V (rho about 1/8) gives 0.33 LSB sigma of INL near code 85 for delta = 0.26 mV.
So the drop may fall at low current, but not much below about 0.07 V.

**What does not mend it.** A new unit W/L hardly helps: ALP2 falls only as L^-0.25 and 0.2 uA
stays in weak inversion for any unit the area budget allows (ladderpoint's choice, not changed
here). A drop that follows the inversion level by a ratio tap (the regulator's replica tap r7,
rho = 1/8) gives 0.050 to 0.077 V at 0.2 uA but only 0.144 V at slow_cold, 10 uA (0.172 V with
full-size units), so it would change the 10 uA operating point at slow_cold.

## First mend (not in the product; doc/attempts/lowcurrent.patch): a drop that falls below about 2 uA

`ip/hlw_regulator.sp`, block "low-current drop": a thick-oxide sink takes 0.6 x (I0 - Ir) from vx,
I0 two reference units (0.18 uA), Ir a copy of the replica's source sink XMF (about Iin/8). R4
(1.2 MOhm) turns it into vx = 0.34 V - 0.6 x (I0 - Ir) x R4; all terms but Ir are reference
currents and one rhigh unit, like vx itself. Above about 2 uA Ir exceeds I0 and the sink is
off (vx the reference's 0.34 V: 10 uA and 20 uA keep their operating point). No loop.

Whole cell, typical, 0.2 uA (study transient of the func bench's deck with codes 0, 1, 2, 4 ...
128, 255, 30 us plateaus, `build/lc/cell.py`, not committed): vx 0.2204 V (dV 0.080 V); the
ladder's share gives DNL 0.80 LSB (was 1.95), the weights 8.15 / 16.13 / 32.10 / 64.12 /
128.37 LSB for bits 3 to 7 (was 7.84 / 15.75 / 31.72 / 63.99 / 129.12), but Iout at code 0 is
-0.2 nA (-0.26 LSB; was +0.04), and the low bits read 1.149 / 2.208 / 4.177: the conveyor A's
bleeder and its cancellation no longer cancel at line currents below a few nA once x sits at
0.22 V instead of 0.34 V (both cascodes of the pair are gated by vx). Share-based INL is then
1.41 LSB, set by that offset. The conveyor's low-vx headroom is the next thing to mend; not done.

## Failures met (cause, fix)

- **A loop that pulled vx to the replica's tap slewed for 200 us.** An amplifier of 6 nA tail
  into 4 pF had to lift the sink's gate by 0.28 V (1.5 mV/us). Fix: no loop; an open-loop
  current difference sets the sink (above).
- **Net name taken.** The first sink's diode node was named `nd`, which the start-up helper's
  down pair already uses; the sink carried 69 pA and vx did not move. Fix: `ldn`.
- **A whole-cell operating point at 0.2 uA fails Newton, gmin and source stepping** at every
  code and ends in ngspice's transient operating point (30 s a code, results not trusted, per the
  design review). Fix: weights from a transient with code plateaus instead.
- **The func bench at 0.2 uA holds more than the ladder.** The regulator (crossover 0.27 kHz)
  has not settled 100 to 400 us after the supply ramp and after each code step: n0 moves
  between 0.138 and 0.146 V, and the source's 10 MOhm adds up to 0.3 % to the line current.
  Weights were therefore taken from the share Iout / (Iout + Ioutb).

## Figures of the mend (whole cell, typical)

| bench, Iin | before (main d9af196) | with the low-current drop |
|---|---|---|
| func 0.2 uA | weight_err_lsb 1.2236 (err_c128 1.224, err_c255 0.703, err_c0 0.039) | 0.9647 (err_c255 0.965, err_c128 0.073, err_c0 0.263, err_c1 0.113, err_c32 0.128) |
| func 10 uA | not rerun here | 0.2687 (err_c255) |

Runs: `signoff sim signoff/hacladderweight.toml func --corner typ --samples 0 --at iin=2e-7
--out build/signoff/lowcurrent_2` on main d9af196 (before) and `... --at iin=2e-7 --out
build/signoff/lowcurrent_3`, `... --at iin=1e-5 --out build/signoff/lowcurrent_4` in the attempt's
regulator (after). The row is met at 0.2 uA typical by 3.5 %: code 128 is now right, code 255
carries the regulator's unsettled start-up through the source's 10 MOhm (n0 about 5 mV high at
the plateau), code 0 the conveyor's bleeder residue at the lower vx.

Not run with the mend: func at slow_cold, fast_hot and 20 uA; dc at 0.2 uA; stab, sine, ac,
idd; ratio (gain flatness, where the ladder's split was 1.2 % of 1.38 % at slow_cold).

# Second part: the conveyor's cancel path at the lowered drop; the checks

## Code 0: the cancel cascode's drain (cause, fix)

**Cause.** The bleeder's cascode XNBC has its drain on the line x, the cancel cascode XNCC had
its drain on the PMOS diode pd (0.6 to 0.9 V). At vx 0.34 V both stacks were saturated and the
difference did not matter; at vx 0.22 V the stacks leave saturation (nb0 0.145 V typical,
0.054 V slow_cold, 0.203 V fast_hot), the cascodes' own drain potential then sets their
current, and the cancel path returned more than the bleeder took. Conveyor alone (study deck
`build/lc2/conv.py`, not committed: one conveyor, vx ideal, I_T 1.05 uA as at Iin 0.2 uA, a
2 nA line sink subtracted, operating point), residue Iout - Iline in nA:

| conveyor | typ, vx 0.34 / 0.22 | slow_cold | fast_hot |
|---|---|---|---|
| main (XNCC drain at pd) | +0.04 / -0.21 | +0.06 / -1.70 | +0.05 / -0.14 |
| drain equalizer, 2 units 2u/2u on r (committed) | +0.09 / +0.06 | +0.10 / +0.03 | +0.21 / +0.12 |
| equalizer, 1 unit 2u/2u | +0.10 / +0.10 | +0.08 / +0.13 | +0.27 / +0.27 |
| equalizer, 1 unit 1u/0.5u (short: pq 42 mV low) | +0.12 / +0.23 | not run | not run |
| cascode gates on a fixed 0.34 V (no equalizer) | +0.04 / -0.14 | not run | not run |

1 LSB at 0.2 uA is 0.78 nA: the main conveyor at vx 0.22 V gives -0.27 LSB typical and -2.2 LSB
at slow_cold at code 0. The equalizer (XNCE1/2, a copy of the reference diode XR at XR's current
density, gate r) holds XNCC's drain pq within -2 to +19 mV of x, nc0 within 0.7 mV of nb0
(typ, slow_cold); what is left (+0.03 to +0.21 nA) hardly moves with vx and is largest hot
(not traced; the PMOS cancel mirror's gate current is a candidate). At 20 uA (I_T 6 uA, line
10 uA) the residue is +0.5 to +1.2 nA against a 78 nA LSB.

**Failure met: the equalizer made a loop that rests at zero.** r feeds XNCE's gate, XNCE feeds
pd, pd's mirror XPR feeds r. The first whole-cell func at slow_cold, 0.2 uA came up with the
cancel path off: Iout 68 LSB high at code 0 (the whole bleeder, 53 nA), 60 to 64 LSB at the
other codes (`--out build/signoff/lowcurrent2_3`). Fix: a start-up (XKP, XKD, XKS): while r is
low, kp rises and a thick-oxide device draws on pd. With it the same run gives 0.94 LSB at code
0 (`lowcurrent2_14`).

## The regulator's plateaus at 0.2 uA (the func bench)

Whole cell, func, 0.2 uA, typical (run `lowcurrent2_2`): n0 at the ends of the 30 us plateaus is
143.3, 141.5, 139.6, 138.3, 142.7 mV (codes 0, 1, 32, 128, 255): the loop (crossover 0.25 kHz
at 0.2 uA, typical, stab run `lowcurrent2_6`) is still recovering from the supply ramp and the
gate charge of each code step. Two terms reach Iout: the source's 10 MOhm ((n0 - 0.14 V)/10 MOhm,
0.1 nA per mV, 0.13 LSB per mV at full scale) and n0's capacitance times its slope (some
picofarads at about 0.1 V/ms is a few tenths of a nA). Referred to the pin's own current the
code-255 error falls from 1.29 to 0.95 LSB; the rest is the slope term. At fast_hot, 0.2 uA n0
sits 10 to 25 mV below 0.14 V (`lowcurrent2_4`), which alone is -1.3 LSB at code 255. Not mended
here: it needs a faster loop at low current or an n0 nearer vin_nom at the corners (regulator).

## dc bench with the sink: the settle check trips on the time step

`signoff sim ... dc --corner typ --samples 0 --at iin=2e-7 --out build/signoff/lowcurrent2_1`
(sink, main's conveyor): the post refuses the record, Iout moves 0.075 LSB over the last 20 us
of a plateau, at every plateau. The deck's 25 us maximum step is the cause, not the circuit: the
same deck cut to the first 12 codes (study copies in `build/lc2/st_*`) moves 0.03 to 0.08 LSB
with 25 us, 0.013 with 10 us, 0.002 with 5 us and 0.003 with 2 us, and the plateau ends agree to
0.003 LSB between 25 us and 2 us. Without the sink (main's regulator) the 25 us step moves under
0.004 LSB. Read from the refused record anyway (study, `build/lc2/dcan.py`): INL 0.229, DNL
0.453 LSB (main: 1.07 / 2.1), code 0 at -0.24 LSB. Not changed: the bench's step (5 us costs
about 4x the CPU time); that is the bench owner's decision.
