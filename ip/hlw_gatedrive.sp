* hlw_gatedrive: charge-cancelling drive of vg. A PMOS follower copies n0's swing onto fs, and fs
* drives vg through MIM Ca against MIM Cb from vg to vss: the follower, outside the signal path,
* supplies most of the charge that the ladder's channels would take from the input. Below about
* 1 kHz the regulator's follower holds vg, so the regulator's slow loop still sets vg's DC level.
.subckt hlw_gatedrive n0 vg igd vdd vss
* ---- bias: the bias block sources 1 uA into igd; an NMOS mirror hands it to a PMOS diode, and
* eight copies at twice its width feed the follower ----
XGN igd igd vss vss sg13_lv_nmos w=2u l=8u    $ NMOS diode of the 1 uA from the bias block; long (16 um^2), its ratio need not be exact
XGN2 gp igd vss vss sg13_lv_nmos w=2u l=8u    $ 1:1 copy into the PMOS diode
XGP gp gp vdd vdd sg13_lv_pmos w=2u l=8u      $ PMOS diode at 1 uA, the bias block's unit (|Vov| ~0.15 V): copies saturated to fs ~0.8 V
XGS1 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ follower's source current, unit 1 of 8 (2 uA each): 16 uA, well above Ca's drive current
XGS2 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 2 of 8
XGS3 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 3 of 8
XGS4 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 4 of 8
XGS5 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 5 of 8
XGS6 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 6 of 8
XGS7 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 7 of 8
XGS8 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 8 of 8
* ---- follower and capacitors ----
XF fs n0 vss fs sg13_lv_pmos w=40u l=0.5u ng=4  $ follower of n0, well at source (gain ~1); W/L 80: 16 uA in moderate inversion, gm ~0.3 mS
XCA vg fs cap_cmim w=64.9u l=64.9u            $ Ca, 6.3 pF, top plate on vg: code-200 THD null at typical, about equal margin to both corners
XCB1 vg vss cap_cmim w=66.0u l=66.0u          $ Cb, 13.1 pF, 1 of 2: the drive's ratio rests on the two MIMs, not the ladder's gate charge
XCB2 vg vss cap_cmim w=66.0u l=66.0u          $ Cb, 2 of 2
.ends hlw_gatedrive
