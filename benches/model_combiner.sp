* model_combiner: four weight cells (the Verilog-A model) as a signed 4-tap combiner on one shared
* differential load, cancelling an interferer. Model deck (not a sign-off bench): the model
* (build/model/hlw_cell.osdi, from model/hlw_cell.va) with the card of model/params_typ.sp; the
* codes c1 .. c4 come from `python3 -m hlw.combiner search`, which reads this deck's scenario and
* writes build/records/combiner/codes.sp. Run from the top folder by `make combiner`; figures by
* `python3 -m hlw.combiner post benches/model_combiner.sp build/records/combiner`.
*
* Scenario: each tap's input holds 10 uA, a wanted tone at fw and an interferer at fi, with the
* tap's own amplitude (awk, aik, A) and phase (pwk, pik, degrees): the wanted tone arrives with
* 30 degrees more at each tap, the interferer with 100 degrees more and amplitudes 3 uA x 1.0,
* 0.95, 1.05, 0.9 (as at four taps of an array with the two signals from different directions).
* fw = 1 MHz and fi = 1.25 MHz are both whole multiples of 250 kHz, and no product of order 2 or 3
* of either falls on the other, so a 16 us record (4 periods of 250 kHz) reads both apart.
.param vdd=1.2 vin_nom=0.14 idc=10u fw=1meg fi=1.25meg
.param aw1=1u aw2=1u aw3=1u aw4=1u pw1=0 pw2=30 pw3=60 pw4=90
.param ai1=3u ai2=2.85u ai3=3.15u ai4=2.7u pi1=0 pi2=100 pi3=200 pi4=300
.include build/records/combiner/codes.sp
.option method=gear reltol=1e-7 abstol=1e-15
.include model/params_typ.sp

* Tap input k: the fixture's input source (an ideal current out of the iin pin, in parallel with
* 10 MOhm and 0.5 pF, returned to vin_nom), here carrying 10 uA and the two tones.
.subckt tapin in vnom params: aw=0 pw=0 ai=0 pi=0
id in vnom dc {idc}
iw in vnom dc 0 sin(0 {aw} {fw} 0 0 {pw})
ii in vnom dc 0 sin(0 {ai} {fi} 0 0 {pi})
rs in vnom 10meg
cs in vnom 0.5p
.ends
* Tap bits: each bit of the tap's code as an ideal 0 / vdd level behind 2 kOhm, as in the fixture
.subckt tapbits b7 b6 b5 b4 b3 b2 b1 b0 params: code=0
vb7 n7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vb6 n6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vb5 n5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 n4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 n3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 n2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 n1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 n0 0 {vdd*(code - 2*floor(code/2))}
rb7 n7 b7 2k
rb6 n6 b6 2k
rb5 n5 b5 2k
rb4 n4 b4 2k
rb3 n3 b3 2k
rb2 n2 b2 2k
rb1 n1 b1 2k
rb0 n0 b0 2k
.ends

vnom vnom 0 {vin_nom}
vdd vdd 0 {vdd}
* one 10 uA reference for the four cells' iref pins is the later combiner's shared bias; the model
* takes iref as a resistance, so each cell gets its own 10 uA here
vrs nrs 0 {vdd}
x1 in1 vnom tapin aw={aw1} pw={pw1} ai={ai1} pi={pi1}
x2 in2 vnom tapin aw={aw2} pw={pw2} ai={ai2} pi={pi2}
x3 in3 vnom tapin aw={aw3} pw={pw3} ai={ai3} pi={pi3}
x4 in4 vnom tapin aw={aw4} pw={pw4} ai={ai4} pi={pi4}
xb1 b71 b61 b51 b41 b31 b21 b11 b01 tapbits code={c1}
xb2 b72 b62 b52 b42 b32 b22 b12 b02 tapbits code={c2}
xb3 b73 b63 b53 b43 b33 b23 b13 b03 tapbits code={c3}
xb4 b74 b64 b54 b44 b34 b24 b14 b04 tapbits code={c4}
* the four cells: every Iout into the shared line sp, every Ioutb into sn
N1 in1 sp sn ir1 b71 b61 b51 b41 b31 b21 b11 b01 vdd 0 hlw_model
N2 in2 sp sn ir2 b72 b62 b52 b42 b32 b22 b12 b02 vdd 0 hlw_model
N3 in3 sp sn ir3 b73 b63 b53 b43 b33 b23 b13 b03 vdd 0 hlw_model
N4 in4 sp sn ir4 b74 b64 b54 b44 b34 b24 b14 b04 vdd 0 hlw_model
ir1 nrs ir1 dc 10u
ir2 nrs ir2 dc 10u
ir3 nrs ir3 dc 10u
ir4 nrs ir4 dc 10u
* Shared differential load: the next stage seen by four cells, 1.25 kOhm || 4 pF to 0.6 V on each
* line (a quarter of the fixture's 5 kOhm and four times its 1 pF: the same drop at the same
* current per cell and the same 5 ns). Iout - Ioutb of the combiner: -i(vlp) + i(vln).
vlp nlp 0 0.6
rlp nlp sp 1.25k
clp nlp sp 4p
vln nln 0 0.6
rln nln sn 1.25k
cln nln sn 4p
.control
pre_osdi build/model/hlw_cell.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
* the codes found: 4 us to settle, then 16 us
tran 2n 20u 0 2n
let iout = -i(vlp) + i(vln)
wrdata build/records/combiner/comb_cancel.dat iout
* the reference: tap 1 alone at full weight, the others at code 128
alterparam c1 = 255
alterparam c2 = 128
alterparam c3 = 128
alterparam c4 = 128
reset
tran 2n 20u 0 2n
let iout = -i(vlp) + i(vln)
wrdata build/records/combiner/comb_ref.dat iout
.endc
.end
