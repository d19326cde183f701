* dc: the weight at all 256 codes, Iin = {iin}; INL and DNL by hlw.post dc
* Figures: inl_lsb (|INL| worst), dnl_lsb (|DNL| worst), inl_mid_lsb (signed INL at code 128).
* A slow staircase: the codes in Gray order (one bit a step, benches/bits_gray.sp), each bit edge
* a 2 us ramp, then 150 us at the code; the post reads each code at the end of its plateau and
* checks that it has settled. The transient carries the ladder's gate charge on vg through
* each driver's switching, which a DC sweep has to find by Newton iteration alone (it failed on a
* share of the bit edges, and ngspice's fallback from zero takes seconds a point; design notes,
* "dc bench: convergence" and "dc bench: a staircase in time").
.param iin=10u code=0 vin_nom=0.14 iamp=0 fsig=1meg tplat=150u tramp=2u
* Second-order Gear without its truncation-error control (trtol): steps are held by Newton
* convergence, the pulse corners and the 25 us maximum step, and the records are read on settled
* plateaus; reltol 1e-3 reads the same INL and DNL as 1e-4 to within 0.001 LSB (design notes,
* "dc bench: a staircase in time").
.option method=gear maxord=2 trtol=1000 reltol=1e-3 chgtol=1e-16
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
.include benches/bits_gray.sp
vdd vdd 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* to the end of the last plateau: 255 x (tplat + tramp) + tplat
tran 1u 38.91m 0 25u
let iout = -i(vlo)
let ioutb = -i(vlb)
* the current out of the iin pin: the ideal source and the 10 MOhm beside it
let ipin = @isrc[dc] + (v(iin) - v(vnom))/10e6
let code = 128*(v(nb7) gt v(vdd)/2) + 64*(v(nb6) gt v(vdd)/2) + 32*(v(nb5) gt v(vdd)/2) + 16*(v(nb4) gt v(vdd)/2) + 8*(v(nb3) gt v(vdd)/2) + 4*(v(nb2) gt v(vdd)/2) + 2*(v(nb1) gt v(vdd)/2) + (v(nb0) gt v(vdd)/2)
let edge = 4*v(vdd) - (abs(v(nb7) - v(vdd)/2) + abs(v(nb6) - v(vdd)/2) + abs(v(nb5) - v(vdd)/2) + abs(v(nb4) - v(vdd)/2) + abs(v(nb3) - v(vdd)/2) + abs(v(nb2) - v(vdd)/2) + abs(v(nb1) - v(vdd)/2) + abs(v(nb0) - v(vdd)/2))
wrdata dc.dat code edge iout ioutb ipin
.endc
.end
