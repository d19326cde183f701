* hlw_regulator: input node regulator of the cell. Holds the ladder's input node n0 at vin by
* setting vg (ladder gates, bit drivers' rail); makes vin and vx; tracking outputs of about Iin/4.
.subckt hlw_regulator n0 vg vgs vx itra itrb ib ta ick vdd vss

* ---- bias: the bias block sources 2 uA into ib; ten self-cascode NMOS units take it (0.2 uA a
* unit) and every NMOS tail of the block is one such unit on that line ----
XNB0 ib ib nbm0 vss sg13_lv_nmos w=4u l=1u     $ bias diode, top of unit 1 of 10: W/L 32x the lower's, which then sits at ~0.1 V of Vds
XNB0L nbm0 ib vss vss sg13_lv_nmos w=1u l=8u   $ lower device of unit 1: long (8 um^2) for matching of the tails
XNB1 ib ib nbm1 vss sg13_lv_nmos w=4u l=1u     $ unit 2 of 10
XNB1L nbm1 ib vss vss sg13_lv_nmos w=1u l=8u
XNB2 ib ib nbm2 vss sg13_lv_nmos w=4u l=1u     $ unit 3 of 10
XNB2L nbm2 ib vss vss sg13_lv_nmos w=1u l=8u
XNB3 ib ib nbm3 vss sg13_lv_nmos w=4u l=1u     $ unit 4 of 10
XNB3L nbm3 ib vss vss sg13_lv_nmos w=1u l=8u
XNB4 ib ib nbm4 vss sg13_lv_nmos w=4u l=1u     $ unit 5 of 10
XNB4L nbm4 ib vss vss sg13_lv_nmos w=1u l=8u
XNB5 ib ib nbm5 vss sg13_lv_nmos w=4u l=1u     $ unit 6 of 10
XNB5L nbm5 ib vss vss sg13_lv_nmos w=1u l=8u
XNB6 ib ib nbm6 vss sg13_lv_nmos w=4u l=1u     $ unit 7 of 10
XNB6L nbm6 ib vss vss sg13_lv_nmos w=1u l=8u
XNB7 ib ib nbm7 vss sg13_lv_nmos w=4u l=1u     $ unit 8 of 10
XNB7L nbm7 ib vss vss sg13_lv_nmos w=1u l=8u
XNB8 ib ib nbm8 vss sg13_lv_nmos w=4u l=1u     $ unit 9 of 10
XNB8L nbm8 ib vss vss sg13_lv_nmos w=1u l=8u
XNB9 ib ib nbm9 vss sg13_lv_nmos w=4u l=1u     $ unit 10 of 10
XNB9L nbm9 ib vss vss sg13_lv_nmos w=1u l=8u

* ---- reference: vin and vx from a bandgap current (Banba): I = VEB/R1 + dVEB/R2 in each core
* branch; vin = I x R3 and vx = I x R4, all ratios of one rhigh unit (w 0.5 um, l 30 um) ----
* core PNPs: the kit's vertical PNP (p+ in n-well over the substrate), base and collector at vss
XQ1 vss vss va pnpMPA a=2p p=6u     $ Q1: one unit
XQN1 vss vss qb pnpMPA a=2p p=6u    $ QN: 8 units in parallel (dVEB = UT ln 8 = 54 mV at 27 C)
XQN2 vss vss qb pnpMPA a=2p p=6u
XQN3 vss vss qb pnpMPA a=2p p=6u
XQN4 vss vss qb pnpMPA a=2p p=6u
XQN5 vss vss qb pnpMPA a=2p p=6u
XQN6 vss vss qb pnpMPA a=2p p=6u
XQN7 vss vss qb pnpMPA a=2p p=6u
XQN8 vss vss qb pnpMPA a=2p p=6u
* R1 at each core node: 28 units in two pieces, the amplifier's tap at 3/4; a piece of n units is
* n x 30 um + (n - 1) x 0.108 um long (the contacts of the units it stands for), so ratios hold
XR1A1 va ra1 vss rhigh w=0.5u l=210.65u  $ R1 (node A), upper piece: 7 units
XR1A2 ra1 vss vss rhigh w=0.5u l=632.17u $ R1 (node A), lower piece: 21 units
XR1B1 vb rb1 vss rhigh w=0.5u l=209.3u   $ R1 (node B): 0.64 % shorter than at A, so vb < va below the PNPs' knee (start-up)
XR1B2 rb1 vss vss rhigh w=0.5u l=628.12u $ R1 (node B), lower piece
XRP vb qb vss rhigh w=0.5u l=90.22u      $ R2, 3 units: dVEB/R2 is the PTAT part (about 0.2 uA)
* PMOS sources on line pg (unit 2u/16u: long for its output resistance, so the branches at
* 0.14, 0.34 and 0.6 to 0.8 V carry the same current within about 0.3 %)
XPA1 va pg vdd vdd sg13_lv_pmos w=2u l=16u   $ core branch A, unit 1 of 5
XPA2 va pg vdd vdd sg13_lv_pmos w=2u l=16u
XPA3 va pg vdd vdd sg13_lv_pmos w=2u l=16u
XPA4 va pg vdd vdd sg13_lv_pmos w=2u l=16u
XPA5 va pg vdd vdd sg13_lv_pmos w=2u l=16u
XPB1 vb pg vdd vdd sg13_lv_pmos w=2u l=16u   $ core branch B, unit 1 of 5
XPB2 vb pg vdd vdd sg13_lv_pmos w=2u l=16u
XPB3 vb pg vdd vdd sg13_lv_pmos w=2u l=16u
XPB4 vb pg vdd vdd sg13_lv_pmos w=2u l=16u
XPB5 vb pg vdd vdd sg13_lv_pmos w=2u l=16u
XPV1 vin pg vdd vdd sg13_lv_pmos w=2u l=16u  $ vin branch, unit 1 of 4 (4/5 of a core branch)
XPV2 vin pg vdd vdd sg13_lv_pmos w=2u l=16u
XPV3 vin pg vdd vdd sg13_lv_pmos w=2u l=16u
XPV4 vin pg vdd vdd sg13_lv_pmos w=2u l=16u
XPX1 vx pg vdd vdd sg13_lv_pmos w=2u l=16u   $ vx branch, unit 1 of 2 (3/5 of a core branch)
XPX2 vx pg vdd vdd sg13_lv_pmos w=2u l=16u
XPX3 vx pg vdd vdd sg13_lv_pmos w=2u l=16u
XRV vin vss vss rhigh w=0.5u l=120.32u   $ R3, 4 units: vin = 4/5 I x 4 units = 0.14 V (360 kOhm)
XRX vx vss vss rhigh w=0.5u l=391.3u     $ R4, 13 units: vx = 3/5 I x 13 units = 0.34 V (1.2 MOhm)
XCX vx vss cap_cmim w=44.7u l=44.7u        $ 3 pF: vx is 1.2 MOhm (R4); holds it against the conveyors' pairs (margin 27 -> 78 deg)
* amplifier: holds va = vb through R1's 3/4 taps (equal ratios at both nodes); NMOS pair (inputs
* at 0.47 to 0.62 V), PMOS mirror, output pg. vb rises faster than va with I (R2 in series with
* QN), so B's tap is the non-inverting input.
XBA1 bad rb1 bat vss sg13_lv_nmos w=4u l=8u   $ input at B's 3/4 tap (non-inverting, mirror side): 32 um^2 for an offset of about 0.7 mV
XBA2 pg ra1 bat vss sg13_lv_nmos w=4u l=8u    $ input at R1's 3/4 tap of node A: matched to XBA1
XBA3 bad bad vdd vdd sg13_lv_pmos w=1u l=16u   $ mirror diode at a reference unit's current density (0.1 uA): bad sits near pg, no offset
XBA4 pg bad vdd vdd sg13_lv_pmos w=1u l=16u   $ mirror output: pg
XBAT bat ib batm vss sg13_lv_nmos w=4u l=1u   $ tail, one bias unit (0.2 uA), upper device
XBATL batm ib vss vss sg13_lv_nmos w=1u l=8u  $ tail, lower device
* start-up: with the core off, va is near 0, XSU3 is off and XSU2 lifts su; the inverter XSI
* pulls sun low and the PMOS XSU1 pulls pg down until va passes about 0.35 V; from there R1's
* 0.64 % imbalance leads the amplifier up to the PMOSs' knee. Running, sun sits at vdd, above
* XSU1's source (pg): reverse-biased, hard off (a thin NMOS with VGS = 0 leaked 16 nA at 85 C)
XSU1 vss sun pg vdd sg13_lv_pmos w=1u l=1u     $ start-up pull-down of pg (source pg): on with sun low, pulls pg to about |VT|
XSU2 su vss vdd vdd sg13_lv_pmos w=0.15u l=100u $ weak pull-up of su (about 50 nA)
XSU3 su va vss vss sg13_lv_nmos w=1u l=1u      $ releases the start-up once va rises
XSIP sun su vdd vdd sg13_lv_pmos w=0.3u l=4u   $ inverter su -> sun, pull-up: holds sun at vdd against XSIN's off current
XSIN sun su vss vss sg13_lv_nmos w=0.3u l=4u   $ inverter pull-down: sun low while su is high (start-up)

