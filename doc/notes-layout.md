# Layout of the ladder (hlw_ladder): design notes

First cut of the drawn M-2M ladder: what was drawn, its figures with the run that made each,
and the failures met on the way (cause, fix). Figures are from the branch `layout`; the GDS is
made by `make layout` (layout/hlw_ladder.py) and is the same from commit 14df810 on.

A 5.76 um unit was tried (ladder notes, attempt 3b): the same script built a 162.68 x 34.54 um
array (5619 um^2), LU.b worst 15.52 um, DRC and LVS clean (`signoff run signoff/hlw_ladder.toml`
at eacb432). It was not kept (systematic DNL at fast_hot, doc/attempts.md); the unit is 6.4 um
again and the figures below are the 6.4 um unit's.

A tapered ladder was drawn too (one 3.6u/6.4u base device; sections 0 to 2 as 2x2 groups laid as
four adjacent devices in their element's row, sections 3 to 7 and the termination single; branch
ladder-layout at 4439cea): a 4 x 20 array of 70 devices and 10 dummies, 165.00 x 25.90 um, CELL
area 4273.5 um^2, wiring 348.8 fF, DRC clean, LVS match, LU.b worst 11.20 um, the planted
switch-row fault caught by LVS (`signoff run signoff/hlw_ladder.toml --only drc,lvs,pex` and
`make rules`). It was not kept (bandwidth at slow_cold; design notes, "Tapered ladder (tried,
not kept)"); its script is in doc/attempts/taper.patch.

## What was drawn

- **Unit.** The kit's `nmos` PCell (SG13_dev library, KLayout Python under `$PYTHON_EXE`) at
  W = 6.4 um, L = 12.8 um, ng = 1, written once to build/layout/ and read by gdstk
  (`read_rawcells`). The script adds a gate contact row above the Activ (GatPoly over the whole
  gate length, 22 contacts, Metal1 bar), the same for every unit. W and L are two constants at the
  top of the script; the script stops if they differ from ip/hlw_ladder.sp.
- **Array.** 4 rows x 11 columns, one orientation for all 44 units, pitch 14.48 x 8.4 um
  (1.0 um between Activ in x, a 2.0 um channel above each row). Rows from the bottom: series
  units M, V units, switches to xo, switches to xb. Columns from the left: dummy, termination,
  legs 7 .. 0, dummy; a leg's four units share one column. 34 active units, 10 dummies (both end
  columns, and the M row over the termination and leg 7, where the ladder has no series unit).
  Dummies have gate, source and drain on vss.
- **Matching it gives.** Every active unit has a unit on both sides in its row and the same
  surroundings at its ends (dummies at both ends of every row); all units have one orientation
  and one gate contact. No common centroid: a gradient along x shifts the legs against each
  other (MSB leg at the right end), and the four units of a leg share their x. Current runs left
  to right in the V and M units and right to left in the switches; at L = 12.8 um the kit models
  no cost for that.
- **Wiring.** Metal1: the source/drain strips, the a_k lines (left strips of rows V, SO, SB),
  the n_k lines (right strips of rows M and V) and the bridges from each series unit to the next
  leg's n across the 1 um gap. Metal2: vg along the gate rows of M and V, n7 from the
  termination, n0 out, the xo and xb buses. Metal3: vg over the termination column and every
  switch gate, up to the top edge.
- **Ports** (labels on x/25 with a pin box on x/2, in the top cell): n0, xo, xb on Metal2 at
  the right edge; vg, s7..s0, sb7..sb0 on Metal3 at the top edge; vss on the ring's Metal1.
- **Substrate.** A ptap ring (Activ 0.5 um under pSD, contacts every 0.5 um, Metal1 0.3 um)
  0.9 um outside the array; nothing else ties the substrate.

## Figures

| figure | value | run |
|---|---|---|
| DRC, kit deck | 0 errors | `signoff run signoff/hlw_ladder.toml --only drc` (and in the whole run) |
| LVS | 34 devices and 21 ports match, port order as configured | `signoff run signoff/hlw_ladder.toml --only lvs` |
| area, CELL.area_um2 | 6035.4 um^2 (162.68 x 37.10 um); budget 10,000 um^2 (architecture) | lvs figure, same runs |
| extracted wiring capacitance, all coupling summed on the net | xo 19.2 fF, xb 19.7 fF, n0 3.0 fF, vg 185.9 fF (the removed estimates were 50, 50, 30, 50 fF) | `signoff extract signoff/hlw_ladder.toml hlw_ladder`, summed from build/extracted/hlw_ladder.spice |
| ladder INL, nominal, typ | 0.035 LSB (DNL 0.061; n0 0.11 mV from 0.14 V; vg 0.708 V) | `signoff sim signoff/hlw_ladder.toml ladder --corner typ --samples 0` |
| inl_ladder (locked row: 30 samples, typical only) | 0.240 LSB worst (typ sample 10; least 0.038), limit 1 | whole run, commit d0f000e |
| inl_ladder_corners (project row: 30 samples at each corner) | 0.460 LSB worst (slow_cold sample 23), limit 1 | whole run, commit d0f000e |
| whole `signoff run signoff/hlw_ladder.toml` | `SIGNOFF PASS hlw_ladder: 6 passed; not applicable: lef, rebuilt, goals` in 31 s (33 s at d0f000e); faults: the planted fault fails lvs; pex figure hlw_ladder.wiring_fF = 404.2 | commit 630b806, the same figures as at d0f000e |
| LU.b, own script | worst 16.80 um from N+ Activ to the ring (limit 20), at the bottom edge of the SO row, 16.8 um below the top side of the ring | `$PYTHON_EXE layout/rules.py build/gds/hlw_ladder.gds` (`make rules`) |
| wide-line spacing, own script | no line wider than the rules' widths on any metal (the ring's Metal1 is 0.3 um, not wider) | same |
| whole-cell ac at typ, extracted ladder | bw_mhz 3.537, gain_lf 0.995 | `signoff sim signoff/hacladderweight.toml ac --corner typ --samples 0`, commit e994109 on |
| same, schematic ladder with no wire loads | bw_mhz 3.621 | same with `--schematic` |

