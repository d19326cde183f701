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
* start-up: with the core off, va is near 0, XSU3 is off and XSU2 lifts su, so XSU1 pulls pg down
* until va passes about 0.35 V; from there R1's 0.64 % imbalance leads the amplifier up to the
* PNPs' knee
XSU1 pg su vss vss sg13_hv_nmos w=1u l=1u      $ start-up pull-down of pg; thick oxide: leaks nothing into pg with su near 0 V
XSU2 su vss vdd vdd sg13_lv_pmos w=0.15u l=100u $ weak pull-up of su (about 50 nA)
XSU3 su va vss vss sg13_lv_nmos w=1u l=1u      $ releases the start-up once va rises

* ---- error amplifier (integrator): thick-oxide PMOS pair on n0 and vin at 3 nA a side; 4-unit
* NMOS diodes with one-unit copies give 1/4 of the pair's current (gm about 20 nS) into vc, which
* integrates on 10 pF of MIM ----
XE1 e1 n0 te vdd sg13_hv_pmos w=8u l=8u      $ input, gate n0: weak inversion; 64 um^2 (0.56 mV of VT spread); bulk at vdd (body effect)
XE2 e2 vin te vdd sg13_hv_pmos w=8u l=8u     $ input, gate vin: matched to XE1
XET te pg vdd vdd sg13_lv_pmos w=0.5u l=70u  $ tail: about 1/16 of a reference unit's current, 6 nA
XE1D1 e1 e1 vss vss sg13_hv_nmos w=4u l=16u  $ XE1-side diode, unit 1 of 4: 64 um^2, so a copy is within about 2 % (0.7 mV at the input)
XE1D2 e1 e1 vss vss sg13_hv_nmos w=4u l=16u  $ unit 2 of 4
XE1D3 e1 e1 vss vss sg13_hv_nmos w=4u l=16u  $ unit 3 of 4
XE1D4 e1 e1 vss vss sg13_hv_nmos w=4u l=16u  $ unit 4 of 4
XE1O pu e1 vss vss sg13_hv_nmos w=4u l=16u   $ copy of one unit: XE1's current / 4 into the up mirror
XE2D1 e2 e2 vss vss sg13_hv_nmos w=4u l=16u  $ XE2-side diode, as XE1's
XE2D2 e2 e2 vss vss sg13_hv_nmos w=4u l=16u
XE2D3 e2 e2 vss vss sg13_hv_nmos w=4u l=16u
XE2D4 e2 e2 vss vss sg13_hv_nmos w=4u l=16u
XE2O vc e2 vss vss sg13_hv_nmos w=4u l=16u   $ vc pull-down: XE2's current / 4; tens of GOhm at under 1 nA, for a DC loop gain of 54 to 73 dB
XEUD pu pu vdd vdd sg13_hv_pmos w=4u l=16u   $ up-mirror diode
XEUO vc pu vdd vdd sg13_hv_pmos w=4u l=16u   $ vc pull-up: XE1's current / 4
XCI1 vc vss cap_cmim w=57.7u l=57.7u         $ integrator, 5 pF, 1 of 2 (10 pF sets the crossover with gm of about 20 nS)
XCI2 vc vss cap_cmim w=57.7u l=57.7u         $ integrator, 5 pF, 2 of 2

* ---- vg drive: a weak follower of vc (gm about 0.26 uS): NMOS pair with split tails of one bias
* unit each and 3.5 MOhm between the sources. Weak, since above the loop's crossover whatever vg's
* driver conducts is taken from the signal ----
XF1 fd vc f1 vss sg13_lv_nmos w=2u l=2u      $ input, gate vc (non-inverting, mirror side)
XF2 vg vg f2 vss sg13_lv_nmos w=2u l=2u      $ input, gate vg (feedback; its drain is the output)
XFT1 f1 ib ft1 vss sg13_lv_nmos w=4u l=1u    $ tail of XF1, one bias unit, upper
XFT1L ft1 ib vss vss sg13_lv_nmos w=1u l=8u  $ lower
XFT2 f2 ib ft2 vss sg13_lv_nmos w=4u l=1u    $ tail of XF2, one bias unit, upper
XFT2L ft2 ib vss vss sg13_lv_nmos w=1u l=8u  $ lower
XRD f1 f2 vss rhigh w=0.5u l=1200u            $ degeneration, 3.5 MOhm
XF3 fd fd vdd vdd sg13_lv_pmos w=8u l=2u     $ mirror diode, wide (weak inversion, VSG near |VT|): XF1 saturated with vc up to 1.05 V
XF4 vg fd vdd vdd sg13_lv_pmos w=8u l=2u     $ vg pull-up
* boost pair: undegenerated, its tail is the helper's current (none while the helper is idle),
* so vg follows vc within microseconds while the helper moves vc
XG1 fd vc gb vss sg13_lv_nmos w=2u l=2u      $ boost input, gate vc
XG2 vg vg gb vss sg13_lv_nmos w=2u l=2u      $ boost input, gate vg

