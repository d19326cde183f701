* hlw_gatedrive: charge-cancelling drive of vg. A PMOS follower copies n0's swing onto fs, and fs
* drives vg through MIM Ca against MIM Cb from vg to vss, so that at signal frequencies vg rides at
* about 0.27 of n0's swing (the floating gate's own ratio is about 0.22): the follower, outside the
* signal path, supplies most of the charge that the ladder's channels would take from the input.
* Below about 1 kHz the regulator's follower holds vg (Ca and Cb are then only load on vg), so the
* regulator's slow loop still sets vg's DC level; the drive's own loop (n0, follower, vg, ladder,
* n0) lies inside the regulator's loop break at vgr.
.subckt hlw_gatedrive n0 vg igd vdd vss
* ---- bias: the bias block sources 1 uA into igd; an NMOS mirror hands it to a PMOS diode, and
* eight copies at twice its width feed the follower ----
XGN igd igd vss vss sg13_lv_nmos w=2u l=8u    $ NMOS diode of the 1 uA from the bias block; long (16 um^2), its ratio need not be exact
XGN2 gp igd vss vss sg13_lv_nmos w=2u l=8u    $ 1:1 copy into the PMOS diode
XGP gp gp vdd vdd sg13_lv_pmos w=2u l=8u      $ PMOS diode at 1 uA: the bias block's unit (|Vov| about 0.15 V), so its copies stay saturated with fs up to about 0.8 V at vdd = 1.08 V
XGS1 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ follower's source current, unit 1 of 8 (2 uA each): 16 uA, so that the drive current into Ca (about 3.5 uA peak at 1 MHz) stays a small part of it
XGS2 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 2 of 8
XGS3 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 3 of 8
XGS4 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 4 of 8
XGS5 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 5 of 8
XGS6 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 6 of 8
XGS7 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 7 of 8
XGS8 fs gp vdd vdd sg13_lv_pmos w=4u l=8u     $ unit 8 of 8
* ---- follower and capacitors ----
XF fs n0 vss fs sg13_lv_pmos w=40u l=0.5u ng=4  $ follower of n0: gate only on n0; well at its source (gain near 1, no body effect); four 10 um fingers; W/L 80 puts 16 uA in moderate inversion, gm about 0.3 mS: 3 kOhm, a tenth of Ca's 26 kOhm at 1 MHz, so the drive lags by a few degrees only
XCA vg fs cap_cmim w=64.9u l=64.9u            $ Ca, 6.3 pF (top plate on vg, bottom plate on the follower's low-impedance output): the code-200 THD null lies near 6.2 to 6.5 pF at typical, above 6.9 at slow_cold and below 5.7 at fast_hot (Ca sweeps with Cb 13.1 pF); 6.3 pF gives both ends about equal margin. Ca/(Ca+Cb) = 0.33
XCB1 vg vss cap_cmim w=66.0u l=66.0u          $ Cb, 13.1 pF, 1 of 2: with Ca, about half the ladder's gate capacitance at 10 uA, so that the ratio of the drive rests on the two MIMs more than on the ladder's gate charge (without Cb, at the same code-255 error, THD at code 200 was 2 dB worse)
XCB2 vg vss cap_cmim w=66.0u l=66.0u          $ Cb, 2 of 2
.ends hlw_gatedrive
