* dc: the weight at all 256 codes, Iin = {iin}; INL and DNL by hlw.post dc
* Figures: inl_lsb (|INL| worst), dnl_lsb (|DNL| worst), inl_mid_lsb (signed INL at code 128).
.param iin=10u code=0 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-5
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
.include benches/bits_gray.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The sweep runs through the codes in Gray order (one bit a step) in steps of 1/20 of a step, so
* that each bit edge is a continuation path. A whole-code sweep makes every step a jump of the
* drivers' outputs by vg, which plain Newton iteration misses at the cold corner on every step
* that turns a bit on (gmin stepping then takes 2 to 3 s a point). The post keeps the points at
* which every bit sits at a full level (whole positions) and orders them by code.
dc vcode 0 255.01 0.05
let iout = -i(vlo)
let ioutb = -i(vlb)
* the current out of the iin pin: the ideal source and the 10 MOhm beside it
let ipin = @isrc[dc] + (v(iin) - v(vnom))/10e6
let code = 128*(v(nb7) gt v(vdd)/2) + 64*(v(nb6) gt v(vdd)/2) + 32*(v(nb5) gt v(vdd)/2) + 16*(v(nb4) gt v(vdd)/2) + 8*(v(nb3) gt v(vdd)/2) + 4*(v(nb2) gt v(vdd)/2) + 2*(v(nb1) gt v(vdd)/2) + (v(nb0) gt v(vdd)/2)
let edge = 4*v(vdd) - (abs(v(nb7) - v(vdd)/2) + abs(v(nb6) - v(vdd)/2) + abs(v(nb5) - v(vdd)/2) + abs(v(nb4) - v(vdd)/2) + abs(v(nb3) - v(vdd)/2) + abs(v(nb2) - v(vdd)/2) + abs(v(nb1) - v(vdd)/2) + abs(v(nb0) - v(vdd)/2))
wrdata dc.dat code edge iout ioutb ipin
.endc
.end