The schematic ladder with the estimated wire loads gave 3.55 MHz (signoff/pending, commits
5590540 to d42244c). Against the schematic with no wire loads the drawn ladder lowers the
bandwidth by 0.08 MHz; of its port nets, vg carries the most wiring capacitance.

What the whole-cell ac run says about its netlist: signoff prints `Schematic of hlw_driver,
hlw_conveyor, hlw_regulator, hlw_bias` (the ladder is not in the list) and
`row bandwidth, missed on the schematic`; the run folder's cells.spice opens the ladder with
`* hlw_ladder, extracted by Magic` and carries 188 wiring capacitors. ngspice's run.log names no
netlist; it shows `Warning: singular matrix: check node n.xdut.xcore.xreg.xrx2.nr1#i1` and
dynamic gmin stepping at the operating point (the schematic run also needs gmin stepping there,
with warnings from the regulator's resistors).

Not run: the other whole-cell benches on the extracted ladder, and `signoff run` on
signoff/hacladderweight.toml.

## Failures met (cause, fix)

1. **The layout script died under `$PYTHON_EXE`.** Cause: the PCell step reruns the script in
   KLayout's Python, which has no gdstk. Fix: gdstk is imported only where present.
2. **`import sg13g2_pycell_lib` failed: No module named 'cni'.** Cause: the kit's PCell library
   needs its API package, `libs.tech/klayout/python/pycell4klayout-api/source/python`, on the
   path too. Fix: both folders go on sys.path.
3. **The rule script missed two wide Metal2 lines 0.23 um apart.** Cause: its first version took
   the kit deck's method, the separation of the layer from its wide part (the layer opened by
   half the width); two wide lines overlap their own wide parts and KLayout reports no pair
   between overlapping shapes. The kit's deck has the same gap: run on a GDS with a wide/wide
   pair and a wide/narrow pair at 0.23 um (`klayout -b -r ihp-sg13g2.drc`, one thread, FEOL off),
   it reported M2.e on the wide/narrow pair only. Fix: the script takes every space of the layer
   (run over the limit) and keeps the pairs with a wide line on either side; the tests hold the
   wide/wide case.
4. **The locked row inl_ladder ran its mismatch at typical only.** Cause: a row with `samples`
   and no `corners` runs at the typical corner (`signoff help spec`); the lock names no corners.
   Fix: a project row `inl_ladder_corners` with the three corners. Its first run failed
   (`the deck of bench ladder never uses {vdd}`): the ladder has no supply; the row now says so in
   its reason.
5. **The fault patch was refused by `patch --dry-run`.** Cause: it was written as a diff against
   HEAD while another change was not committed, so it held that change too. Fix: committed first,
   then wrote the patch again.

## Planted layout fault

tests/faults/switch_rows_swapped.patch exchanges the gate lines of the two switch rows in the
script (the xo switch of every leg on sb, the xb switch on s). DRC still passes (checked with
the patch applied); `signoff run` reports the fault caught by lvs.

## Own rule script (layout/rules.py)

Runs under KLayout's Python. Layer numbers are read from the kit's
`rule_decks/layers_def.drc`; rule values are the layout rules document's (Rev. 0.4): LU.b 20 um;
M1.e 0.22 um (wider than 0.3, run over 1.0), M1.f and Mn.f 0.60 um (wider than 10, run over 10),
Mn.e 0.24 um for Metal2..5 (wider than 0.39, run over 1.0), TM2.bR 5.0 um (wider than 5, run over
50). LU.b is found by bisection (to 5 nm) on the tie region grown by a 128-gon inscribed in the
circle, N+ and PWell derived as in the kit's deck. Exit 1 on a violation, 2 on a missing or
garbled file, a missing top cell or a layer table it cannot read. Tests: tests/test_rules.py
(19 / 21 um ties, 0.23 / 0.25 um wide Metal2 pairs, both orders of two cases, narrow and short
pairs, Metal1 and TopMetal2, missing and garbled inputs, a layer table without pSD).

## Open

- No common centroid; the legs see a gradient along x. A later cut could interleave the legs'
  columns or build the top sections from 2 x 2 groups (design review R8).
- The ring is the only substrate tie; a larger array needs ties inside it (LU.b worst 16.8 um
  now).
- The level above is not drawn: the ports sit at the ladder's edges for it.
- signoff runs the three KLayout DRC passes and the mismatch samples in parallel (2 min 20 s of
  CPU in the 33 s run); no key of the configuration limits that.
- (When this cut landed, signoff/pending still listed the layout, its rules and its fault as not
  built; those lines went with it.)
