* hlw_driver: one weight bit to the gate pair of its ladder switches: s = vg when b = 1, else 0;
* sb the complement. A vdd inverter makes bn; the two output inverters run from the vg rail.
.subckt hlw_driver b s sb vg vdd vss
XP1 bn b vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ vdd inverter for bn: minimum-size, one gate load
XN1 bn b vss vss sg13_lv_nmos w=0.3u l=0.13u   $ vdd inverter for bn
XP2 s bn vg vg sg13_lv_pmos w=8u l=0.13u       $ s pull-up to vg, well at vg: wide, as a gate at 0 gives it only |Vgs| = vg
XN2 s bn vss vss sg13_lv_nmos w=0.15u l=40u    $ s pull-down, narrow and long: small off leakage and small crowbar current from the vg rail
XP3 sb b vg vg sg13_lv_pmos w=8u l=0.13u       $ sb pull-up to vg, well at vg, as XP2
XN3 sb b vss vss sg13_lv_nmos w=0.15u l=40u    $ sb pull-down, as XN2
.ends hlw_driver
