* regulator_margin: input node regulator and bias with the real ladder and bit drivers
*
* Block bench (not the whole cell): hlw_regulator + hlw_bias + hlw_gatedrive + hlw_ladder +
* 8 hlw_driver, with the bench fixture's input source (ideal Iin || 10 MOhm || 0.5 pF to vin_nom),
* iref and bits.
* Stand-ins of the bench only: the lines xo and xb are held at v(vx) by ideal VCVS (in place of
* the conveyors, which hold them there in the cell), and each conveyor's itail pin is a kit NMOS
* diode. One run is one point: .param iin and code.
* Prints at that point (name = value):
*   vg, vn0_err_mv (v(n0) - vin_nom, mV), vin_v, vx_v, vc_v (the integrator), vr_v (replica
*   source), iline_err_pct (line currents against Iin), track_ratio (itra / Iin), itra_ua,
*   itrb_ua; idd_reg_ua, idd_bias_ua, idd_drv_ua, idd_gd_ua (vdd current of each block);
*   vdd_minus_vg;
*   pm_reg_deg, ugf_hz and t_dc_db of the regulator loop, broken at vg between the regulator's
*   output and everything vg drives (its own vgs sense pin, the ladder, the drivers; the gate
*   drive's capacitor is on the regulator's side, as in hlw_core), by
*   Middlebrook's double injection; with the loop closed, the source-to-line gain
*   h_1k, h_10k, h_100k, h_1meg (|Ixo / Iin|, normalised to its value at 10 Hz) and vg_1meg
*   (|vg / n0| at 1 MHz: how far the gates ride with the input node).
* Run from the project's root with the kit's models on the source path (PDK=ihp-sg13g2 and the
* kit's .spiceinit): ngspice -b benches/regulator_margin.sp; ngspice -D iinv=2e-7 -D codev=255
* sets another point. The corner runs of the design notes replace the .lib lines below.
.param iin=10u code=128 vdd=1.2 vin_nom=0.14 iamp=0 fsig=1meg
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ip/hlw_ladder.sp
.include ip/hlw_driver.sp
.include ip/hlw_regulator.sp
.include ip/hlw_bias.sp
.include ip/hlw_gatedrive.sp
.include benches/fixture.sp
.include benches/bits.sp

* supply and code (the fixture takes them from the bench); supply ammeters, one a block
vdd vdd 0 {vdd}
vcode ncode 0 dc {code}
vmr vdd vddr 0
vmb vdd vddb 0
vmd vdd vddd 0
vmg vdd vddg 0

* blocks: the cell's iin pin is the ladder's n0
XB iref ib ta ick ifa ifb igd vddb 0 hlw_bias
XG iin vga igd vddg 0 hlw_gatedrive
XR iin vga vgl vx itra itrb ib ta ick vddr 0 hlw_regulator
XL iin xo xb vgl s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 hlw_ladder
XD7 b7 s7 sb7 vgl vddd 0 hlw_driver
XD6 b6 s6 sb6 vgl vddd 0 hlw_driver
XD5 b5 s5 sb5 vgl vddd 0 hlw_driver
XD4 b4 s4 sb4 vgl vddd 0 hlw_driver
XD3 b3 s3 sb3 vgl vddd 0 hlw_driver
XD2 b2 s2 sb2 vgl vddd 0 hlw_driver
XD1 b1 s1 sb1 vgl vddd 0 hlw_driver
XD0 b0 s0 sb0 vgl vddd 0 hlw_driver
cwg vgl 0 50f   $ estimated wire load of the vg net
cwn iin 0 30f   $ estimated wire load of the n0 net

* stand-in for the conveyors: lines held at v(vx) (ideal, bench only), currents read apart
exo xo 0 vx 0 1
exb xb 0 vx 0 1
* stand-in for the conveyors' itail pins: kit NMOS diodes, with ammeters
vta itra ta_d 0
vtb itrb tb_d 0
vfa ifa ta_d 0
vfb ifb tb_d 0
XTA ta_d ta_d 0 0 sg13_lv_nmos w=4u l=2u
XTB tb_d tb_d 0 0 sg13_lv_nmos w=4u l=2u

* loop break at vg (A = the regulator's output, B = what vg drives): probe voltage source
* (+ at B) and probe current source into A; the control block runs one, then the other
vt vgl vga dc 0 ac 1
it 0 vga dc 0 ac 0

.option method=gear reltol=1e-5
.control
set num_threads=1
if $?iinv
  alterparam iin = $iinv
  reset
end
if $?codev
  alterparam code = $codev
  reset
end
op
let iinv_a = @isrc[dc]
let vg = v(vga)
let vn0_err_mv = (v(iin) - v(vnom))*1e3
let vin_v = v(xr.vin)
let vx_v = v(vx)
let vc_v = v(xr.vc)
let vr_v = v(xr.vr)
let iline_err_pct = 100*(-i(exo) - i(exb) - iinv_a)/iinv_a
let itra_ua = i(vta)*1e6
let itrb_ua = i(vtb)*1e6
let track_ratio = i(vta)/iinv_a
let idd_reg_ua = i(vmr)*1e6
let idd_bias_ua = i(vmb)*1e6
let idd_drv_ua = i(vmd)*1e6
let idd_gd_ua = i(vmg)*1e6
let vdd_minus_vg = v(vdd) - v(vga)
print iinv_a vg vn0_err_mv vin_v vx_v vc_v vr_v iline_err_pct
print itra_ua itrb_ua track_ratio idd_reg_ua idd_bias_ua idd_drv_ua idd_gd_ua vdd_minus_vg
* Middlebrook double injection
ac dec 20 0.1 100meg
alter vt acmag = 0
alter it acmag = 1
ac dec 20 0.1 100meg
let v1 = ac1.v(vga)
let i2 = -i(vt)
let tv = -v1/(v1 + 1)
let ti = (1 - i2)/i2
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180 + 180/pi*cph(tl)
let t_dc_db = db(tl[0])
print t_dc_db
meas ac ugf_hz when tmag=1 fall=1
meas ac pm_reg_deg find tph at=ugf_hz
* loop closed: source current to line xo
alter it acmag = 0
alter isrc acmag = 1
ac dec 20 10 10meg
let h = mag(-i(exo))/mag(-i(exo)[0])
let hv = mag(v(vgl))/mag(v(iin))
meas ac h_1k find h at=1e3
meas ac h_10k find h at=1e4
meas ac h_100k find h at=1e5
meas ac h_1meg find h at=1e6
meas ac vg_1meg find hv at=1e6
.endc
.end
