# hacladderweight — datasheet

An 8-bit multiplying current weight on IHP SG13G2 at 1.2 V, in sg13_lv MOS except the input node
regulator's error amplifier and start-up, which are thick-oxide (an open item in
`signoff/pending`). It
takes an input current Iin out of its input pin and returns Iout = Iin·code/256 and
Ioutb = Iin·(256 − code)/256 into two output pins: the tap multiplier of an analog
interference-cancelling combiner, in which each tap's signed weight is Iout − Ioutb. An
all-MOSFET M-2M ladder of 34 identical NMOS units divides the current; two regulated-cascode
conveyors hold its output lines at one potential; an input node regulator holds the input pin at
vin by moving the ladder's gate; a gate drive moves that gate with a share of the input pin's
swing at the signal frequency, a share that falls as the temperature rises; a bias generator
takes a 10 uA reference.

Every figure below says where it comes from:
- **extracted**: the drawn ladder alone, extracted with its capacitance (`signoff run
  signoff/hlw_ladder.toml`).
- **schematic**: the whole cell in transistors, the conveyors, regulator, gate drive, bit
  drivers and bias as schematics (with junction areas), the ladder inside it the drawn one
  extracted with its capacitance. signoff names such a run "schematic".
- **model**: the Verilog-A model (`model/hlw_cell.va`) with the parameters that the model bench
  extracts from schematic runs at the same corner.
- **estimate**: worked out from the devices, not simulated or drawn.

Runs named below: **CI d7d5626** is CI's whole run (`.ci/run` on a clean clone, `signoff run` of
both configurations) at that commit; **ds at c10f992** are the runs of `make datasheet-figures`
at commit c10f992 (settle, compliance, two_tone, idd and func at typ, slow_cold and fast_hot:
`signoff sim signoff/hacladderweight.toml BENCH --corner C --samples 0`), listed line by line with
their commands in `doc/runs/datasheet_figures.txt`; the model cards are `make model-params` at
f8cd079 (`model/params_<corner>.sp`); the model records (`make two-tone model-linearity combiner`
at c10f992) are in `doc/runs/two_tone.txt`, `doc/runs/model_linearity.txt` and
`doc/runs/combiner.txt`. The netlists are the same from commit 24e0622 on, but for comments.

## Pins

| pin | direction | what |
|---|---|---|
| iin | current out | the input current Iin, 0.2 to 20 uA, drawn out of the pin; the pin sits at vin |
| iout | current in | Iout = Iin·code/256, into the pin from the next stage |
| ioutb | current in | Ioutb = Iin·(256 − code)/256, likewise |
| iref | current in | the 10 uA reference |
| b7 … b0 | logic in | the weight, b7 the MSB; levels 0 and vdd, switched at vdd/2 |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| quantity | range | notes |
|---|---|---|
| supply vdd | 1.08 to 1.32 V | corners: typ 1.2 V 27 C (tt); slow_cold 1.08 V −40 C (ss, resistors and capacitors wcs); fast_hot 1.32 V 85 C (ff, bcs) |
| temperature | −40 to 85 C | |
| input current Iin | 0.2 to 20 uA | rows at 10 uA; range rows at 0.2 and 20 uA |
| source at iin | a current source with 10 MOhm ‖ 0.5 pF, returned to 0.14 V | the benches' fixture (`benches/fixture.sp`) |
| loads at iout, ioutb | 5 kOhm ‖ 1 pF each, returned to 0.6 V | the next stage, as in the fixture |
| bit drivers | 0 / vdd levels behind 2 kOhm | as a driving gate presents them |
| reference | 10 uA into iref | |

With the source's resistance returned to ground, a plain operating point can converge without an
error to a false state, with the input pin below ground and vg near 0 V. A .nodeset of the input
pin at vin (0.14 V) avoids it.

## Figures against the specification

Status against the locked limits; where a row is missed its best figure and the reason stand in
`signoff/pending`, and the attempts on it in `doc/attempts.md`. Worst is over typ, slow_cold and
fast_hot, and over the 30 fixed-seed mismatch samples where the row has them.

