* compliance: output compliance, Iin = {iin}. Iout at code 255 against the potential of its load's
* return node (the fixture's vlo, 0.6 V nominal), then Ioutb at code 0 against vlb's. Each output
* is swept by dc sweeps that start at 0.6 V and go up to 1.2 V and down to 0.2 V in 10 mV steps,
* so that each point starts from the last one's solution. The other output's load stays at 0.6 V.
* By hlw.post compliance: the range of the return potential (and of the pin's own potential,
* 5 kOhm below it) over which the output stays within 0.5 LSB and within 1 % of its value at
* 0.6 V, and the input pin's potential at 0.6 V. (The pin's potential is read before the vector
* iout is made, which would hide the node v(iout).)
.param iin=10u code=255 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-5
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
* Iout at code 255
alter vcode dc = 255
dc vlo 0.6 1.2 0.01
let vpin = v(iout)
let iout = -i(vlo)
let viin = v(iin)
let iin = 0*iout + @isrc[dc]
wrdata comp_out_up.dat iout vpin viin iin
dc vlo 0.6 0.2 -0.01
let vpin = v(iout)
let iout = -i(vlo)
let viin = v(iin)
let iin = 0*iout + @isrc[dc]
wrdata comp_out_dn.dat iout vpin viin iin
* Ioutb at code 0
alter vcode dc = 0
dc vlb 0.6 1.2 0.01
let vpin = v(ioutb)
let iout = -i(vlb)
let viin = v(iin)
let iin = 0*iout + @isrc[dc]
wrdata comp_outb_up.dat iout vpin viin iin
dc vlb 0.6 0.2 -0.01
let vpin = v(ioutb)
let iout = -i(vlb)
let viin = v(iin)
let iin = 0*iout + @isrc[dc]
wrdata comp_outb_dn.dat iout vpin viin iin
.endc
.end
