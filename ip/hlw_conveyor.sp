* hlw_conveyor: regulated-cascode current conveyor (one per ladder line, xo or xb).
*
* Ports: x out vx itail ga gc vdd vss
*   x      ladder line; the ladder sinks 0 to 20 uA from it (Iin*code/256 or Iin*(256-code)/256)
*   out    output pin, at 0.6 V - 5 kOhm * I; current flows from out through XC into x
*   vx     set potential of the line (0.34 V typical, high-impedance tap); it drives gates
*          only (XP2, XNBC, XNCC): gate tunnelling, about 0.1 nA, is all it sees
*   itail  bias current I_T = 1 uA + Iin/4 flows into this pin (NMOS diode XNT to vss; the
*          pin sits at 0.16 to 0.41 V over Iin and corners)
*   ga     gain-stage output; gc  cascode gate. The top cell ties ga to gc by one net; nothing
*          inside this block connects them, so a loop probe can break the loop there.
*
* Loop: a PMOS-input folded-cascode amplifier compares x with vx and drives gc; XC is a
* source follower into x, so x up -> ga down -> x down. The dominant pole is XCG at ga. Every
* bias current is a fixed fraction of I_T, so the amplifier's transconductance follows Iin
* (design review R3). The cascode's own conductance at x is gm = I/(n*UT): at a line
* current of Iin/256 = 0.78 nA (Iin 0.2 uA) that is 25 nS, which would put the x pole near
* 5 kHz against ~1.3 pF on x (mostly the input gate). A bleeder therefore sinks a fixed
* current from x through XC at every code (the conductance floor: 65 / 180 / 280 nA at Iin
* 0.2 / 10 / 20 uA, typical), and a PMOS source copied from the same mirror, with stacks of
* the same geometry held at the same drain potential, returns it into out, so Iout carries
* only the line current (residual 0.1 nA at 0.2 uA, 0.3 to 0.7 nA at 20 uA, typical). With
* floor and tail both following I_T, the ratio of crossover to x pole at code 1 holds over Iin.
*
* Figures (conveyor margin bench, the ladder as the line, vg held; typ / slow_cold / fast_hot,
* with the earlier 7.6 pF at ga): phase margin >= 65 deg and DC loop gain >= 78 dB for line
* currents Iin/256 to Iin at Iin 0.2 and 20 uA; crossover 60 to 330 kHz; x within 0.06 mV of vx.
* In the whole cell (stab bench, vg driven from the regulator's high-impedance output) that
* left 42 deg at 20 uA, full line, typical; with 15 pF the stab bench gives 59 / 65 / 55 deg at
* 20 uA and 79 / - / 76 deg at 0.2 uA (typ / slow_cold / fast_hot). Supply current (vdd pin)
* 1.2 / 3.8 / 6.3 uA at Iin 0.2 / 10 / 20 uA, typical (7.3 uA at 20 uA, fast_hot).
* Limit: above the crossover the line is held only by XC's 1/gm, so x is not regulated at
* 1 MHz (|T| = 0.14 at 1 MHz, Iin 10 uA, full line).
*
* Offset between two instances (Pelgrom, kit sVT 3.9 mV*um NMOS, 2.2 mV*um PMOS): input pair
* 640 um^2 each (0.12 mV per instance), folding sinks 1200 um^2 each at gm/I ~16 /V against
* ~27 /V at the input (0.11 mV), mirror XP3/XP4 at 1/6 of the input current (0.08 mV);
* boosters, cascodes and tail are common-mode or divided by a cascode gain. Estimate 0.26 mV;
* 30 samples of the kit's mismatch models gave 0.26 to 0.27 mV.
*
* All MOS are sg13_lv, fingers <= 10 um (ng), L <= 10 um; longer channels are series stacks
* of identical units (instances repeated, no m=).
.subckt hlw_conveyor x out vx itail ga gc vdd vss

* ---- output cascode ----
XC out gc x vss sg13_lv_nmos w=60u l=0.5u ng=6   $ wide: weak inversion up to 20 uA (IC < 0.25), so Vdsat ~0.12 V fits the 0.16 V from x 0.34 V to out 0.5 V, and gm/I is the highest; not wider, so gc stays >= 0.30 V at fast_hot, above the folding node plus one cascode

* ---- bias master: everything is a fraction of I_T ----
XNT itail itail vss vss sg13_lv_nmos w=4u l=2u   $ the itail pin diode; IC ~2 at 6 uA keeps the pin at 0.16 to 0.41 V over Iin and corners
XNTP vbp itail vss vss sg13_lv_nmos w=1u l=2u    $ 1/4 of XNT: I_T/4 into the PMOS master XPB
XPB vbp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ PMOS master diode, I_T/4; W/L 6 keeps Vsd of its copies low (IC <= 1 at 1.5 uA)
XPT t vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=2   $ input tail = XPB: I_T/4; needs only ~0.15 V, leaving 0.25 V above the tail node at slow_cold 1.08 V
XPR vbn vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=2 $ 14/12 of XPB: 0.29 I_T into the sink reference XND (twice the sink current: the 4800 um^2 of gate on vbn settles 2.5x faster than with a half-size reference)

* ---- input pair (gates x and vx, well tied to the tail node) ----
XP1 f1 x t t sg13_lv_pmos w=80u l=8u ng=8   $ 640 um^2: sVT 0.087 mV, 0.12 mV for the pair; W/L 10 keeps it in weak inversion (gm/I ~27 /V); its 2.4 pF of gate capacitance goes to the tail node, which follows x by half: ~1.2 pF on x
XP2 f2 vx t t sg13_lv_pmos w=80u l=8u ng=8  $ matched to XP1

* ---- folding sinks: 6-unit stacks, 20u x 60u each, gates on the bias node vbn ----
* Large area and IC ~2 at 10 uA: their mismatch refers to the input at gm_s/Gm ~0.7, 0.1 mV
* of offset; Vdsat ~0.15 V leaves room for the cascode above at fast_hot.
XN11 f1 vbn s11 vss sg13_lv_nmos w=20u l=10u ng=2   $ sink of the x side, unit 1 of 6
XN12 s11 vbn s12 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 2
XN13 s12 vbn s13 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 3
XN14 s13 vbn s14 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 4
XN15 s14 vbn s15 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 5
XN16 s15 vbn vss vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 6
XN21 f2 vbn s21 vss sg13_lv_nmos w=20u l=10u ng=2   $ sink of the vx side, matched to XN11..XN16
XN22 s21 vbn s22 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 2
XN23 s22 vbn s23 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 3
XN24 s23 vbn s24 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 4
XN25 s24 vbn s25 vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 5
XN26 s25 vbn vss vss sg13_lv_nmos w=20u l=10u ng=2  $ unit 6
XND1 vbn vbn nd1 vss sg13_lv_nmos w=40u l=10u ng=4  $ sink reference: same stack at twice the width, carries 2 x sink current (from XPR)
XND2 nd1 vbn nd2 vss sg13_lv_nmos w=40u l=10u ng=4  $ unit 2
XND3 nd2 vbn nd3 vss sg13_lv_nmos w=40u l=10u ng=4  $ unit 3
XND4 nd3 vbn nd4 vss sg13_lv_nmos w=40u l=10u ng=4  $ unit 4
XND5 nd4 vbn nd5 vss sg13_lv_nmos w=40u l=10u ng=4  $ unit 5
XND6 nd5 vbn vss vss sg13_lv_nmos w=40u l=10u ng=4  $ unit 6
* Sink current = 0.146 I_T = 1.17 x the input device's I_T/8: the cascode branches carry
* I_T/48, small so that the mirror XP3/XP4 adds little offset; the boosters keep the folding
* nodes low-impedance in spite of the small branch current.

* ---- booster-regulated NMOS cascodes (the NMOS output resistance alone gave 68 dB) ----
XN3 ga b1 f1 vss sg13_lv_nmos w=4u l=2u      $ x-side cascode into ga; weak inversion, needs ~0.1 V above f1
XNA1 b1 f1 vss vss sg13_lv_nmos w=1u l=6u    $ booster: holds f1 at its own Vgs (0.17 V fast_hot to 0.38 V slow_cold), above the sinks' Vdsat and ~0.1 V under gc at the lowest code
XPA1 b1 vbp vdd vdd sg13_lv_pmos w=1.5u l=2u $ booster load, I_T/32
XN4 m b2 f2 vss sg13_lv_nmos w=4u l=2u       $ vx-side cascode into the mirror, matched to XN3
XNA2 b2 f2 vss vss sg13_lv_nmos w=1u l=6u    $ booster of the vx side: keeps f2 at the same potential as f1, so both sinks see the same Vds
XPA2 b2 vbp vdd vdd sg13_lv_pmos w=1.5u l=2u $ booster load, I_T/32

* ---- PMOS wide-swing cascode mirror (output side ga, diode side m) ----
XP3 a3 m vdd vdd sg13_lv_pmos w=6u l=6u  $ mirror, carries I_T/48; 36 um^2 at gm ~1/6 of the input's: 0.08 mV of offset (4u x 4u gave 0.12 mV); larger would pull the mirror pole toward the crossover
XP5 m vcp a3 vdd sg13_lv_pmos w=4u l=1u  $ cascode of the diode side; XP3's gate taken at its drain (wide swing)
XP4 a4 m vdd vdd sg13_lv_pmos w=6u l=6u  $ mirror output, matched to XP3
XP6 ga vcp a4 vdd sg13_lv_pmos w=4u l=1u $ output cascode; ga reaches vdd - 0.3 V (gc needs 0.71 V at slow_cold, 20 uA)

* ---- PMOS cascode gate bias ----
XNCP vcp itail vss vss sg13_lv_nmos w=0.5u l=8u $ ~I_T/32 into the vcp diode
XPCB vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=8u  $ W/L 1/16 puts vcp ~0.55 V under vdd: 0.15 to 0.2 V across XP3/XP4

* ---- conductance floor: bleeder from x and its cancellation into out ----
XPBB nbd vbp vdd vdd sg13_lv_pmos w=1.5u l=2u $ I_T/32 into the bleeder diode; the 8-unit stacks carry about twice that (65 / 180 / 280 nA at Iin 0.2 / 10 / 20 uA)
XNBD1 nbd nbd nbdi1 vss sg13_lv_nmos w=2u l=10u $ bleeder diode, W/L 1/10 as the bleeder stack (2u x 20u against 8u x 80u); it sets the magnitude only
XNBD2 nbdi1 nbd vss vss sg13_lv_nmos w=2u l=10u $ lower unit of the bleeder diode
XNBC x vx nb0 vss sg13_lv_nmos w=20u l=2u $ cascode with its gate on vx: nb0 = vx - Vgs (0.12 to 0.3 V over corners), and XNCC (same gate, same current) puts the cancel stack at the same drain potential; a separate cascode bias left the stacks 1 % apart at fast_hot
XNB1 nb0 nbd nbi1 vss sg13_lv_nmos w=8u l=10u $ bleeder: 8 units of 8u x 10u = 640 um^2 (moderate inversion, Vdsat ~0.13 V under nb0); with XPD/XPC the cancel error is ~0.9 % sigma of the bleeder current
XNB2 nbi1 nbd nbi2 vss sg13_lv_nmos w=8u l=10u $ unit 2
XNB3 nbi2 nbd nbi3 vss sg13_lv_nmos w=8u l=10u $ unit 3
XNB4 nbi3 nbd nbi4 vss sg13_lv_nmos w=8u l=10u $ unit 4
XNB5 nbi4 nbd nbi5 vss sg13_lv_nmos w=8u l=10u $ unit 5
XNB6 nbi5 nbd nbi6 vss sg13_lv_nmos w=8u l=10u $ unit 6
XNB7 nbi6 nbd nbi7 vss sg13_lv_nmos w=8u l=10u $ unit 7
XNB8 nbi7 nbd vss vss sg13_lv_nmos w=8u l=10u  $ unit 8
XNCC pd vx nc0 vss sg13_lv_nmos w=20u l=2u $ cascode of the cancel stack, = XNBC
XNC1 nc0 nbd nci1 vss sg13_lv_nmos w=8u l=10u $ cancel copy of the bleeder, matched to XNB1..XNB8
XNC2 nci1 nbd nci2 vss sg13_lv_nmos w=8u l=10u $ unit 2
XNC3 nci2 nbd nci3 vss sg13_lv_nmos w=8u l=10u $ unit 3
XNC4 nci3 nbd nci4 vss sg13_lv_nmos w=8u l=10u $ unit 4
XNC5 nci4 nbd nci5 vss sg13_lv_nmos w=8u l=10u $ unit 5
XNC6 nci5 nbd nci6 vss sg13_lv_nmos w=8u l=10u $ unit 6
XNC7 nci6 nbd nci7 vss sg13_lv_nmos w=8u l=10u $ unit 7
XNC8 nci7 nbd vss vss sg13_lv_nmos w=8u l=10u  $ unit 8


XPD1 pd pd pdi1 vdd sg13_lv_pmos w=4u l=10u $ PMOS diode of the cancel path: 4 units of 4u x 10u = 160 um^2 at IC 1 to 8; a longer, stronger-inverted stack draws more gate tunnelling current from pd than it gains in matching
XPD2 pdi1 pd pdi2 vdd sg13_lv_pmos w=4u l=10u $ unit 2
XPD3 pdi2 pd pdi3 vdd sg13_lv_pmos w=4u l=10u $ unit 3
XPD4 pdi3 pd vdd vdd sg13_lv_pmos w=4u l=10u $ unit 4
XPC1 out pd pci1 vdd sg13_lv_pmos w=4u l=10u $ cancel source into out, = XPD; its Vsd (vdd - out) is within ~0.2 V of the diode's Vsg
XPC2 pci1 pd pci2 vdd sg13_lv_pmos w=4u l=10u $ unit 2
XPC3 pci2 pd pci3 vdd sg13_lv_pmos w=4u l=10u $ unit 3
XPC4 pci3 pd vdd vdd sg13_lv_pmos w=4u l=10u $ unit 4

* ---- dominant pole ----
XCG ga vss cap_cmim w=100u l=100u $ about 15 pF at ga: crossover 60 to 200 kHz, below the x pole at code 1 (bleeder floor) and the folding, mirror and x poles at full line current; 7.6 pF left 42 deg in the whole cell at 20 uA, full line (vg not held there, the ladder loads x), 15 pF leaves 55 deg at fast_hot
.ends hlw_conveyor
