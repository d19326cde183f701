* conveyor_margin: loop margin of one hlw_conveyor on a real ladder line.
*
* One conveyor holds line xb of the real ladder (ip/hlw_ladder.sp with its bit drivers); the
* other line xo is held at vx by an ideal bench source (it stands for the second conveyor).
* Fixture (ideal, bench only): Iin out of n0 in parallel with 10 MOhm and 0.5 pF returned to
* vin_nom = 0.14 V; vg set by an ideal servo that holds n0 at vin_nom at DC and is open at AC
* (1 GH), the gates then held still by 1 uF; the tail 1 uA + Iin/4 into itail from its own
* node; vx = 0.34 V behind a 20 kOhm tap; out loaded by 5 kOhm || 1 pF to 0.6 V; a 0 V
* source between the conveyor's x pin and the line reads the line current.
* Loop gain: Middlebrook's double injection at the ga/gc break (a voltage source in series,
* then a current injected at ga): T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -V(ga)/V(gc) and
* Ti = i(driver)/i(load); the break keeps the loading on both sides.
* Cases: Iin = 0.2 uA and 20 uA, line current Iin/256 (code 255: xb carries only the
* termination leg) and Iin (code 0: every leg on xb).
* Prints, per case: pm_deg, ugf_hz, dc_gain_db (|T| at 10 mHz), dx_mv = V(x) - V(vx) at DC,
* iout_err_na = Iout - line current, idd_ua (conveyor vdd pin); then the worst case
* (pm_deg, ugf_hz at it, dc_gain_db, dx_mv), and at Iin = 10 uA, code 128 the Pelgrom
* estimate of the offset between two conveyors, sigma_delta_mv, from device areas and the
* operating point (input pair, folding sinks, PMOS mirror; the rest is common-mode or
* divided by a cascode gain).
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
cg vg 0 1u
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
* the conveyor on line xb; loop broken at ga/gc; vxl reads the line current
xcv xcx out vx itail ga gc vddc 0 hlw_conveyor
vxl xcx xb dc 0
vinj gc ga dc 0 ac 0
iinj 0 ga dc 0 ac 0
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
let pmw = 1000
let ugfw = 0
let dcgw = 1000
let dxw = 0
foreach ii 2e-7 2e-5
 foreach cc 255 0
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
  if abs(dx) > abs(dxw)
   let dxw = dx
  end
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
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
  let ugf_hz = 0
  let phu = -180
  meas ac fcross when tmag=1 cross=last
  let ugf_hz = fcross
  meas ac phcross find tph at=fcross
  let phu = phcross
  let pm = 180+phu
  let dcg = db(tt[0])
  if $cc = 255
   echo "case iin=$ii line=Iin/256 (code 255)"
  else
   echo "case iin=$ii line=Iin (code 0)"
  end
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf_hz"
  echo "dc_gain_db = $&dcg"
  echo "dx_mv = $dxs"
  echo "iout_err_na = $ierrs"
  echo "idd_ua = $idds"
  if pm < pmw
   let pmw = pm
   let ugfw = ugf_hz
  end
  if dcg < dcgw
   let dcgw = dcg
  end
  destroy all
 end
end
echo "worst of the four cases"
echo "pm_deg = $&pmw"
echo "ugf_hz = $&ugfw"
echo "dc_gain_db = $&dcgw"
echo "dx_mv = $&dxw"
if abs(dxw) > 1
 echo "x is NOT within 1 mV of vx"
end

