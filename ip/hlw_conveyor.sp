* hlw_conveyor: regulated-cascode current conveyor, one per ladder line (xo, xb).
* A fast PMOS pair whose bias follows the cascode's own current holds the line at 1 MHz; a slow
* large-area pair trims the fast pair's reference so that x sits at vx. ga (amplifier output) and
* gc (cascode and sense gates) are tied by the cell; the stability bench breaks the loop there.
.subckt hlw_conveyor x out vx itail ga gc vdd vss

* ---- output cascode: the line current flows from out through XC into x, and nowhere else ----
XC out gc x vss sg13_lv_nmos w=60u l=0.5u ng=6   $ wide: weak inversion to 20 uA (IC < 0.25), Vdsat ~0.12 V within the 0.16 V from x to out

* ---- bias master: fixed currents are fractions of I_T = current into itail (1 uA + Iin/4) ----
XNT itail itail vss vss sg13_lv_nmos w=4u l=2u   $ the itail pin diode; IC ~2 at 6 uA keeps the pin at 0.16 to 0.41 V over Iin and corners
XNTP vbp itail vss vss sg13_lv_nmos w=1u l=2u    $ 1/4 of XNT: I_T/4 into the PMOS master XPB
XPB vbp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ PMOS master diode, I_T/4

* ---- sense of the cascode's own current (no device in the signal path) ----
* XR is a diode from r to x carrying I_B/2 (half the bleeder, below), so r - x is the Vgs of a
* cascode-type device at a known current density; XS (gate gc) and XQ (gate r) share a source,
* so I(XS)/I(XQ) = (W/L ratios) * I_C/I_R: the sense current follows XC's current (line + I_B/2)
* with no threshold in it. The pair's tail follows I_T, as I_R does.
XR r r x vss sg13_lv_nmos w=2u l=2u              $ reference diode, W/L 1 = 1/120 of XC: weak inversion at I_B/2 (33 to 140 nA)
XNST s itail vss vss sg13_lv_nmos w=2u l=2u      $ sense tail I_T/2 (0.5 to 3 uA)
XS ds gc s vss sg13_lv_nmos w=1u l=0.5u          $ sense device, W/L 2 against XQ's 10: I(XS)/I(XQ) ~0.2 at full line, so the sense is near linear
XQ vdd r s vss sg13_lv_nmos w=5u l=0.5u          $ takes the rest of the tail
XPS ds ds vdd vdd sg13_lv_pmos w=1u l=1u         $ PMOS diode of the sense current (I_S ~0.19 uA at 10 uA full line)
XCB ds vdd cap_cmim w=30u l=30u                  $ 1.35 pF on the bias gates: the bias node's pole stays below the loop crossover at every current
XPFT tf ds vdd vdd sg13_lv_pmos w=72u l=1u ng=8  $ fast-pair tail, 72 x I_S: about 1.15 x the line current (11.4 uA at 10 uA full line)
XPZ z ds vdd vdd sg13_lv_pmos w=8u l=1u         $ zero-resistor current, I_tail/9 (1.2 uA at 10 uA full line): A_p = gm_F/gm_Z ~4
XPFL tf vbp vdd vdd sg13_lv_pmos w=4u l=2u       $ floor of the fast tail, I_T/12: starts the loop from gc = 0, keeps the mirror above its leakage
XPZL z vbp vdd vdd sg13_lv_pmos w=1u l=2u        $ floor of the zero-resistor current, I_T/48

* ---- fast stage: PMOS pair (x against the trimmed reference vs), NMOS mirror, output ga ----
XF1 ga x tf vdd sg13_lv_pmos w=40u l=0.5u ng=4   $ W/L 80: weak to moderate inversion at 6 uA; short for speed (the slow path trims its offset)
XF2 mf vs tf vdd sg13_lv_pmos w=40u l=0.5u ng=4  $ matched to XF1
XFM1 mf mf vss vss sg13_lv_nmos w=6u l=1.5u     $ mirror diode: W/L 4 keeps its leakage under the tail floor; L 1.5u for output resistance
XFM2 ga mf vss vss sg13_lv_nmos w=6u l=1.5u     $ mirror output into ga, not cascoded: works down to ga ~0.1 V; sets the fast gain (~30)
* zero: C_c from ga to a diode of ~gm_F/4, so A_p = gm_F * R_z ~4 at every line current
XMZ z z vss vss sg13_lv_nmos w=10u l=0.5u        $ zero resistor 1/gm (~28 kOhm at 10 uA full line); W/L 20: weak inversion, so gm tracks gm_F
XCC ga z cap_cmim w=13u l=13u                   $ C_c = 0.26 pF: with ~0.15 pF more at ga, crossover ~30 MHz at 10 uA full line

