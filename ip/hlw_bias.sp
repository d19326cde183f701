* hlw_bias: reference mirrors of the cell (first cut).
* The bench's 10 uA enters iref from its own node (not from vdd) and an NMOS diode takes it;
* mirrors of it feed every block:
*   ivx   2 uA sourced into the regulator's vx pin (its 170 kOhm rppd string: vx = 0.34 V)
*   ivn   2 uA sourced into the regulator's vin pin (its 70 kOhm rppd string: vin = 0.14 V)
*   itm   0.5 uA sourced into the tail of the regulator's error amplifier
*   ita   0.25 uA sourced into the tail of the regulator's replica-source amplifier
*   ick   1 uA sourced into the regulator's clamp sense node
*   ifa, ifb  1 uA each sourced into the conveyors' itail pins (floor current; NMOS diodes there)
* vdd current of its own: the PMOS diode branch (2 uA) plus what its PMOS outputs source
* (2 + 2 + 0.5 + 0.25 + 1 + 1 + 1 uA), 9.75 uA in all (ick's 1 uA flows only as far as the
* regulator's vg sensor takes it: near nothing at low vg).
* The string currents set vin and vx directly, so both mirror stages are made accurate: every
* NMOS of the 10 uA -> 2 uA stage is a self-cascode (a wide upper device over a long lower one,
* gates tied), which holds the lower device's Vds at about 0.25 V whatever the PMOS diode's
* potential does with vdd (0.39 to 0.73 V): the 2 uA stays within about 1 % over the supply.
* The PMOS outputs are long (L = 8 um): 0.4 % between an output at 0.14 V and the diode.
.subckt hlw_bias iref ivx ivn itm ita ick ifa ifb vdd vss
* NMOS reference: 5 composite units take the 10 uA (2 uA a unit)
XN0A iref iref n0m vss sg13_lv_nmos w=8u l=2u    $ reference, upper device of unit 1 of 5: W/L 4, 32x the lower one's, so the lower device stays saturated
XN0B iref iref n0m vss sg13_lv_nmos w=8u l=2u    $ reference, upper device of unit 2 of 5
XN0C iref iref n0m vss sg13_lv_nmos w=8u l=2u    $ reference, upper device of unit 3 of 5
XN0D iref iref n0m vss sg13_lv_nmos w=8u l=2u    $ reference, upper device of unit 4 of 5
XN0E iref iref n0m vss sg13_lv_nmos w=8u l=2u    $ reference, upper device of unit 5 of 5
XN0F n0m iref vss vss sg13_lv_nmos w=2u l=16u    $ reference, lower device of unit 1 of 5: long (32 um^2) for matching
XN0G n0m iref vss vss sg13_lv_nmos w=2u l=16u    $ reference, lower device of unit 2 of 5
XN0H n0m iref vss vss sg13_lv_nmos w=2u l=16u    $ reference, lower device of unit 3 of 5
XN0I n0m iref vss vss sg13_lv_nmos w=2u l=16u    $ reference, lower device of unit 4 of 5
XN0J n0m iref vss vss sg13_lv_nmos w=2u l=16u    $ reference, lower device of unit 5 of 5
XN1A pb iref n1m vss sg13_lv_nmos w=8u l=2u      $ one composite unit, 2 uA into the PMOS diode: upper device
XN1B n1m iref vss vss sg13_lv_nmos w=2u l=16u    $ lower device
* PMOS diode: 2 units of W/L = 2u/8u carry 2 uA (1 uA a unit, |Vov| about 0.15 V, so that an
* output at a tail pin near 0.75 V keeps its saturation at vdd = 1.08 V)
XP0A pb pb vdd vdd sg13_lv_pmos w=2u l=8u   $ PMOS diode unit 1 of 2 (1 uA)
XP0B pb pb vdd vdd sg13_lv_pmos w=2u l=8u   $ PMOS diode unit 2 of 2
XPX1 ivx pb vdd vdd sg13_lv_pmos w=2u l=8u  $ vx string current, unit 1 of 2
XPX2 ivx pb vdd vdd sg13_lv_pmos w=2u l=8u  $ vx string current, unit 2 of 2
XPN1 ivn pb vdd vdd sg13_lv_pmos w=2u l=8u  $ vin string current, unit 1 of 2
XPN2 ivn pb vdd vdd sg13_lv_pmos w=2u l=8u  $ vin string current, unit 2 of 2
XPM  itm pb vdd vdd sg13_lv_pmos w=2u l=16u $ error amplifier tail, about 0.5 uA (a unit twice as long)
XPA  ita pb vdd vdd sg13_lv_pmos w=2u l=32u $ replica-source amplifier tail, about 0.25 uA (a unit 4x as long; its ratio need not be exact)
XPFA ifa pb vdd vdd sg13_lv_pmos w=2u l=8u  $ conveyor A floor, 1 uA (one unit)
XPFB ifb pb vdd vdd sg13_lv_pmos w=2u l=8u  $ conveyor B floor, 1 uA (one unit)
XPK  ick pb vdd vdd sg13_lv_pmos w=2u l=8u  $ clamp reference, 1 uA (one unit): the regulator's vg sensor takes it, in triode, until vg nears the onset
.ends hlw_bias
