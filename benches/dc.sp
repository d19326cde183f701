* dc: the weight at all 256 codes, Iin = 10 uA; INL and DNL by hlw.post dc
* Figures: inl_lsb (|INL| worst), dnl_lsb (|DNL| worst), inl_mid_lsb (signed INL at code 128).
.param iin=10u code=0 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-5 itl2=10
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* At the cold corner plain Newton iteration fails at every whole-code step (the bit drivers'
* outputs jump by vg) and each point goes through gmin stepping: about 20 to 25 minutes a sample
* there, against about 1 minute at the other corners. A sweep in fractions of a code (the
* fixture's linear bit edges) aborts at a code midpoint there, so the whole-code sweep stays;
* itl2 = 10 hands a point that will not converge to gmin stepping sooner (about 13 % less time
* at the cold corner, the same tolerances).
dc vcode 0 255 1
let iout = -i(vlo)
let ioutb = -i(vlb)
let iin = 0*iout + @isrc[dc]
wrdata dc.dat iout ioutb iin
.endc
.end
