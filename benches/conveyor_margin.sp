* conveyor_margin: loop margin and line impedance of one hlw_conveyor on a real ladder line.
*
* One conveyor holds line xb of the real ladder (ip/hlw_ladder.sp with its bit drivers); the
* other line xo is held at vx by an ideal bench source (it stands for the second conveyor).
* Fixture (ideal, bench only): Iin out of n0 in parallel with 10 MOhm and 0.5 pF returned to
* vin_nom = 0.14 V; vg set by an ideal servo that holds n0 at vin_nom at DC and is open at AC
* (1 GH) with no capacitor on vg, so the gates float at AC as they do in the cell (the input
* node regulator crosses over at or below 1 kHz); the tail 1 uA + Iin/4 into itail from its own
* node; vx = 0.34 V behind 20 kOhm; out loaded by 5 kOhm || 1 pF to 0.6 V; a 0 V source between
* the conveyor's x pin and the line reads the line current.
* Loop gain: Middlebrook's double injection at the ga/gc break (a voltage source in series,
* then a current injected at ga): T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -V(ga)/V(gc) and
* Ti = i(driver)/i(load); the break keeps the loading on both sides.
* Line impedance: with the loop closed, 1 A of AC current into the line; z1m_ohm is
* |V(x)/I(into the conveyor's x pin)| at 1 MHz, the conveyor's own input impedance.
* Cases: Iin = 0.2, 10 and 20 uA; codes 255, 240, 192, 128, 0, that is line currents Iin/256,
* Iin/16, Iin/4, Iin/2 and Iin on xb.
* Prints, per case: pm_deg, ugf_hz, dc_gain_db (|T| at 10 mHz), z1m_ohm, dx_mv = V(x) - V(vx)
* at DC, iout_err_na = Iout - line current, idd_ua (conveyor vdd pin); then the worst phase
* margin and DC gain of all cases and the line impedance at Iin = 10 uA, full line (code 0).
* The offset between two conveyors is benches/conveyor_offset.sp (kit mismatch models).
* Corner: the three lines below (models, .temp, vdd) are the typical corner; slow_cold is
* mos_ss, res_wcs, cap_wcs, -40 C, 1.08 V; fast_hot is mos_ff, res_bcs, cap_bcs, 85 C, 1.32 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ip/hlw_ladder.sp
.include ip/hlw_driver.sp
.include ip/hlw_conveyor.sp
.param iin=2e-7 code=0 vxv=0.34 vin_nom=0.14

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
* input source and the ideal vg servo (limited to 0..1.6 V so the DC solution stays physical)
vnom vnom 0 {vin_nom}
isrc n0 vnom dc {iin}
rsrc n0 vnom 10meg
csrc n0 vnom 0.5p
bg vgi 0 v=0.8+0.8*tanh(1000*(v(vnom)-v(n0)))
lg vgi vg 1g
.nodeset v(vg)=0.6 v(xb)=0.34 v(gc)=0.5 v(ga)=0.5
* the other line, held at vx
vxo xo 0 {vxv}
* vx tap
vvx vxs 0 {vxv}
rvx vxs vx 20k
cvx vx 0 1p
* tail current from its own node
vts vts 0 {vdd}
itl vts itail dc {1u+iin/4}
* next-stage load
vlo nlo 0 0.6
rlo nlo out 5k
clo nlo out 1p
* the conveyor on line xb; loop broken at ga/gc; vxl reads the line current; iz drives the line
xcv xcx out vx itail ga gc vddc 0 hlw_conveyor
vxl xcx xb dc 0
vinj gc ga dc 0 ac 0
iinj 0 ga dc 0 ac 0
iz 0 xb dc 0 ac 0
* ladder and bit drivers (bits as ideal levels: static)
xl n0 xo xb vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 hlw_ladder
vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
xd7 b7 s7 sb7 vg vdd 0 hlw_driver
xd6 b6 s6 sb6 vg vdd 0 hlw_driver
xd5 b5 s5 sb5 vg vdd 0 hlw_driver
xd4 b4 s4 sb4 vg vdd 0 hlw_driver
xd3 b3 s3 sb3 vg vdd 0 hlw_driver
xd2 b2 s2 sb2 vg vdd 0 hlw_driver
xd1 b1 s1 sb1 vg vdd 0 hlw_driver
xd0 b0 s0 sb0 vg vdd 0 hlw_driver

.control
set num_threads=1
set pmw = 1000
set dcgw = 1000
set zfull = 0
foreach ii 2e-7 1e-5 2e-5
 foreach cc 255 240 192 128 0
  alterparam iin=$ii
  alterparam code=$cc
  reset
  op
  let dx = 1000*(v(xcx)-v(vx))
  let ierr = 1e9*(-i(vlo)-i(vxl))
  let idd = -1e6*i(vddc)
  set dxs = $&dx
  set ierrs = $&ierr
  set idds = $&idd
  * loop gain
  alter @vinj[acmag]=1
  ac dec 20 0.01 1g
  let tv = -v(ga)/v(gc)
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 20 0.01 1g
  let ib = -i(vinj)
  let ti = (1-ib)/ib
  let tt = (ac1.tv*ti-1)/(ac1.tv+ti+2)
  let tmag = mag(tt)
  let tph = 180/pi*cph(tt)
  meas ac fcross when tmag=1 cross=1
  meas ac phcross find tph at=fcross
  let pm = 180+phcross
  let dcg = db(tt[0])
  set pms = $&pm
  set ugfs = $&fcross
  set dcgs = $&dcg
  alter @iinj[acmag]=0
  * line impedance at 1 MHz, loop closed
  alter @iz[acmag]=1
  ac lin 1 1e6 1e6
  let zc = mag(v(xb)/(-i(vxl)))
  set zs = $&zc
  alter @iz[acmag]=0
  echo "case iin=$ii code=$cc (line current Iin*(256-code)/256 on xb)"
  echo "pm_deg = $pms"
  echo "ugf_hz = $ugfs"
  echo "dc_gain_db = $dcgs"
  echo "z1m_ohm = $zs"
  echo "dx_mv = $dxs"
  echo "iout_err_na = $ierrs"
  echo "idd_ua = $idds"
  if $pms < $pmw
   set pmw = $pms
  end
  if $dcgs < $dcgw
   set dcgw = $dcgs
  end
  if $ii = 1e-5
   if $cc = 0
    set zfull = $zs
   end
  end
  destroy all
 end
end
echo "worst of the cases"
echo "pm_deg = $pmw"
echo "dc_gain_db = $dcgw"
echo "line impedance at 1 MHz, Iin 10 uA, full line"
echo "z1m_ohm = $zfull"
.endc
.end
