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
* Bit drivers: each bit is an ideal level (0 / vdd) behind 2 kOhm, as a driving gate would
* present it; b7 is the MSB. The levels come from benches/bits.sp (the code node ncode in binary,
* for a code or its PWL steps) or benches/bits_gray.sp (the dc bench's Gray-ordered staircase);
* every bench includes one of the two after this fixture.
rb7 nb7 b7 2k
rb6 nb6 b6 2k
rb5 nb5 b5 2k
rb4 nb4 b4 2k
rb3 nb3 b3 2k
rb2 nb2 b2 2k
rb1 nb1 b1 2k
rb0 nb0 b0 2k
