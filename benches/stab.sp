* stab: loop gain of each conveyor at codes 1, 128 and 255, and of the input node regulator at
* code 128, by double injection (hlw.loopgain) at each loop's break in hlw_core; at Iin = {iin}.
* Figures by hlw.post stab: pm_conv_deg (worst of both conveyors and the three codes), pm_reg_deg.
* Probe of a loop: voltage source vpX (+ at the driven side, - at the driving side) and current
* source ipX into the driving side; one is given ac 1 per run, the other ac 0.
.param iin=10u code=128 vin_nom=0.14 iamp=0 fsig=1meg
.option method=gear reltol=1e-5
.include ip/hlw_core.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 gaa gca gab gcb vgr vgl hlw_core
vpa gca gaa dc 0 ac 0
ipa 0 gaa dc 0 ac 0
vpb gcb gab dc 0 ac 0
ipb 0 gab dc 0 ac 0
vpr vgl vgr dc 0 ac 0
ipr 0 vgr dc 0 ac 0
.include benches/fixture.sp
.include benches/bits.sp
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 1 128 255
  alter vcode dc = $c
  * conveyor A
  alter vpa ac = 1
  ac dec 20 10 1e10
  let v1r = real(v(gaa))
  let v1i = imag(v(gaa))
  wrdata stab_v_conva_c{$c}.dat v1r v1i
  alter vpa ac = 0
  alter ipa ac = 1
  ac dec 20 10 1e10
  let i2r = real(-i(vpa))
  let i2i = imag(-i(vpa))
  wrdata stab_i_conva_c{$c}.dat i2r i2i
  alter ipa ac = 0
  * conveyor B
  alter vpb ac = 1
  ac dec 20 10 1e10
  let v1r = real(v(gab))
  let v1i = imag(v(gab))
  wrdata stab_v_convb_c{$c}.dat v1r v1i
  alter vpb ac = 0
  alter ipb ac = 1
  ac dec 20 10 1e10
  let i2r = real(-i(vpb))
  let i2i = imag(-i(vpb))
  wrdata stab_i_convb_c{$c}.dat i2r i2i
  alter ipb ac = 0
end
* regulator, code 128
alter vcode dc = 128
alter vpr ac = 1
ac dec 20 1e-1 1e10
let v1r = real(v(vgr))
let v1i = imag(v(vgr))
wrdata stab_v_reg.dat v1r v1i
alter vpr ac = 0
alter ipr ac = 1
ac dec 20 1e-1 1e10
let i2r = real(-i(vpr))
let i2i = imag(-i(vpr))
wrdata stab_i_reg.dat i2r i2i
.endc
.end
