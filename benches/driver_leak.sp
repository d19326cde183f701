* driver_leak: bit drivers on the vg rail at its lowest and highest level, each output loaded by
* a ladder switch gate (design review R6: an on gate within 0.1 mV of vg at 85 C).
* Prints on_gap_s_mv_lo/_hi (vg - v(s) of a driver with b = 1) and on_gap_sb_mv_lo/_hi (vg - v(sb)
* of a driver with b = 0), in mV, at vg = 0.25 V (lo) and at vg = 0.9 V (hi).
.include ip/hlw_driver.sp
vdd vdd 0 {vdd}
vvg vg 0 0.25
rb1 vdd b1 2k
rb0 0 b0 2k
xd1 b1 s1 sb1 vg vdd 0 hlw_driver
xd0 b0 s0 sb0 vg vdd 0 hlw_driver
* loads: the gate of one ladder unit on each output, source and drain at the ladder's potentials
XL1 xo s1 a 0 sg13_lv_nmos w=6.4u l=12.8u
XL2 xb sb1 a 0 sg13_lv_nmos w=6.4u l=12.8u
XL3 xo s0 a 0 sg13_lv_nmos w=6.4u l=12.8u
XL4 xb sb0 a 0 sg13_lv_nmos w=6.4u l=12.8u
vxo xo 0 0.34
vxb xb 0 0.34
va a 0 0.3
.control
set num_threads=1
op
let gs = 1000*(v(vg) - v(s1))
let gsb = 1000*(v(vg) - v(sb0))
echo "on_gap_s_mv_lo = $&gs"
echo "on_gap_sb_mv_lo = $&gsb"
alter vvg dc = 0.9
op
let gs = 1000*(v(vg) - v(s1))
let gsb = 1000*(v(vg) - v(sb0))
echo "on_gap_s_mv_hi = $&gs"
echo "on_gap_sb_mv_hi = $&gsb"
.endc
.end
