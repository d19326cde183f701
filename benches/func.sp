* func: start-up from a supply ramp, then codes 0, 1, 32, 128, 255 stepped at the pins (100 ps
* edges), Iin = 10 uA. By hlw.post func: weight_err_lsb (|256 * Iout/Iin - code|, worst of the
* five, each averaged over the last 2 us of its 30 us plateau) and t_start_us (the last time
* before the first step that the input node is 1 mV or more from where it settles).
.param iin=10u code=0 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-4
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
.include benches/bits.sp
* supply ramp from 0 over 10 us; code 0 until 100 us, then a new code every 30 us (the regulator
* recovers from the switch-gate charge that a many-bit step draws from the vg rail)
vdd vdd 0 pwl(0 0 10u {vdd})
vcode ncode 0 pwl(0 0 100u 0 100.0001u 1 130u 1 130.0001u 32 160u 32 160.0001u 128 190u 128 190.0001u 255 220u 255)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 220u 0 20n uic
let iout = -i(vlo)
let code = v(ncode)
let viin = v(iin)
let iin = 0*iout + @isrc[dc]
wrdata func.dat code iout iin viin
.endc
.end
