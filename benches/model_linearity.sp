* model_linearity: the Verilog-A model's weight at all 256 codes at Iin = 0.2, 1, 5, 10 and 20 uA,
* and Iout/Iin at code 128 over Iin from 0.2 to 20 uA; through the fixture.
* Model deck (not a sign-off bench): the model (build/model/hlw_cell.osdi, from model/hlw_cell.va)
* with the card of model/params_typ.sp. Run from the repository's top folder by
* `make model-linearity`; figures by `python3 -m hlw.model_linearity build/records/model_linearity`.
* The model has no state that a code step disturbs, so a plain dc sweep of the code node (binary
* bits from benches/bits.sp, exact levels at whole codes) reads each code; the Gray staircase in
* time of the transistor cell's dc bench is not needed here.
.param iin=10u code=0 vin_nom=0.14 iamp=0 fsig=1meg vdd=1.2
.option reltol=1e-7 abstol=1e-15
.include model/params_typ.sp
N1 iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_model
.include benches/fixture.sp
.include benches/bits.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
.control
pre_osdi build/model/hlw_cell.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
* Iin in nA (the record's name carries it)
foreach i 200 1000 5000 10000 20000
  alterparam iin = {$i}n
  reset
  dc vcode 0 255 1
  let iout = -i(vlo)
  let ioutb = -i(vlb)
  * the current out of the iin pin: the ideal source and the 10 MOhm beside it
  let ipin = @isrc[dc] + (v(iin) - v(vnom))/10e6
  wrdata build/records/model_linearity/lin_{$i}n.dat iout ioutb ipin
end
* Iout/Iin at code 128: the ideal source swept from 0.2 to 20 uA in 0.1 uA steps
alterparam iin = 10u
alterparam code = 128
reset
dc isrc 0.2u 20u 0.1u
let iout = -i(vlo)
let ioutb = -i(vlb)
wrdata build/records/model_linearity/ratio_c128.dat iout ioutb
.endc
.end