* ---- slow path: large-area PMOS pair, NMOS mirror, integrator on vs (the fast pair's reference) ----
XRI1 x xi vss rhigh w=0.5u l=68u                 $ 220 kOhm: isolates the pair's ~2 pF of gate from the line above ~350 kHz
XRI2 vx vxi vss rhigh w=0.5u l=68u               $ matched, so the pair's gate leakage drops alike on both sides
XPT t vbp vdd vdd sg13_lv_pmos w=6u l=2u         $ tail I_T/8 (0.13 to 0.75 uA)
XP1A md vxi p1 t sg13_lv_pmos w=40u l=8u ng=4    $ slow pair, vx side: 2 x 40u/8u in series, 640 um^2 (sVT 0.087 mV); W/L 2.5: weak inversion
XP1B p1 vxi t t sg13_lv_pmos w=40u l=8u ng=4     $ lower half of the stack
XP2A vs xi p2 t sg13_lv_pmos w=40u l=8u ng=4     $ x side, matched; x on the output side, so x up -> vs down -> XF2 up -> ga down
XP2B p2 xi t t sg13_lv_pmos w=40u l=8u ng=4      $ lower half of the stack
XM1A md md m1a vss sg13_lv_nmos w=16u l=4u ng=2  $ mirror diode, self-cascode top: W/L 4 (50x the stack's) holds the stack ~0.15 V above Vdsat
XM1B m1a md m1b vss sg13_lv_nmos w=6u l=10u      $ lower stack, 8 units of 6u x 10u = 480 um^2 (W/L 0.075): 0.09 mV at the input
XM1C m1b md m1c vss sg13_lv_nmos w=6u l=10u      $ unit 2
XM1D m1c md m1d vss sg13_lv_nmos w=6u l=10u      $ unit 3
XM1E m1d md m1e vss sg13_lv_nmos w=6u l=10u      $ unit 4
XM1F m1e md m1f vss sg13_lv_nmos w=6u l=10u      $ unit 5
XM1G m1f md m1g vss sg13_lv_nmos w=6u l=10u      $ unit 6
XM1H m1g md m1h vss sg13_lv_nmos w=6u l=10u      $ unit 7
XM1I m1h md vss vss sg13_lv_nmos w=6u l=10u      $ unit 8
XM2A vs md m2a vss sg13_lv_nmos w=16u l=4u ng=2  $ mirror output, matched to XM1A..I; the self-cascode adds ~7 dB of worst DC loop gain
XM2B m2a md m2b vss sg13_lv_nmos w=6u l=10u      $ unit 1
XM2C m2b md m2c vss sg13_lv_nmos w=6u l=10u      $ unit 2
XM2D m2c md m2d vss sg13_lv_nmos w=6u l=10u      $ unit 3
XM2E m2d md m2e vss sg13_lv_nmos w=6u l=10u      $ unit 4
XM2F m2e md m2f vss sg13_lv_nmos w=6u l=10u      $ unit 5
XM2G m2f md m2g vss sg13_lv_nmos w=6u l=10u      $ unit 6
XM2H m2g md m2h vss sg13_lv_nmos w=6u l=10u      $ unit 7
XM2I m2h md vss vss sg13_lv_nmos w=6u l=10u      $ unit 8
XCS vs vss cap_cmim w=82u l=82u                  $ 10 pF: slow-path unity gain 27 to 95 kHz, below the fast loop's lowest crossover (0.33 MHz)

* ---- conductance floor: bleeder I_B from x; its cancellation split between out and r ----
XPBB nbd vbp vdd vdd sg13_lv_pmos w=1.5u l=2u    $ I_T/32 into the bleeder diode; the 8-unit stacks carry about twice that
XNBD1 nbd nbd nbdi1 vss sg13_lv_nmos w=2u l=10u  $ bleeder diode, W/L 1/10 as the bleeder stack; it sets the magnitude only
XNBD2 nbdi1 nbd vss vss sg13_lv_nmos w=2u l=10u  $ lower unit of the bleeder diode
XNBC x vx nb0 vss sg13_lv_nmos w=20u l=2u        $ cascode, gate on vx; with XNCC (same gate and current) both stacks see one drain potential
XNB1 nb0 nbd nbi1 vss sg13_lv_nmos w=8u l=10u    $ bleeder: 8 units of 8u x 10u = 640 um^2
XNB2 nbi1 nbd nbi2 vss sg13_lv_nmos w=8u l=10u   $ unit 2
XNB3 nbi2 nbd nbi3 vss sg13_lv_nmos w=8u l=10u   $ unit 3
XNB4 nbi3 nbd nbi4 vss sg13_lv_nmos w=8u l=10u   $ unit 4
XNB5 nbi4 nbd nbi5 vss sg13_lv_nmos w=8u l=10u   $ unit 5
XNB6 nbi5 nbd nbi6 vss sg13_lv_nmos w=8u l=10u   $ unit 6
XNB7 nbi6 nbd nbi7 vss sg13_lv_nmos w=8u l=10u   $ unit 7
XNB8 nbi7 nbd vss vss sg13_lv_nmos w=8u l=10u    $ unit 8
XNCC pd vx nc0 vss sg13_lv_nmos w=20u l=2u       $ cascode of the cancel stack, = XNBC
XNC1 nc0 nbd nci1 vss sg13_lv_nmos w=8u l=10u    $ cancel copy of the bleeder, matched to XNB1..XNB8
XNC2 nci1 nbd nci2 vss sg13_lv_nmos w=8u l=10u   $ unit 2
XNC3 nci2 nbd nci3 vss sg13_lv_nmos w=8u l=10u   $ unit 3
XNC4 nci3 nbd nci4 vss sg13_lv_nmos w=8u l=10u   $ unit 4
XNC5 nci4 nbd nci5 vss sg13_lv_nmos w=8u l=10u   $ unit 5
XNC6 nci5 nbd nci6 vss sg13_lv_nmos w=8u l=10u   $ unit 6
XNC7 nci6 nbd nci7 vss sg13_lv_nmos w=8u l=10u   $ unit 7
XNC8 nci7 nbd vss vss sg13_lv_nmos w=8u l=10u    $ unit 8
* PMOS diode of the cancel path as two stacks of 2u so that its two copies (out, r) are of one
* geometry: only their sum matters (what r does not take, XC carries and out gets back)
XPD1 pd pd pdi1 vdd sg13_lv_pmos w=2u l=10u      $ cancel diode, stack A: 4 units of 2u x 10u
XPD2 pdi1 pd pdi2 vdd sg13_lv_pmos w=2u l=10u    $ unit 2
XPD3 pdi2 pd pdi3 vdd sg13_lv_pmos w=2u l=10u    $ unit 3
XPD4 pdi3 pd vdd vdd sg13_lv_pmos w=2u l=10u     $ unit 4
XPE1 pd pd pei1 vdd sg13_lv_pmos w=2u l=10u      $ cancel diode, stack B
XPE2 pei1 pd pei2 vdd sg13_lv_pmos w=2u l=10u    $ unit 2
XPE3 pei2 pd pei3 vdd sg13_lv_pmos w=2u l=10u    $ unit 3
XPE4 pei3 pd vdd vdd sg13_lv_pmos w=2u l=10u     $ unit 4
XPC1 out pd pci1 vdd sg13_lv_pmos w=2u l=10u     $ I_B/2 into out: returns what XC carries of the bleeder
XPC2 pci1 pd pci2 vdd sg13_lv_pmos w=2u l=10u    $ unit 2
XPC3 pci2 pd pci3 vdd sg13_lv_pmos w=2u l=10u    $ unit 3
XPC4 pci3 pd vdd vdd sg13_lv_pmos w=2u l=10u     $ unit 4
XPR1 r pd pri1 vdd sg13_lv_pmos w=2u l=10u       $ I_B/2 into the reference diode XR (and so into x)
XPR2 pri1 pd pri2 vdd sg13_lv_pmos w=2u l=10u    $ unit 2
XPR3 pri2 pd pri3 vdd sg13_lv_pmos w=2u l=10u    $ unit 3
XPR4 pri3 pd vdd vdd sg13_lv_pmos w=2u l=10u     $ unit 4
.ends hlw_conveyor