* ---- error amplifier (integrator), thin oxide: PMOS pair on n0 and vin at 3 nA a side; 4-unit
* NMOS diodes with one-unit copies give 1/4 of the pair's current (gm about 20 nS) into vc, which
* integrates on 20 pF of MIM (the vg drive below has a DC gain of about 2 from vc). The helper
* adds to the tail (XHT*), never to vc: a thin device at vc leaks nanoamperes when off ----
XE1 e1 n0 te vdd sg13_lv_pmos w=4u l=4u      $ input, gate n0: weak inversion; 16 um^2 (0.55 mV of VT spread): thin gate capacitance on n0 costs gain at 1 MHz; bulk at vdd
XE2 e2 vin te vdd sg13_lv_pmos w=4u l=4u     $ input, gate vin: matched to XE1
XET te pg vdd vdd sg13_lv_pmos w=0.5u l=70u  $ tail: about 1/16 of a reference unit's current, 6 nA
XE1D1 e1 e1 vss vss sg13_lv_nmos w=0.3u l=40u  $ XE1-side diode, unit 1 of 4: W/L 1/133, so 0.75 nA sits above VGS = 0 at ff, 85 C
XE1D2 e1 e1 vss vss sg13_lv_nmos w=0.3u l=40u  $ unit 2 of 4
XE1D3 e1 e1 vss vss sg13_lv_nmos w=0.3u l=40u  $ unit 3 of 4
XE1D4 e1 e1 vss vss sg13_lv_nmos w=0.3u l=40u  $ unit 4 of 4
XE1O x1 e1 vss vss sg13_lv_nmos w=0.3u l=40u   $ copy of one unit: XE1's current / 4 into the up mirror
XE1C pu vcb x1 vss sg13_lv_nmos w=2u l=2u      $ its cascode, long (DIBL), small (its drain-gate tunnelling enters pu): XE1O's drain at vcb - VGS, as XE2O's (a thin NMOS at nA gains 14 % over 0.9 V of VDS)
XE2D1 e2 e2 vss vss sg13_lv_nmos w=0.3u l=40u  $ XE2-side diode, as XE1's
XE2D2 e2 e2 vss vss sg13_lv_nmos w=0.3u l=40u
XE2D3 e2 e2 vss vss sg13_lv_nmos w=0.3u l=40u
XE2D4 e2 e2 vss vss sg13_lv_nmos w=0.3u l=40u
XE2O x2 e2 vss vss sg13_lv_nmos w=0.3u l=40u   $ vc pull-down: XE2's current / 4
XE2C vc vcb x2 vss sg13_lv_nmos w=2u l=2u      $ cascode of XE2O, as XE1C: the two copies see the same VDS whatever vc is
* cascode bias: a diode at 240 times the cascodes' current density, so the copies' VDS is
* nUT ln 240 (5.5 UT, 0.14 to 0.24 V); while the helper boosts the tail, its excess lifts vcb
XCBP vcb pg vdd vdd sg13_lv_pmos w=0.5u l=70u   $ its current, as the tail's (6 nA)
XCBD vcb vcb vss vss sg13_lv_nmos w=0.3u l=12u  $ diode, W/L 1/40 at 6 nA: about 240 x the density of the cascodes (W/L 1 at 1.5 nA)
XHCU vcb hu vdd vdd sg13_lv_pmos w=2u l=8u    $ twice the up excess into the diode too: vcb rises with the boost, which the cascodes pass (else the copies go to triode)
XHCD vcb hd vdd vdd sg13_lv_pmos w=2u l=8u    $ the down excess, as XHCU
XEUD pu pu vdd vdd sg13_lv_pmos w=1u l=16u   $ up-mirror diode: W/L 1/16 keeps its VSD (= VSG) over 4 UT at 0.75 nA, 85 C
XEUO vc pu vdd vdd sg13_lv_pmos w=1u l=16u   $ vc pull-up: XE1's current / 4
XCI1 vc vss cap_cmim w=57.7u l=57.7u         $ integrator, 5 pF, 1 of 4 (20 pF: gm 20 nS times the drive's gain of 2 sets the crossover)
XCI2 vc vss cap_cmim w=57.7u l=57.7u         $ integrator, 5 pF, 2 of 4
XCI3 vc vss cap_cmim w=57.7u l=57.7u         $ integrator, 5 pF, 3 of 4
XCI4 vc vss cap_cmim w=57.7u l=57.7u         $ integrator, 5 pF, 4 of 4

* ---- vg drive: a weak follower of vc (gm about 0.26 uS): NMOS pair with split tails of one bias
* unit each and 3.5 MOhm between the sources. Weak, since above the loop's crossover whatever vg's
* driver conducts is taken from the signal ----
XF1 fd vc f1 vss sg13_lv_nmos w=1u l=2u      $ input, gate vc (non-inverting, mirror side); narrow: its drain-gate tunnelling enters vc
XF2 vg vg f2 vss sg13_lv_nmos w=1u l=2u      $ input, gate vg (feedback; its drain is the output)
XFT1 f1 ib ft1 vss sg13_lv_nmos w=4u l=1u    $ tail of XF1, one bias unit, upper
XFT1L ft1 ib vss vss sg13_lv_nmos w=1u l=8u  $ lower
XFT2 f2 ib ft2 vss sg13_lv_nmos w=4u l=1u    $ tail of XF2, one bias unit, upper
XFT2L ft2 ib vss vss sg13_lv_nmos w=1u l=8u  $ lower
XRD f1 f2 vss rhigh w=0.5u l=1200u            $ degeneration, 3.5 MOhm
XF3 fd fd vdd vdd sg13_lv_pmos w=8u l=2u     $ mirror diode, wide (weak inversion, VSG near |VT|): XF1 saturated with vc up to 1.05 V
XF4 vg fd vdd vdd sg13_lv_pmos w=8u l=2u     $ vg pull-up
* DC path from vc (no feedback from vg, so no conductance at vg): a degenerated NMOS
* transconductor (about 0.25 uS) mirrored into vg. It supplies the gates' tunnelling current at
* 85 C, so vc need not sit I/gm above vg: vc = (vg + VGS)/2 + I_leak / 0.5 uS, inside its range
XAX ad vc as vss sg13_lv_nmos w=0.5u l=2u    $ input, gate vc: narrow, as its drain-gate tunnelling enters vc
XRA as vss vss rhigh w=0.5u l=1200u          $ its degeneration, 3.5 MOhm as the follower's: gain about 1 against it
XAP1 ad ad vdd vdd sg13_lv_pmos w=2u l=8u    $ PMOS diode of the DC path
XAP2 vg ad vdd vdd sg13_lv_pmos w=2u l=8u    $ into vg, up to vdd - 0.1 V; long for output resistance (a conductance at vg)
* boost pair: undegenerated, its tail is the helper's current (3.6 nA at ff, 85 C while the
* helper is idle), so vg follows vc within microseconds while the helper acts
XG1 fd vc gb vss sg13_lv_nmos w=1u l=2u      $ boost input, gate vc
XG2 vg vg gb vss sg13_lv_nmos w=1u l=2u      $ boost input, gate vg

