* two_tone: two sines of 2.5 uA peak each, at 0.9 and 1.1 MHz, on Iin = {iin}, code 200. Both
* tones are whole multiples of 100 kHz, so the last 10 us of the record hold whole periods of
* each tone and of every product of them; the first 3 us let the cell settle from its operating
* point. The fixture's source carries the 0.9 MHz tone; a second ideal source beside it, returned
* to the same node, carries the 1.1 MHz tone. By hlw.post two_tone (coherent DFT of Iout over the
* last 10 us): im3_dbc (the larger of 2f1-f2 and 2f2-f1 against the smaller output tone), im2_dbc
* (the larger of f2-f1 and f1+f2, likewise), the output tones' amplitudes and the frequencies.
.param iin=10u code=200 vin_nom=0.14 iamp=2.5u fsig=0.9meg f2=1.1meg
.option method=gear reltol=1e-4
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
.include benches/bits.sp
isrc2 iin vnom dc 0 sin(0 {iamp} {f2})
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 13u 0 1n
let iout = -i(vlo)
let vpin = v(iin)
wrdata two_tone.dat iout vpin
.endc
.end