* ---- offset estimate at Iin = 10 uA, code 128 (both lines at Iin/2) ----
alterparam iin=1e-5
alterparam code=128
reset
op
let gm_in = @n.xcv.xp1.nsg13_lv_pmos[gm]
let i_in = @n.xcv.xp1.nsg13_lv_pmos[ids]
let gm_pm = @n.xcv.xp3.nsg13_lv_pmos[gm]
let i_pm = @n.xcv.xp3.nsg13_lv_pmos[ids]
let i_s = @n.xcv.xn11.nsg13_lv_nmos[ids]
* composite transconductance of the 6-unit sink stack (all gates moved together, drain
* held): solve the series chain unit by unit from the bottom, i = gm*(vg-vs) - gmb*vs +
* gds*(vd-vs), for a trial current of 0 and 1 A, and interpolate to the top drain at 0
let gmv = vector(6)
let gmbv = vector(6)
let gdsv = vector(6)
let gmv[0] = @n.xcv.xn11.nsg13_lv_nmos[gm]
let gmbv[0] = @n.xcv.xn11.nsg13_lv_nmos[gmb]
let gdsv[0] = @n.xcv.xn11.nsg13_lv_nmos[gds]
let gmv[1] = @n.xcv.xn12.nsg13_lv_nmos[gm]
let gmbv[1] = @n.xcv.xn12.nsg13_lv_nmos[gmb]
let gdsv[1] = @n.xcv.xn12.nsg13_lv_nmos[gds]
let gmv[2] = @n.xcv.xn13.nsg13_lv_nmos[gm]
let gmbv[2] = @n.xcv.xn13.nsg13_lv_nmos[gmb]
let gdsv[2] = @n.xcv.xn13.nsg13_lv_nmos[gds]
let gmv[3] = @n.xcv.xn14.nsg13_lv_nmos[gm]
let gmbv[3] = @n.xcv.xn14.nsg13_lv_nmos[gmb]
let gdsv[3] = @n.xcv.xn14.nsg13_lv_nmos[gds]
let gmv[4] = @n.xcv.xn15.nsg13_lv_nmos[gm]
let gmbv[4] = @n.xcv.xn15.nsg13_lv_nmos[gmb]
let gdsv[4] = @n.xcv.xn15.nsg13_lv_nmos[gds]
let gmv[5] = @n.xcv.xn16.nsg13_lv_nmos[gm]
let gmbv[5] = @n.xcv.xn16.nsg13_lv_nmos[gmb]
let gdsv[5] = @n.xcv.xn16.nsg13_lv_nmos[gds]
let fres = vector(2)
let trial = 0
while trial < 2
 let vs = 0
 let j = 5
 while j > 0
  let vs = vs + (trial - gmv[j]*(1-vs) + gmbv[j]*vs)/gdsv[j]
  let j = j - 1
 end
 let fres[trial] = gmv[0]*(1-vs) - gmbv[0]*vs - gdsv[0]*vs - trial
 let trial = trial + 1
end
let gm_s = fres[0]/(fres[0]-fres[1])
* Pelgrom terms (mV*um and %*um from the kit's mismatch model), areas in um^2
let a_vtn = 3.9
let a_vtp = 2.2
let a_bn = 0.005
let a_bp = 0.0033
let wl_in = 80*8
let wl_s = 20*60
let wl_pm = 6*6
let v_in = (a_vtp/sqrt(wl_in))^2 + (a_bp/sqrt(wl_in)*1000*i_in/gm_in)^2
let v_s = (a_vtn/sqrt(wl_s)*gm_s/gm_in)^2 + (a_bn/sqrt(wl_s)*1000*i_s/gm_in)^2
let v_pm = (a_vtp/sqrt(wl_pm)*gm_pm/gm_in)^2 + (a_bp/sqrt(wl_pm)*1000*i_pm/gm_in)^2
* each term is one device; a pair counts twice, and two conveyors double the variance again
let sig_one = sqrt(2*(v_in+v_s+v_pm))
let sigma_delta_mv = sqrt(2)*sig_one
let c_in = sqrt(2*v_in)
let c_s = sqrt(2*v_s)
let c_pm = sqrt(2*v_pm)
let gmi_s = gm_s/i_s
let gmi_in = gm_in/i_in
echo "offset parts of one conveyor (mV): input pair $&c_in, sinks $&c_s, PMOS mirror $&c_pm"
let gmi_pm = gm_pm/i_pm
let ua_in = 1e6*i_in
let ua_s = 1e6*i_s
let ua_pm = 1e6*i_pm
echo "gm/I (1/V): input $&gmi_in, sink stack $&gmi_s, mirror $&gmi_pm; currents (uA): input $&ua_in, sink $&ua_s, mirror $&ua_pm"
echo "sigma_delta_mv = $&sigma_delta_mv"
.endc
.end
