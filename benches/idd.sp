* idd: mean supply current over the last 1 us of a transient, code 128, Iin = 10 uA.
* The reference (own node) and the signal currents (source and loads) are not in vdd.
.param iin=10u code=128 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-4
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
.include benches/bits.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 3u
let idd = -i(vdd)
wrdata idd.dat idd
.endc
.end
