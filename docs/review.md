# Review table: the plan's design-review findings and what covers them

Each finding of the design review of the plan (R1 to R9) with the test or run that covers it in
this project, and its result. "Not covered yet" says so plainly, with the reason. Figures name the
run that made them; schematic unless said otherwise.

| finding | test or run | result |
|---|---|---|
| R1 stored channel charge at 1 MHz | `python3 -m hlw.ladder_study` (ladder alone, typical, ideal stand-ins for regulator and conveyors; `docs/runs/ladder_study.txt`); the vg-drive comparison in the same run; whole-cell `sine` and `ac` at typical | see the design notes, "Stored charge and the vg drive" |
| R2 line-offset INL ≈ 227·share·δ/ΔV | `mismatch` bench prediction with and without δ; `dc` with 30 samples | see the design notes, "Mismatch model" |
| R3 conveyor margin over 0.78 nA to 20 uA | `benches/conveyor_margin.sp` (conveyor alone, codes 1 and 255, Iin 0.2 and 20 uA); whole-cell `stab` at Iin 0.2 and 20 uA | see the design notes, "Conveyor" |
| R4 vg range at 20 uA, regulator in regulation | `stab` (pm_reg at 20 uA); `ratio` prints vg_hi | see the design notes, "Regulator" |
| R5 input potential held to a few mV | `ratio` prints vin_err_mv (worst v(iin) − vin_nom) | see the design notes, "Regulator" |
| R6 off-switch leakage, on gate level | `driver_leak` bench (rows driver_on_gap, driver_on_gap_b) at typ, slow_cold and fast_hot (`docs/runs/driver_leak.txt`); `ratio` at fast_hot | driver: 0.056 mV at vg = 0.25 V, fast_hot (limit 0.1 mV), met |
| R7 worst-of-30 at slow_cold | the mismatch model's worst-of-30 Monte Carlo (`mismatch` bench) beside the `dc` rows | see the design notes, "Mismatch model" |
| R8 code-128 ratio with mismatch at 0.2 uA | `make ratio-mc` (ratio on 30 samples, outside CI) | not covered yet |
| R9 X-node against conveyor offset | `stab` and `sine` at typical | see the design notes, "Conveyor" |
