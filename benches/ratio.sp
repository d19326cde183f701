* ratio: Iout/Iin at code 128 over Iin from 0.2 to 20 uA, 8 points a decade; by hlw.post ratio
* Figures: ratio_var_pct (peak-to-peak of Iout/Iin as % of its value at 10 uA), vin_err_mv
* (worst |v(iin) - vin_nom|), vg_lo and vg_hi (the ladder's gate at 0.2 and 20 uA).
.param iin=10u code=128 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-5
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
.include benches/bits.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
.control
set num_threads=1
echo "iin iout ioutb viin vg" > ratio.dat
foreach val 2e-7 2.67e-7 3.56e-7 4.74e-7 6.32e-7 8.43e-7 1.12e-6 1.5e-6 2e-6 2.67e-6 3.56e-6 4.74e-6 6.32e-6 8.43e-6 1e-5 1.12e-5 1.5e-5 2e-5
  alter isrc dc = $val
  op
  let io = -i(vlo)
  let iob = -i(vlb)
  let vn = v(iin)
  let vgg = v(xdut.vg)
  echo "$val $&io $&iob $&vn $&vgg" >> ratio.dat
end
.endc
.end