* ---- start-up helper, keyed on the filtered error: matched PMOS followers copy n0 and vin; n0's
* copy is low-passed (2.1 MOhm, 2.5 pF); two NMOS pairs at a 2:1 width ratio give a current into or
* out of vc, and into the boost tail, only beyond about 23 mV (nUT ln 2) of error either way ----
XS1 n0s n0 vss n0s sg13_lv_pmos w=2u l=2u     $ follower of n0: 4 um^2 of gate on n0, its source follows (bulk at source)
XS1B n0s pg vdd vdd sg13_lv_pmos w=6u l=16u   $ source current, three reference units (~0.27 uA): over 2x the filter's draw, no slewing
XS2 vins vin vss vins sg13_lv_pmos w=2u l=2u  $ follower of vin, matched to XS1
XS2B vins pg vdd vdd sg13_lv_pmos w=6u l=16u  $ its source current, as XS1B's
XRF n0s nf vss rhigh w=0.5u l=700u           $ filter resistor, 2.1 MOhm
XCF nf vss cap_cmim w=40.8u l=40.8u           $ filter capacitor, 2.5 pF
* up pair: a current at eu when nf < vins - 23 mV. Each side's current is brought to eu by a
* mirror (XU2's sourced, the two units' sunk), so that eu rests near 0 V, fully off, while the
* two units take more, and the excess diode XUE has eu to itself when XU2 takes more
XU2 hud vins hut vss sg13_lv_nmos w=1u l=2u   $ gate vins, one unit
XU11 hun nf hut vss sg13_lv_nmos w=1u l=2u    $ gate nf, unit 1 of 2
XU12 hun nf hut vss sg13_lv_nmos w=1u l=2u
XUT hut ib hutm vss sg13_lv_nmos w=4u l=1u    $ tail, one bias unit, upper
XUTL hutm ib vss vss sg13_lv_nmos w=1u l=8u
XUP1 hud hud vdd vdd sg13_lv_pmos w=2u l=4u   $ PMOS diode of XU2's current
XUP2 eu hud vdd vdd sg13_lv_pmos w=2u l=4u    $ XU2's current into eu
XUQ1 hun hun vdd vdd sg13_lv_pmos w=2u l=4u   $ PMOS diode of the two units' current
XUQ2 nu hun vdd vdd sg13_lv_pmos w=2u l=4u    $ its copy to an NMOS diode
XUN1 nu nu vss vss sg13_lv_nmos w=1u l=4u     $ NMOS diode of the two units' current
XUN2 eu nu vss vss sg13_lv_nmos w=1u l=4u     $ the two units' current out of eu
XUE eu eu vss vss sg13_hv_nmos w=2u l=1u      $ excess diode (2 units); thick oxide (VT ~0.5 V): femtoamperes into vc with eu near 0 V
XUE2 eu eu vss vss sg13_hv_nmos w=2u l=1u
* down pair: a current at ed when nf > vins + 23 mV, as the up pair with the inputs swapped
XD1 hdd nf hdt vss sg13_lv_nmos w=1u l=2u     $ gate nf, one unit
XD21 hdn vins hdt vss sg13_lv_nmos w=1u l=2u  $ gate vins, unit 1 of 2
XD22 hdn vins hdt vss sg13_lv_nmos w=1u l=2u
XDT hdt ib hdtm vss sg13_lv_nmos w=4u l=1u
XDTL hdtm ib vss vss sg13_lv_nmos w=1u l=8u
XDP1 hdd hdd vdd vdd sg13_lv_pmos w=2u l=4u
XDP2 ed hdd vdd vdd sg13_lv_pmos w=2u l=4u
XDQ1 hdn hdn vdd vdd sg13_lv_pmos w=2u l=4u
XDQ2 nd hdn vdd vdd sg13_lv_pmos w=2u l=4u
XDN1 nd nd vss vss sg13_lv_nmos w=1u l=4u
XDN2 ed nd vss vss sg13_lv_nmos w=1u l=4u
XDE ed ed vss vss sg13_hv_nmos w=2u l=1u      $ excess diode (2 units)
XDE2 ed ed vss vss sg13_hv_nmos w=2u l=1u
* outputs: half the excess into (up) or out of (down) vc; five times it into the boost tail
XUO upp eu vss vss sg13_hv_nmos w=2u l=1u     $ copy of the up excess / 2
XUPD upp upp vdd vdd sg13_hv_pmos w=2u l=1u   $ PMOS diode of the up output (thick oxide, as its copy)
XUPO vc upp vdd vdd sg13_hv_pmos w=2u l=1u    $ up current into vc, 0.1 uA at most (vc at 10 mV/us); thick oxide: thin leaks 0.1 nA at 85 C
XDO vc ed vss vss sg13_hv_nmos w=2u l=1u      $ down current out of vc (0.1 uA at most)
XUB1 gb eu vss vss sg13_hv_nmos w=2u l=1u     $ boost tail from the up excess, unit 1 of 10 (5x the excess)
XUB2 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB3 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB4 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB5 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB6 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB7 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB8 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB9 gb eu vss vss sg13_hv_nmos w=2u l=1u
XUB10 gb eu vss vss sg13_hv_nmos w=2u l=1u
XDB1 gb ed vss vss sg13_hv_nmos w=2u l=1u     $ boost tail from the down excess, unit 1 of 10
XDB2 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB3 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB4 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB5 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB6 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB7 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB8 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB9 gb ed vss vss sg13_hv_nmos w=2u l=1u
XDB10 gb ed vss vss sg13_hv_nmos w=2u l=1u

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
