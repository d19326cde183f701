* ratio: Iout/Iin at code 128 over Iin from 0.2 to 20 uA, 8 points a decade and 10 uA; by hlw.post ratio
* Figures: ratio_var_pct (peak-to-peak of Iout/Iin as % of its value at 10 uA), vin_err_mv
* (worst |v(iin) - vin_nom|), vg_lo and vg_hi (the ladder's gate at 0.2 and 20 uA).
* One dc sweep from 20 uA down to 0.2 uA, so that each point starts from the last one's solution
* (a fresh operating point at 0.356 uA, fast_hot, needed ngspice's transient fallback). The
* fixture's ideal source is set to 0 A and a current source of the same sense beside it takes
* the sweep's values: the sweep variable is the point's index, mapped by a table to its current.
.param iin=0 code=128 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-5
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
.include benches/bits.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
* the swept input: index 0 .. 17 -> 20 uA .. 0.2 uA; vpt reads its current (Iin of every figure)
vidx nidx 0 dc 0
bsw iin nsw i = pwl(v(nidx), 0,2e-5, 1,1.5e-5, 2,1.12e-5, 3,1e-5, 4,8.43e-6, 5,6.32e-6,
+ 6,4.74e-6, 7,3.56e-6, 8,2.67e-6, 9,2e-6, 10,1.5e-6, 11,1.12e-6, 12,8.43e-7, 13,6.32e-7,
+ 14,4.74e-7, 15,3.56e-7, 16,2.67e-7, 17,2e-7)
vpt nsw vnom 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vidx 0 17 1
let viin = v(iin)
let iin = i(vpt)
let iout = -i(vlo)
let ioutb = -i(vlb)
let vg = v(xdut.vg)
wrdata ratio.dat iin iout ioutb viin vg
.endc
.end
