* ac: small-signal response from the source current to the iout pin current, code 255,
* Iin = 10 uA; bw_mhz by hlw.post ac (-3 dB from the value at 1 kHz).
.param iin=10u code=255 vin_nom=0.14 iamp=0 fsig=1meg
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
alter isrc ac = 1
ac dec 40 1e3 1e9
let h = -i(vlo)
let hr = real(h)
let hi = imag(h)
wrdata ac.dat hr hi
.endc
.end
