* hlw_gatedrive: charge-cancelling drive of vg. A PMOS follower copies n0's swing onto fs; an
* rsil / rppd divider to vdd takes a share of it to mid, whose ratio falls as the temperature rises;
* an NMOS follower of mid drives vg through MIM Ca against MIM Cb from vg to vss. The followers,
* outside the signal path, supply most of the charge that the ladder's channels would take from
* the input. Below about 1 kHz the regulator's follower holds vg, so the regulator's slow loop
* still sets vg's DC level.
.subckt hlw_gatedrive n0 vg igd vdd vss
* ---- bias: the bias block sources 1 uA into igd; four NMOS copies at four times its width sink
* the NMOS follower's current ----
XGN igd igd vss vss sg13_lv_nmos w=2u l=8u    $ NMOS diode of the 1 uA from the bias block; long (16 um^2), its ratio need not be exact
XGK1 fd igd vss vss sg13_lv_nmos w=8u l=8u    $ NMOS follower's sink, unit 1 of 4 (4 uA each): 16 uA, well above Ca's drive current
XGK2 fd igd vss vss sg13_lv_nmos w=8u l=8u    $ unit 2 of 4
XGK3 fd igd vss vss sg13_lv_nmos w=8u l=8u    $ unit 3 of 4
XGK4 fd igd vss vss sg13_lv_nmos w=8u l=8u    $ unit 4 of 4
* ---- follower of n0 and the divider, which is also the follower's source current ----
XF fs n0 vss fs sg13_lv_pmos w=40u l=0.5u ng=4  $ follower of n0, well at source (gain ~1); W/L 80, moderate inversion at the divider's 10 to 17 uA
XR1 fs mid vss rsil w=0.5u l=947u               $ 13 kOhm, TC +3100 ppm/K: the divider's share falls as the temperature rises
XR2 mid vdd vss rppd w=1u l=129u                $ 34 kOhm, TC +170 ppm/K; share 0.72 at 27 C; 9.4 kOhm at mid keeps the drive's phase
* ---- NMOS follower of mid and the capacitors ----
XN vdd mid fd vss sg13_lv_nmos w=10u l=0.5u ng=2  $ follower of mid (bulk at vss, gain ~0.8); W/L 20 at 16 uA: about 3 kOhm at fd, a fifth of Ca's 14 kOhm at 1 MHz
XCA vg fd cap_cmim w=87.48u l=87.48u          $ Ca, 11.5 pF, top plate on vg: the code-200 THD null across the corners
XCB1 vg vss cap_cmim w=51.36u l=51.36u        $ Cb, 7.9 pF, 1 of 2: Ca + Cb = 19.4 pF, the load on vg that the regulator's loop is set for
XCB2 vg vss cap_cmim w=51.36u l=51.36u        $ Cb, 2 of 2
.ends hlw_gatedrive