| row | limit | typical | worst (where) | status | source, run |
|---|---|---|---|---|---|
| INL (end point, 256 codes, 10 uA) | ≤ 1 LSB | 0.588 | 0.761 (fast_hot, sample 11) | met | schematic, CI d7d5626 |
| DNL | ≤ 0.75 LSB | 0.481 | 0.898 (slow_cold, sample 23) | **unmet** (2 of 90 samples over) | schematic, CI d7d5626 |
| gain flatness, code 128, 0.2 to 20 uA | ≤ 1.5 % | 1.01 | 1.37 (slow_cold) | met | schematic, CI d7d5626 |
| THD, code 200, 1 MHz, 5 uA peak | ≤ −50 dBc | −58.8 | −52.0 (fast_hot); −52.4 at the crossings (fast, 85 C, 1.08 V) | met | schematic, CI d7d5626; crossings, `make crossings` at 66ec245 |
| amplitude at 1 MHz, codes 32, 128, 255 | ≤ 1 LSB | 10.57 | 13.24 (fast_hot, code 255) | **unmet** | schematic, CI d7d5626 |
| bandwidth, code 255 | ≥ 5 MHz | 8.32 | 6.37 (slow_cold) | met | schematic, CI d7d5626 |
| phase margin, conveyors | ≥ 55 deg | 70.6 | 62.5 (fast_hot, 0.2 uA) | met | schematic, CI d7d5626 |
| phase margin, regulator | ≥ 55 deg | 79.3 | 67.4 (slow_cold, 20 uA) | met | schematic, CI d7d5626 |
| supply current, typical | ≤ 140 uA | 73.9 | | met | schematic, CI d7d5626 |
| function after a supply ramp, 10 uA | ≤ 1 LSB | 0.34 | 0.61 (fast_hot) | met | schematic, CI d7d5626 |
| model against transistors, code by code at DC | ≤ 0.2 LSB | 0.0047 | 0.019 (fast_hot) | met | model, CI d7d5626 |
| INL of the drawn ladder alone, 30 samples | ≤ 1 LSB | 0.240 | 0.460 (slow_cold, sample 23) | met | extracted, CI d7d5626 |

The project's own rows over the input range (`signoff/hacladderweight.toml`): INL at 0.2 and 20 uA
1.67 LSB worst (**unmet** at 0.2 uA; 0.36 at 20 uA), DNL 3.12 LSB (**unmet** at 0.2 uA), function
2.29 LSB at 0.2 uA, fast_hot (**unmet**); the bit drivers' on gap 0.017 mV (limit 0.1, met). All CI
d7d5626, schematic. Stretch goals: INL 0.761 against 0.5 LSB and THD −52.0 against −60 dBc, both
missed at fast_hot.

**Unmet, with the reasons in short** (`signoff/pending`, `doc/attempts.md`):
- **DNL**: the ladder's mismatch at the major carry (the unit sits on the mismatch model's bound:
  90th percentile of the worst of 30 at slow_cold 0.72 LSB) and, at fast_hot, 0.42 LSB from the
  units' gate tunnelling, which enters each leg whatever its weight. Three attempts recorded.
- **Amplitude at 1 MHz**: the ladder's stored channel charge; the gate drive that puts THD within
  its row over-drives code 255. Four attempts recorded; the bound in `doc/notes-ladderpoint.md`.
- **INL, DNL and function at 0.2 uA**: the kit's channel-length modulation below threshold on
  the line-side switches, and the mismatch of a ladder in weak inversion.
- **At fast transistors, 85 C and 1.08 V** (a crossing outside the sign-off corners) the
  regulator leaves regulation at 20 uA (`doc/runs/crossings.txt`).

## Figures a designer of the combiner uses

| figure | typ | slow_cold | fast_hot | conditions | source, run |
|---|---|---|---|---|---|
| input pin potential vin | 0.141 V | 0.142 V | 0.135 V | 10 uA, code 255 | schematic, ds at c10f992 (compliance) |
| input pin at 20 uA | 0.072 V (the clamp lowers it from about 10 uA on) | | | code 128 | schematic, CI d7d5626 (vin_err_mv 67.8) |
| input resistance at DC (up to 10 uA) | 39 Ohm | 5.8 Ohm | 763 Ohm | code 255 | model fit, `make model-params` at f8cd079 |
| pin swing at 1 MHz, 10 uA peak to peak | 161 mVpp | 153 mVpp | 170 mVpp | code 128 | schematic, CI d7d5626 (sine) |
| output compliance, Iout within 0.5 LSB | 0.35 to 1.10 V | 0.34 to 1.02 V | 0.34 to 1.15 V or more | pin potential; code 255, 10 uA | schematic, ds at c10f992 (compliance) |
| output compliance, Ioutb within 0.5 LSB | 0.23 to 1.10 V | 0.15 (sweep end) to 1.02 V | 0.31 to 1.15 V or more | pin potential; code 0, 10 uA | schematic, ds at c10f992 (compliance) |
| supply current at Iin 0.2 / 1 / 5 / 10 / 20 uA | 49.3 / 50.9 / 59.8 / 73.9 / 104.4 uA | 44.8 / 46.1 / 53.2 / 63.9 / 88.4 uA | 55.8 / 57.6 / 67.9 / 84.8 / 121.0 uA | code 128, reference and signal excluded | schematic, ds at c10f992 (idd) |
| start-up: input node within 1 mV of its value at the first code step | 94 us | 100 us | 90 us | supply ramp 10 us, 10 uA | schematic, ds at c10f992 (func) |
| code-change settling to 1/2 LSB, worst step | 6.7 us (128 → 127) | 4.5 us (0 → 255) | 23.7 us (0 → 255) | 10 uA, into the fixture's load, each step 150 us after the previous one | schematic, ds at c10f992 (settle) |
| glitch charge at the major carry, first 1 us | 541 fC (127 → 128) | 228 fC | 837 fC | 10 uA; 1 LSB·1 us = 39 fC | schematic, ds at c10f992 (settle) |
| two-tone IM3 / IM2, code 200 | −68.9 / −61.7 dBc | −91.3 / −62.7 dBc | −63.7 / −56.6 dBc | 0.9 and 1.1 MHz, 2.5 uA peak each on 10 uA | schematic, ds at c10f992 (two_tone) |
| two-tone IM3 / IM2, code 200 | −101.8 / −99.7 dBc | | | 0.95 and 1.05 MHz, 2.5 uA each | model, `make two-tone` at c10f992 |

