* hlw_regulator: input node regulator of the cell (first cut).
* Holds the ladder's input node n0 at vin by driving vg, the gate of every ladder unit and the
* supply rail of the bit drivers. vg is the output of a current-mirror OTA: a high-impedance node
* with no capacitor of its own, so the ladder's gate capacitance (about 40 pF in strong
* inversion, a few pF in weak) is the loop's dominant pole and the gates ride with the channels
* at signal frequencies. n0 falls when the ladder carries less than Iin; the OTA then raises vg.
*
* Pins
*   n0    ladder input node (the cell's iin pin), sensed at a gate only
*   vg    ladder gate / driver rail, driven
*   vgs   vg sense: gates of the tracking replica and of the clamp's vg sensor. The cell ties it
*         to vg; a loop-gain bench breaks the loop between vg and (vgs, ladder, drivers), so that
*         every loop through vg (ladder and clamp) passes the break
*   vx    line potential: the bias's 2 uA (its ivx) through 170 kOhm of rppd: 0.34 V, to gates only
*   vin   n0 set-point: the bias's 2 uA (its ivn) through 70 kOhm of rppd: 0.14 V, to gates only
*   itra, itrb  tracking outputs: about Iin/4 each, sourced into the conveyors' itail pins
*   tm    tail of the error amplifier (0.5 uA from the bias's itm)
*   ta    tail of the replica-source amplifier (0.25 uA from the bias's ita)
*   ick   clamp sense node (the bias's ick sources 1 uA into it)
*   vdd, vss
* vdd current of its own: about 0.75 uA (the two amplifiers' mirror branches) + 3 x about Iin/4
* (the replica and the two tracking outputs) + the clamp's mirror branches when it acts; the
* tails, the strings and ick are the bias's.
*
* Potentials come from a current and kit resistors, not from a VGS: vin and vx follow the rppd
* sheet corner (+9 % at slow_cold, -9 % at fast_hot) and move about 1 % over -40..85 C.
* Clamp (see its section): above about 11 uA (the vg the ladder needs there) it lowers vin while
* vx stays, so that vg stays at least 0.3 V below vdd at 20 uA at the product corners.
* Tracking: four ladder units in series (gate vg, drain a PMOS diode, source held at vin by a
* small amplifier of its own) carry about Iin/4; PMOS mirrors copy it to itra and itrb.
.subckt hlw_regulator n0 vg vgs vx vin itra itrb tm ta ick vdd vss

* ---- error amplifier: PMOS pair (inputs at 0.14 V), cascoded NMOS diode loads, 1:1 mirrors ----
* The kit's long NMOS has a low output resistance (about 8 MOhm at 0.5 uA, L = 8 um), so both
* NMOS mirrors are cascoded; each cascode gate is its diode's gate plus 0.25 uA x 175 kOhm
* (rhigh); with the cascode's lower VGS this holds the lower device at Vds of about 0.15 V. The pull-down stays saturated
* down to vg of about 0.25 V, the lowest vg seen (0.256 V, fast, 85 C, 0.2 uA).
XM1 a3 n0 tm vdd sg13_lv_pmos w=8u l=4u    $ input, gate n0: 0.25 uA in weak inversion (gm/I about 24/V), so gm of about 6 uS sets the crossover and the loads' mismatch counts for less; 32 um^2 (0.39 mV of VT spread); bulk at vdd: the body effect raises its VSG by about 0.1 V, which keeps it saturated above the loads when the clamp has taken n0 near 0 V (fast, 85 C)
XM2 a4 vin tm vdd sg13_lv_pmos w=8u l=4u   $ input, gate vin: matched to XM1
XRB3 a3 b3 vss rhigh w=0.5u l=54u          $ 175 kOhm: cascode gate a3 sits about 45 mV above the diode gate b3
XM3C b3 a3 c3 vss sg13_lv_nmos w=4u l=2u   $ cascode of the XM1-side diode: W/L 8x the lower device, so its VGS is lower
XM3 c3 b3 vss vss sg13_lv_nmos w=1u l=16u  $ XM1-side diode (gate at b3): W/L 1/16 puts it in strong inversion (gm/I about 11/V), so its mismatch refers to the input at under half; 16 um^2 keeps the b3 pole above 1 MHz
XM5 c5 b3 vss vss sg13_lv_nmos w=1u l=16u  $ 1:1 copy of XM1's current
XM5C d5 a3 c5 vss sg13_lv_nmos w=4u l=2u   $ its cascode, so the copy does not see d5's 0.6 V
XM7 d5 d5 vdd vdd sg13_lv_pmos w=4u l=8u   $ PMOS diode of the pull-up mirror: W/L 0.5 keeps |Vdsat| near 0.12 V (vg up to vdd - 0.2 V), 32 um^2 keeps the d5 pole above 2 MHz
XM8 vg d5 vdd vdd sg13_lv_pmos w=4u l=8u   $ vg pull-up: 1:1 copy of XM1's current, about 240 MOhm at 0.25 uA
XRB4 a4 b4 vss rhigh w=0.5u l=54u          $ 175 kOhm, as XRB3
XM4C b4 a4 c4 vss sg13_lv_nmos w=4u l=2u   $ cascode of the XM2-side diode
XM4 c4 b4 vss vss sg13_lv_nmos w=1u l=16u  $ XM2-side diode, as XM3
XM6 c6 b4 vss vss sg13_lv_nmos w=1u l=16u  $ vg pull-down: 1:1 copy of XM2's current
XM6C vg a4 c6 vss sg13_lv_nmos w=4u l=2u   $ its cascode: the pull-down's output resistance rises to several hundred MOhm; with XM8 about 100 MOhm at vg

* ---- resistor strings: rppd (lowest drift of the kit's resistors), 24 identical segments of
* 10.0 kOhm (w 1 um, l 38.7 um), so vx/vin is a ratio of segment counts ----
XRX1 vx sx1 vss rppd w=1u l=38.7u   $ vx string segment 1 of 17: 17 x 10 kOhm x 2 uA = 0.34 V
XRX2 sx1 sx2 vss rppd w=1u l=38.7u   $ vx string segment 2 of 17
XRX3 sx2 sx3 vss rppd w=1u l=38.7u   $ vx string segment 3 of 17
XRX4 sx3 sx4 vss rppd w=1u l=38.7u   $ vx string segment 4 of 17
XRX5 sx4 sx5 vss rppd w=1u l=38.7u   $ vx string segment 5 of 17
XRX6 sx5 sx6 vss rppd w=1u l=38.7u   $ vx string segment 6 of 17
XRX7 sx6 sx7 vss rppd w=1u l=38.7u   $ vx string segment 7 of 17
XRX8 sx7 sx8 vss rppd w=1u l=38.7u   $ vx string segment 8 of 17
XRX9 sx8 sx9 vss rppd w=1u l=38.7u   $ vx string segment 9 of 17
XRX10 sx9 sx10 vss rppd w=1u l=38.7u   $ vx string segment 10 of 17
XRX11 sx10 sx11 vss rppd w=1u l=38.7u   $ vx string segment 11 of 17
XRX12 sx11 sx12 vss rppd w=1u l=38.7u   $ vx string segment 12 of 17
XRX13 sx12 sx13 vss rppd w=1u l=38.7u   $ vx string segment 13 of 17
XRX14 sx13 sx14 vss rppd w=1u l=38.7u   $ vx string segment 14 of 17
XRX15 sx14 sx15 vss rppd w=1u l=38.7u   $ vx string segment 15 of 17
XRX16 sx15 sx16 vss rppd w=1u l=38.7u   $ vx string segment 16 of 17
XRX17 sx16 vss vss rppd w=1u l=38.7u   $ vx string segment 17 of 17
XRN1 vin sn1 vss rppd w=1u l=38.7u   $ vin string segment 1 of 7: 7 x 10 kOhm x 2 uA = 0.14 V
XRN2 sn1 sn2 vss rppd w=1u l=38.7u   $ vin string segment 2 of 7
XRN3 sn2 sn3 vss rppd w=1u l=38.7u   $ vin string segment 3 of 7
XRN4 sn3 sn4 vss rppd w=1u l=38.7u   $ vin string segment 4 of 7
XRN5 sn4 sn5 vss rppd w=1u l=38.7u   $ vin string segment 5 of 7
XRN6 sn5 sn6 vss rppd w=1u l=38.7u   $ vin string segment 6 of 7
XRN7 sn6 vss vss rppd w=1u l=38.7u   $ vin string segment 7 of 7

* ---- tracking replica: four ladder units in series carry about Iin/4 ----
XR1 r1 vgs vr vss sg13_lv_nmos w=6.4u l=12.8u   $ a ladder unit (W/L 6.4u/12.8u, as in hlw_ladder), source at vr, held at vin; the four in series act as one unit of 4x the length
XR2 r2 vgs r1 vss sg13_lv_nmos w=6.4u l=12.8u   $ a ladder unit
XR3 r3 vgs r2 vss sg13_lv_nmos w=6.4u l=12.8u   $ a ladder unit
XR4 pd vgs r3 vss sg13_lv_nmos w=6.4u l=12.8u   $ a ladder unit, drain at the PMOS diode (0.36 V or more, at or above vx, so the replica is a little more saturated than the ladder)
XPD pd pd vdd vdd sg13_lv_pmos w=4u l=4u   $ PMOS diode of the replica current (0.05 to 5 uA; |Vov| under 0.25 V at 5 uA)
XPTA itra pd vdd vdd sg13_lv_pmos w=4u l=4u $ tracking output A, 1:1
XPTB itrb pd vdd vdd sg13_lv_pmos w=4u l=4u $ tracking output B, 1:1
* replica-source amplifier: holds vr at vin without loading vin (gates only) or vx. A
* current-mirror OTA, so that its output gf reaches from 0.1 V to about vdd - 0.2 V: the sink's gate
* moves from 0.11 V (50 nA, fast, 85 C) to 0.67 V (5 uA, slow, -40 C).
XA1 a1 vr ta ta sg13_lv_pmos w=2u l=8u     $ input, gate vr: about 0.13 uA; when vr rises, gf rises
XA2 a2 vin ta ta sg13_lv_pmos w=2u l=8u    $ input, gate vin: matched to XA1
XA3 a1 a1 vss vss sg13_lv_nmos w=2u l=16u  $ diode load of XA1, L = 16 um for output resistance of its copy
XA4 a2 a2 vss vss sg13_lv_nmos w=2u l=16u  $ diode load of XA2
XA5 a5 a2 vss vss sg13_lv_nmos w=2u l=16u  $ 1:1 copy of XA2's current to the PMOS diode
XA7 a5 a5 vdd vdd sg13_lv_pmos w=2u l=16u  $ PMOS diode of the pull-up mirror
XA8 gf a5 vdd vdd sg13_lv_pmos w=2u l=16u  $ gf pull-up: copy of XA2's current
XA6 gf a1 vss vss sg13_lv_nmos w=2u l=16u  $ gf pull-down: copy of XA1's current
XMF vr gf vss vss sg13_lv_nmos w=1u l=4u   $ vr sink: long, so its gate stays above 0.11 V at 50 nA (fast, 85 C); triode at 5 uA, where gf is still below vdd - 0.4 V
XCA gf vss cap_cmim w=44.7u l=44.7u        $ 3 pF: dominant pole of the replica-source loop, its crossover (under 150 kHz) below the vr node's pole at 0.2 uA (the replica's source capacitance over its 50 nA)

* ---- clamp: takes current from vin as vg rises past the value the ladder needs near 11 uA.
* XQ is a vg sensor of the ladder's kind (NMOS, long, in strong inversion like the ladder at
* high current), grounded: it passes 1 uA at vg of 0.73 V (typical; 0.72 slow_cold, 0.74
* fast_hot, 0.63 to 0.83 V at the crossings), a little above the ladder's vg at 10 uA at each.
* ick brings 1 uA from the bias; what XQ takes beyond it comes through the PMOS diode XCP and is
* copied 4x out of vin (XCP1-2, XCD, XCM1-2). vin falls while vx stays, so the ladder's drop
* grows and it needs less vg: at 20 uA vin is 0.08 to 0.10 V and vg at least 0.3 V below vdd
* at the product corners. Proportional, about 0.8 V of vin per volt of vg above the onset,
* until XCM leaves saturation with vin near 0.03 V ----
XQ ick vgs vss vss sg13_lv_nmos w=0.5u l=25u   $ vg sensor: W/L 1/50 sets the 1 uA onset near 0.73 V; 12.5 um^2 of gate on vg
XCP ick ick vdd vdd sg13_lv_pmos w=2u l=8u     $ PMOS diode: supplies what XQ takes beyond ick (nothing below the onset)
XCP1 cd ick vdd vdd sg13_lv_pmos w=2u l=8u     $ copy to the NMOS diode, unit 1 of 2
XCP2 cd ick vdd vdd sg13_lv_pmos w=2u l=8u     $ copy, unit 2 of 2
XCD cd cd vss vss sg13_lv_nmos w=2u l=8u       $ NMOS diode
XCM1 vin cd vss vss sg13_lv_nmos w=2u l=8u     $ clamp sink from vin, unit 1 of 2 (4x XQ's excess in all)
XCM2 vin cd vss vss sg13_lv_nmos w=2u l=8u     $ clamp sink from vin, unit 2 of 2
.ends hlw_regulator