* ---- start-up helper, keyed on the filtered error: matched PMOS followers copy n0 and vin; n0's
* copy is low-passed (2.1 MOhm, 2.5 pF); two NMOS pairs at a 2:1 width ratio give a current into
* the error amplifier's tail and the boost tail only beyond about 23 mV (nUT ln 2) of error ----
XS1 n0s n0 vss n0s sg13_lv_pmos w=2u l=2u     $ follower of n0: 4 um^2 of gate on n0, its source follows (bulk at source)
XS1B n0s pg vdd vdd sg13_lv_pmos w=6u l=16u   $ source current, three reference units (~0.27 uA): over 2x the filter's draw, no slewing
XS2 vins vin vss vins sg13_lv_pmos w=2u l=2u  $ follower of vin, matched to XS1
XS2B vins pg vdd vdd sg13_lv_pmos w=6u l=16u  $ its source current, as XS1B's
XRF n0s nf vss rhigh w=0.5u l=700u           $ filter resistor, 2.1 MOhm
XCF nf vss cap_cmim w=40.8u l=40.8u           $ filter capacitor, 2.5 pF
* up pair: an excess current out of the PMOS diode XHU when nf < vins - 23 mV. At hu, XU2's
* current is sunk (through an NMOS mirror) and the two units' current is sourced, so that hu
* rests near vdd and XHU's copies are off (a thin PMOS at VSG = 0 leaks picoamperes, a thin
* NMOS at VGS = 0 nanoamperes at 85 C) while the two units take more
XU2 hud vins hut vss sg13_lv_nmos w=1u l=2u   $ gate vins, one unit
XU11 hun nf hut vss sg13_lv_nmos w=1u l=2u    $ gate nf, unit 1 of 2
XU12 hun nf hut vss sg13_lv_nmos w=1u l=2u
XUT hut ib hutm vss sg13_lv_nmos w=4u l=1u    $ tail, one bias unit, upper
XUTL hutm ib vss vss sg13_lv_nmos w=1u l=8u
XUP1 hud hud vdd vdd sg13_lv_pmos w=2u l=4u   $ PMOS diode of XU2's current
XUP2 nu hud vdd vdd sg13_lv_pmos w=2u l=4u    $ its copy to an NMOS diode
XUN1 nu nu vss vss sg13_lv_nmos w=1u l=4u     $ NMOS diode of XU2's current
XUN2 hu nu vss vss sg13_lv_nmos w=1u l=4u     $ XU2's current out of hu
XUQ1 hun hun vdd vdd sg13_lv_pmos w=2u l=4u   $ PMOS diode of the two units' current
XUQ2 hu hun vdd vdd sg13_lv_pmos w=2u l=4u    $ the two units' current into hu
XHU hu hu vdd vdd sg13_lv_pmos w=1u l=8u      $ excess diode (up): W/L 1/8, so its copies leak tens of pA at VSG = 0, 85 C
* down pair: the same with the inputs swapped, excess out of XHD when nf > vins + 23 mV
XD1 hdd nf hdt vss sg13_lv_nmos w=1u l=2u     $ gate nf, one unit
XD21 hdn vins hdt vss sg13_lv_nmos w=1u l=2u  $ gate vins, unit 1 of 2
XD22 hdn vins hdt vss sg13_lv_nmos w=1u l=2u
XDT hdt ib hdtm vss sg13_lv_nmos w=4u l=1u
XDTL hdtm ib vss vss sg13_lv_nmos w=1u l=8u
XDP1 hdd hdd vdd vdd sg13_lv_pmos w=2u l=4u
XDP2 nd hdd vdd vdd sg13_lv_pmos w=2u l=4u
XDN1 nd nd vss vss sg13_lv_nmos w=1u l=4u
XDN2 hd nd vss vss sg13_lv_nmos w=1u l=4u
XDQ1 hdn hdn vdd vdd sg13_lv_pmos w=2u l=4u
XDQ2 hd hdn vdd vdd sg13_lv_pmos w=2u l=4u
XHD hd hd vdd vdd sg13_lv_pmos w=1u l=8u      $ excess diode (down), as XHU
* outputs: four times either excess into the error amplifier's tail (up to 0.8 uA: the pair then
* steers up to 0.2 uA into or out of vc, 10 mV/us on 20 pF, as the error's sign says); either
* excess (1:1) into the NMOS diode gbd, whose copies give 5 times it to the boost tail
XHTU1 te hu vdd vdd sg13_lv_pmos w=1u l=8u    $ tail boost from the up excess, unit 1 of 4
XHTU2 te hu vdd vdd sg13_lv_pmos w=1u l=8u    $ unit 2 of 4
XHTU3 te hu vdd vdd sg13_lv_pmos w=1u l=8u
XHTU4 te hu vdd vdd sg13_lv_pmos w=1u l=8u
XHTD1 te hd vdd vdd sg13_lv_pmos w=1u l=8u    $ tail boost from the down excess, unit 1 of 4
XHTD2 te hd vdd vdd sg13_lv_pmos w=1u l=8u    $ unit 2 of 4
XHTD3 te hd vdd vdd sg13_lv_pmos w=1u l=8u
XHTD4 te hd vdd vdd sg13_lv_pmos w=1u l=8u
XHGU gbd hu vdd vdd sg13_lv_pmos w=1u l=8u    $ up excess to the boost tail's diode
XHGD gbd hd vdd vdd sg13_lv_pmos w=1u l=8u    $ down excess to the boost tail's diode
XGBD gbd gbd vss vss sg13_lv_nmos w=0.5u l=10u  $ boost tail diode: W/L 1/20, its copies off at gbd near 0 V
XGB1 gb gbd vss vss sg13_lv_nmos w=0.5u l=8u  $ boost tail, 5 x the diode's current (W/L 1/16 against 1/20, four units)
XGB2 gb gbd vss vss sg13_lv_nmos w=0.5u l=8u
XGB3 gb gbd vss vss sg13_lv_nmos w=0.5u l=8u
XGB4 gb gbd vss vss sg13_lv_nmos w=0.5u l=8u