Notes on these figures:
- Start-up: the func bench's figure is the last time before its first code step (100 us) that
  the input node is 1 mV or more from its value at that step. At 100 us the node is still 2 mV
  (slow_cold) to 29 mV (fast_hot) from its DC operating point (20 mV at typical; the compliance
  bench's vin) and moves 3 to 16 mV more by 220 us (ds at c10f992, func and compliance), so the
  time to the DC operating point is longer than the table says; no longer run was made.
- Settling at fast_hot is slow (22 to 24 us): the regulator's loop takes the step in vg that the
  code change asks for. A step that follows a major-carry change sooner settles more slowly,
  because vg is still recovering from the carry. The peak excursion right after a change is 140
  to 650 LSB (ds at c10f992, settle), for well under 1 us (the bits' charge through the
  switches).
- The model's IM3 comes from its static second- and third-order terms (fitted on a dc sweep of
  Iin), so it is the static part only; the transistors' IM3 at 1 MHz is 33 dB higher at typical, from the
  ladder's stored charge and the gate drive. Use the transistor figure for the combiner's budget
  at 1 MHz.
- The cancellation of an interferer by four taps with signed weights on one shared load (model,
  `make combiner`): 87.5 dB at 1.25 MHz against the search's 87.3 dB prediction, with the codes of
  an 8-bit weight; the wanted tone changes by +4.3 dB. This is the model's depth; its weights are
  the extracted ones at typical, its linearity the static part only.

## Area

| part | area | source |
|---|---|---|
| ladder with its switches and end dummies, 162.68 × 37.10 um | 6,035 um² | extracted (signoff's CELL.area_um2), CI d7d5626 |
| two conveyors | 55,300 um² | estimate |
| input node regulator (with vin, vx and the bandgap) | 45,600 um² | estimate |
| gate drive (19.4 pF of MIM) | 30,500 um² | estimate |
| bias generator | 1,400 um² | estimate |
| eight bit drivers | 1,400 um² | estimate |
| whole cell | about 0.14 mm² | estimate |

The estimate (`python3 -m hlw.area_estimate`) sums each device's footprint (a MOS by its fingers,
a MIM capacitor and a poly resistor by their sizes with margins, a PNP as 64 um²)
and doubles the sum for spacing, wells and wiring; the blocks other than the ladder are not drawn.
The MIM capacitors take most of it: 10 pF on each conveyor's slow path, 19.4 pF in the gate drive,
about 18 pF in the regulator.

## The Verilog-A model

`model/hlw_cell.va` (OpenVAF; `make model`), with the cell's pins:

    V(iin) = vin0 − rin·i,   i_f + di_f/dt / (2π·fp) = i,   G = Σ w_k·b_k
    Iout = i0o + G·i_f·F,    Ioutb = i0b + (gsum − G)·i_f·F,   F = 1 + a2·x + a3·x²,  x = (i_f − inom)/inom

The command bench `model` (row model_dc) fits every parameter from schematic runs at the corner it
runs at, and compares the model with the transistors over the 256 codes. The cards at each corner
are in `model/params_<corner>.sp` (`make model-params`). What it leaves out: the input clamp above
about 10 uA, the gate drive's peaking (|Iout/Iin| at code 255 reaches 1.06 at 1.9 MHz, typical;
the ac bench at 24e0622),
the regulator loop's 0.5 % ripple below 100 kHz, the dynamic distortion, and the change of
linearity with Iin (its INL is the same at every Iin). The design notes ("Verilog-A model and
its agreement", "Model records") hold its figures and limits.

## Plots

Each is made by a committed script from a committed record; the records name their run.

| plot | what | made by, from |
|---|---|---|
| ![INL and DNL](plots/inl_dnl.png) | INL and DNL against code, 30 mismatch samples, typical, 10 uA | `make datasheet-plots` from `doc/runs/datasheet/inl_dnl_typ.csv` (CI d7d5626) |
| ![ratio](plots/ratio_vs_iin.png) | Iout/Iin at code 128 against Iin, each corner | same, `ratio.csv` (CI d7d5626) |
| ![spectrum](plots/spectrum_200.png) | Iout spectrum at code 200, 1 MHz, typical | same, `spectrum_200.csv` (CI d7d5626) |
| ![Bode](plots/bode_255.png) | Iin to Iout at code 255, each corner | same, `bode_255.csv` (CI d7d5626) |
| ![mismatch](plots/mismatch_vs_area.png) | the mismatch model's INL and DNL against unit area | same, `mismatch_vs_area.csv` (`hlw.mismatch`) |
| ![two-tone](plots/model_two_tone.png) | the model's two-tone spectrum at code 200 | `make model-plots` (model records at 6949897) |
| ![layout](plots/hlw_ladder_layout.png) | the drawn ladder | `layout/plot.py` on the GDS of `make layout` |
