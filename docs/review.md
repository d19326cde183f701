# Review table: the plan's design-review findings and what covers them

Each finding of the design review of the plan (R1 to R9) with the test or run that covers it in
this project, and its result. "Not covered yet" says so plainly, with the reason. All figures are
schematic simulations; each names its run. "stab", "sine", "ac", "ratio", "func", "dc" are the
whole-cell benches, run by `signoff sim signoff/hacladderweight.toml BENCH --corner C` at the
commit that added this table (the README's table lists the same figures).

| finding | test or run | result |
|---|---|---|
| R1 stored channel charge at 1 MHz | ladder alone: `python3 -m hlw.ladder_study` (typical; `docs/runs/ladder_study.txt`) and the mismatch model's ladder-only AC runs; the vg-drive comparison in both; whole cell: `sine` and `ac` at three corners | high-impedance vg kept (ladder alone at the chosen unit: 5.98 MHz against 2.47 MHz with vg held). Whole cell: bandwidth 3.18 to 3.58 MHz (limit 5), amplitude error up to 21 LSB at code 255 (limit 1), THD −33 dBc (limit −50): unmet, listed |
| R2 line-offset INL ≈ 227·share·δ/ΔV | `mismatch` bench (prediction with the offset: 0.105 LSB σ of INL at 128, offset share 0.017 LSB, typical); the model's check of the 227·e peak; `dc` with 30 samples | model: 227.5·e at code 85 (known-answer check); measured σ(INL@128) at typical in the README's table; goal inl_sigma_ratio holds it within 1.5 |
| R3 conveyor margin over 0.78 nA to 20 uA | `benches/conveyor_margin.sp` (conveyor alone, four cases, three corners: PM ≥ 65°); whole-cell `stab` at Iin 0.2 and 20 uA, codes 1, 128, 255 | stab: 55.5° worst (fast_hot, 20 uA, full line), met at every corner after the conveyor's compensation was doubled (design notes) |
| R4 vg range at 20 uA, regulator in regulation | `stab` (pm_regulator at 0.2 and 20 uA, three corners); `ratio` prints vg_hi; the regulator's own bench at five crossings | pm_regulator 65.4° worst (slow_cold, 0.2 uA), met; vg at 20 uA 0.76 to 0.83 V; at the crossing ss, 85 C, 1.08 V vg is 0.15 V below vdd (target 0.2 V), still in regulation |
| R5 input potential held to a few mV | `ratio` prints vin_err_mv; the regulator's bench at the corners | not met: vin = iref × rppd moves with the sheet corner, 0.128 to 0.152 V (target ±8 mV); the clamp lowers vin by design at 20 uA (41 to 98 mV); gain_flatness misses at slow_cold (2.08 %), listed |
| R6 off-switch leakage, on gate level | `driver_leak` bench (rows driver_on_gap, driver_on_gap_b), three corners; `ratio` at fast_hot | on gate 0.056 mV below vg at vg = 0.25 V, fast_hot (limit 0.1 mV): met; vg at 0.2 uA fast_hot 0.257 V (floor 0.25 V): met |
| R7 worst-of-30 at slow_cold | the mismatch model's Monte Carlo of the linearised ladder (90th percentile of the worst of 30) beside the `dc` rows | model at 10 uA, slow_cold: INL 0.57, DNL 0.72 LSB (limits 1 and 0.75); `dc` at typical and fast_hot in the README's table; the slow_cold `dc` mismatch run was not run by hand (about 25 minutes a sample, see the design notes): CI's whole run makes it |
| R8 code-128 ratio with mismatch at 0.2 uA | `make ratio-mc` (outside CI) | not covered yet: not run in this first cut; the rows inl_range and dnl_range (dc with 30 samples at 0.2 and 20 uA) cover the same spread at all codes |
| R9 X-node against conveyor offset | conveyor bench (offset σ 0.26 mV between two instances from 30 samples); `stab` and `sine` | offset met (≤ 0.3 mV); the X-node budget (≥ 15 MHz) is not: the line is held only to the loop's 60 to 200 kHz crossover, which is the main cause of the unmet 1 MHz rows |
