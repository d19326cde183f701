* hacladderweight bench fixture: the cell's surroundings, the same at every corner.
* Included by every whole-cell bench after the cell. Nodes of the cell: iin iout ioutb iref
* b7..b0 vdd vss(=0). The bench defines the supply source vdd, the code source vcode (node
* ncode) and the parameters iin (the ideal source's mean current, A), iamp and fsig (its sine;
* iamp = 0 for none) and vin_nom (0.14 V, the same number at every corner).
*
* Input source: an ideal current out of the iin pin, in parallel with 10 MOhm and 0.5 pF, all
* returned to a fixed node at vin_nom. Iin in every figure is the ideal source's value (isrc).
vnom vnom 0 {vin_nom}
isrc iin vnom dc {iin} ac 0 sin({iin} {iamp} {fsig})
rsrc iin vnom 10meg
csrc iin vnom 0.5p
* Loads: the next stage, 5 kOhm || 1 pF returned to 0.6 V, one source each so that the output
* currents read apart: Iout = -i(vlo), Ioutb = -i(vlb).
vlo nlo 0 0.6
rlo nlo iout 5k
clo nlo iout 1p
vlb nlb 0 0.6
rlb nlb ioutb 5k
clb nlb ioutb 1p
* Reference: 10 uA into iref from its own node (not from vdd), so idd excludes it.
vrs nrs 0 {vdd}
iref nrs iref dc 10u
* Bit drivers: the code is a voltage on node ncode, set by the bench's source vcode (dc {code};
* the dc bench sweeps it, the func bench gives it PWL steps of 100 ps). Each bit is an ideal level
* (0 / vdd) taken from ncode, behind 2 kOhm, as a driving gate would present it. b7 is the MSB.
* At a whole code each bit is exactly its level; between codes k and k+1 each bit moves linearly
* from its level at k to its level at k+1, so that a PWL step of the code is a real edge of each
* bit that changes. (A DC sweep in fractions of a code would be a continuation path; it aborts at
* the cold corner, so the dc bench sweeps whole codes.)
bb7 nb7 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/128)-2*floor((floor(v(ncode)+1e-6))/256))+((floor((floor(v(ncode)+1e-6)+1)/128)-2*floor((floor(v(ncode)+1e-6)+1)/256))-(floor((floor(v(ncode)+1e-6))/128)-2*floor((floor(v(ncode)+1e-6))/256)))*(v(ncode)-floor(v(ncode)+1e-6)))
bb6 nb6 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/64)-2*floor((floor(v(ncode)+1e-6))/128))+((floor((floor(v(ncode)+1e-6)+1)/64)-2*floor((floor(v(ncode)+1e-6)+1)/128))-(floor((floor(v(ncode)+1e-6))/64)-2*floor((floor(v(ncode)+1e-6))/128)))*(v(ncode)-floor(v(ncode)+1e-6)))
bb5 nb5 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/32)-2*floor((floor(v(ncode)+1e-6))/64))+((floor((floor(v(ncode)+1e-6)+1)/32)-2*floor((floor(v(ncode)+1e-6)+1)/64))-(floor((floor(v(ncode)+1e-6))/32)-2*floor((floor(v(ncode)+1e-6))/64)))*(v(ncode)-floor(v(ncode)+1e-6)))
bb4 nb4 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/16)-2*floor((floor(v(ncode)+1e-6))/32))+((floor((floor(v(ncode)+1e-6)+1)/16)-2*floor((floor(v(ncode)+1e-6)+1)/32))-(floor((floor(v(ncode)+1e-6))/16)-2*floor((floor(v(ncode)+1e-6))/32)))*(v(ncode)-floor(v(ncode)+1e-6)))
bb3 nb3 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/8)-2*floor((floor(v(ncode)+1e-6))/16))+((floor((floor(v(ncode)+1e-6)+1)/8)-2*floor((floor(v(ncode)+1e-6)+1)/16))-(floor((floor(v(ncode)+1e-6))/8)-2*floor((floor(v(ncode)+1e-6))/16)))*(v(ncode)-floor(v(ncode)+1e-6)))
bb2 nb2 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/4)-2*floor((floor(v(ncode)+1e-6))/8))+((floor((floor(v(ncode)+1e-6)+1)/4)-2*floor((floor(v(ncode)+1e-6)+1)/8))-(floor((floor(v(ncode)+1e-6))/4)-2*floor((floor(v(ncode)+1e-6))/8)))*(v(ncode)-floor(v(ncode)+1e-6)))
bb1 nb1 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/2)-2*floor((floor(v(ncode)+1e-6))/4))+((floor((floor(v(ncode)+1e-6)+1)/2)-2*floor((floor(v(ncode)+1e-6)+1)/4))-(floor((floor(v(ncode)+1e-6))/2)-2*floor((floor(v(ncode)+1e-6))/4)))*(v(ncode)-floor(v(ncode)+1e-6)))
bb0 nb0 0 v = {vdd}*((floor((floor(v(ncode)+1e-6))/1)-2*floor((floor(v(ncode)+1e-6))/2))+((floor((floor(v(ncode)+1e-6)+1)/1)-2*floor((floor(v(ncode)+1e-6)+1)/2))-(floor((floor(v(ncode)+1e-6))/1)-2*floor((floor(v(ncode)+1e-6))/2)))*(v(ncode)-floor(v(ncode)+1e-6)))
rb7 nb7 b7 2k
rb6 nb6 b6 2k
rb5 nb5 b5 2k
rb4 nb4 b4 2k
rb3 nb3 b3 2k
rb2 nb2 b2 2k
rb1 nb1 b1 2k
rb0 nb0 b0 2k