* ---- tracking replica: eight ladder units in series carry about Iin/8; PMOS mirrors give 2x it
* (about Iin/4) to each conveyor's tail ----
XR1 r1 vgs vr vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit's W/L (0.5) at 1/16 of its area: full-size units cost ~1 % of gain at 1 MHz
XR2 r2 vgs r1 vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit
XR3 r3 vgs r2 vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit
XR4 r4 vgs r3 vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit
XR5 r5 vgs r4 vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit
XR6 r6 vgs r5 vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit
XR7 r7 vgs r6 vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit
XR8 pd vgs r7 vss sg13_lv_nmos w=1.6u l=3.2u   $ a ladder unit; drain at the PMOS diode (0.36 V or more, at or above vx)
XPD pd pd vdd vdd sg13_lv_pmos w=4u l=4u   $ PMOS diode of the replica current (25 nA to 3 uA); Iin/8, not Iin/4, saves 0.15 Iin
XPTA1 itra pd vdd vdd sg13_lv_pmos w=4u l=4u $ tracking output A, unit 1 of 2
XPTA2 itra pd vdd vdd sg13_lv_pmos w=4u l=4u $ tracking output A, unit 2 of 2
XPTB1 itrb pd vdd vdd sg13_lv_pmos w=4u l=4u $ tracking output B, unit 1 of 2
XPTB2 itrb pd vdd vdd sg13_lv_pmos w=4u l=4u $ tracking output B, unit 2 of 2
* replica-source amplifier: holds vr at vin without loading vin (gates only). A current-mirror
* OTA, so that its output gf reaches from 0.1 V to about vdd - 0.2 V: the sink's gate moves
* from 0.11 V (50 nA, fast, 85 C) to 0.67 V (5 uA, slow, -40 C).
XA1 a1 vr ta ta sg13_lv_pmos w=2u l=8u     $ input, gate vr: about 0.13 uA; when vr rises, gf rises
XA2 a2 vin ta ta sg13_lv_pmos w=2u l=8u    $ input, gate vin: matched to XA1
XA3 a1 a1 vss vss sg13_lv_nmos w=2u l=16u  $ diode load of XA1, L = 16 um for output resistance of its copy
XA4 a2 a2 vss vss sg13_lv_nmos w=2u l=16u  $ diode load of XA2
XA5 a5 a2 vss vss sg13_lv_nmos w=2u l=16u  $ 1:1 copy of XA2's current to the PMOS diode
XA7 a5 a5 vdd vdd sg13_lv_pmos w=2u l=16u  $ PMOS diode of the pull-up mirror
XA8 gf a5 vdd vdd sg13_lv_pmos w=2u l=16u  $ gf pull-up: copy of XA2's current
XA6 gf a1 vss vss sg13_lv_nmos w=2u l=16u  $ gf pull-down: copy of XA1's current
XMF vr gf vss vss sg13_lv_nmos w=1u l=4u   $ vr sink: long, so its gate stays above 0.11 V at 50 nA (fast, 85 C)
XCA gf vss cap_cmim w=44.7u l=44.7u        $ 3 pF: dominant pole of the replica-source loop, crossover under 150 kHz, below vr's pole

* ---- clamp: takes current from vin as vg rises past what the ladder needs near 11 uA. XQ, a
* grounded vg sensor of the ladder's kind, takes current beyond the 1 uA that ick brings from the
* bias; the excess comes through XCP and is copied 1:1 out of vin: vin falls while vx stays ----
XQ ick vgs vss vss sg13_lv_nmos w=0.5u l=25u   $ vg sensor: W/L 1/50 (the ladder unit's 0.5 / 25) sets the onset near 11 uA; 12.5 um^2 on vg
XCP ick ick vdd vdd sg13_lv_pmos w=2u l=8u     $ PMOS diode: supplies what XQ takes beyond ick (nothing below the onset)
XCP1 cd ick vdd vdd sg13_lv_pmos w=2u l=8u     $ copy to the NMOS diode, 1:1
XCD cd cd vss vss sg13_lv_nmos w=2u l=8u       $ NMOS diode
XCM1 vin cd vss vss sg13_lv_nmos w=2u l=8u     $ clamp sink from vin: XQ's excess into R3's 360 kOhm
.ends hlw_regulator
