* hlw_driver: one weight bit to the gate pair of its ladder switches.
* b is a static CMOS bit (0 / vdd). s = vg when b = 1, else 0; sb is its complement.
* The first inverter runs from vdd and makes bn; the two output inverters run from the vg
* rail (0.25 to 0.9 V) and take full-swing inputs (b, bn), so their PMOS are fully off when
* their output is low and no static current flows. The loads are ladder gates only (64 um^2,
* about 1 pF each), and the bits are static, so the output inverters are sized for leakage,
* not speed: an on gate must sit within 0.1 mV of vg at 85 C (design review R6).
.subckt hlw_driver b s sb vg vdd vss
XP1 bn b vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ vdd inverter for bn: minimum-size, one gate load
XN1 bn b vss vss sg13_lv_nmos w=0.3u l=0.13u   $ vdd inverter for bn
XP2 s bn vg vg sg13_lv_pmos w=8u l=0.13u       $ s pull-up to vg, well at vg (no body effect): gate at 0 gives only |Vgs| = vg, so it is wide: at vg = 0.25 V, 85 C, fast, 2u left s 0.27 mV below vg, 8u leaves < 0.1 mV
XN2 s bn vss vss sg13_lv_nmos w=0.15u l=4u     $ s pull-down: narrow and long, so its off leakage at 85 C stays far below the pull-up's subthreshold on current
XP3 sb b vg vg sg13_lv_pmos w=8u l=0.13u       $ sb pull-up to vg, well at vg, as XP2
XN3 sb b vss vss sg13_lv_nmos w=0.15u l=4u     $ sb pull-down, as XN2
.ends hlw_driver
