* model_two_tone: two-tone linearity of the Verilog-A model at code 200, through the fixture.
* Model deck (not a sign-off bench): the model (build/model/hlw_cell.osdi, from model/hlw_cell.va)
* with the card of model/params_typ.sp. Run from the repository's top folder by `make two-tone`;
* figures by `python3 -m hlw.twotone build/records/two_tone`.
* Input: the fixture's source at 10 uA with no sine of its own (iamp = 0), and two tones of equal
* amplitude beside it, 0.95 and 1.05 MHz: both on a 50 kHz grid, as are the products 2f1-f2
* (0.85 MHz), 2f2-f1 (1.15 MHz), f2-f1 and f1+f2, so that 20 us hold whole periods of each.
* The tone amplitude is stepped from 0.5 to 4 uA (2.5 uA is the headline point: 5 uA peak in all,
* as the sine bench). Each run: 5 us to settle (the pole and the loads settle in well under 1 us),
* then the 20 us record. A fixed 2 ns step (tmax) and reltol 1e-7 hold the numerical floor of the
* products near -140 dBc.
.param iin=10u code=200 vin_nom=0.14 iamp=0 fsig=1meg vdd=1.2 atone=2.5u f1=0.95meg f2=1.05meg
.option method=gear reltol=1e-7 abstol=1e-15
.include model/params_typ.sp
N1 iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_model
.include benches/fixture.sp
.include benches/bits.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
* the two tones: current out of the iin pin, of the same sense as the fixture's isrc
it1 iin vnom dc 0 sin(0 {atone} {f1})
it2 iin vnom dc 0 sin(0 {atone} {f2})
.control
pre_osdi build/model/hlw_cell.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
* tone amplitude in nA (the record's name carries it)
foreach a 500 1000 1500 2000 2500 3000 4000
  alterparam atone = {$a}n
  reset
  tran 2n 25u 0 2n
  let iout = -i(vlo)
  wrdata build/records/two_tone/tt_{$a}n.dat iout
end
.endc
.end
