# hacladderweight — 8-bit multiplying M-2M weight cell on IHP SG13G2

hacladderweight scales an input current by an 8-bit digital weight: Iout = Iin·code/256 and
Ioutb = Iin·(256 − code)/256, for Iin from 0.2 to 20 uA, on IHP SG13G2 sg13_lv MOS at 1.2 V
(1.08 to 1.32 V, −40 to 85 C). It is the tap multiplier of an analog interference-cancelling
combiner. An all-MOSFET M-2M ladder of 34 identical NMOS units divides the current; its switches
are ladder units whose gates go to vg or to ground. Two regulated-cascode conveyors hold the
ladder's lines at one potential vx; an input node regulator holds the input node at vin by moving
vg; a bias generator takes a 10 uA reference. The ladder is sized from an inversion-level mismatch
model fitted to the kit (see `docs/design-notes.md`, "Mismatch model and the ladder's operating
point").

```
        Iin (out of iin)                        iout ▲        ioutb ▲   (5 kΩ ‖ 1 pF to 0.6 V)
            │                                        │              │
   ┌────────┴───────────────────────────┐   ┌────────┴───┐  ┌───────┴────┐
   │ hlw_ladder: 34 units, 6.4u/12.8u    │xo │ hlw_conveyor│  │hlw_conveyor│
   │ n0 … n7, legs to xo / xb            ├───┤ A: xo at vx │  │ B: xb at vx│
   └──────▲──────────────▲──────────────┘xb └──────▲──────┘  └─────▲──────┘
          │ vg            │ s, sb                   │ vx, tails     │
   ┌──────┴──────────┐ ┌──┴──────────┐ b7..b0 ┌─────┴───────────────┴──┐ iref 10 uA
   │ hlw_regulator:  │ │ hlw_driver  │◄────── │ hlw_bias                │◄──────────
   │ n0 at vin via vg│ │ ×8 (vg rail)│        │ mirrors to every block  │
   └─────────────────┘ └─────────────┘        └─────────────────────────┘
```

## Results

RESULTS_TABLE

## Tools the project needs

- `signoff` (the machine's sign-off command; `signoff help`): the project's sign-off. It runs the
  benches at the typical, slow_cold and fast_hot corners with fixed-seed mismatch and holds each
  figure to the locked specification. Its last line is the verdict, and only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and
  pytest (`requirements.txt`).

## Commands

    make          # set up, then run the whole-cell benches at the typical corner (signoff sim)
    make check    # the tests, then `signoff run` whole on each configuration in signoff/

`make check` is the test command that CI (`.ci/run`) calls.

## Layout of the repository

`ip/` one subcircuit a file (`hlw_ladder`, `hlw_driver`, `hlw_conveyor`, `hlw_regulator`,
`hlw_bias`; the levels above: `hlw_core`, `hlw_cell`) · `benches/` plain ngspice decks and their
fixture · `hlw/` measurements (INL/DNL, coherent DFT, loop gain), the posts of the benches and the
mismatch model · `signoff/` the configuration, the locked limits, `pending` · `tests/` pytest ·
`docs/` design notes, the review table, runs and plots.
