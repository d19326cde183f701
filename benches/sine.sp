* sine: 1 MHz sine of 5 uA peak on 10 uA at codes 32, 128, 200 and 255; coherent DFT of Iout
* over the last 4 periods by hlw.post sine. Figures: thd_dbc (code 200, H2 to H5), amp_err_lsb
* (|256 * Aout/Ain - code|, worst of 32, 128 and 255); the swing of the input pin (its share of
* the source current goes into the 10 MOhm and 0.5 pF) and of both lines at each code.
.param iin=10u code=32 vin_nom=0.14 iamp=5u fsig=1meg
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
foreach c 32 128 200 255
  alter vcode dc = $c
  tran 1n 6u 0 1n
  let iout = -i(vlo)
  let vpin = v(iin)
  let vxo = v(xdut.xcore.xo)
  let vxb = v(xdut.xcore.xb)
  wrdata sine_{$c}.dat iout vpin vxo vxb
end
.endc
.end
