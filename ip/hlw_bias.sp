* hlw_bias: reference mirrors of the cell. The bench's 10 uA enters iref from its own node (not
* from vdd); an NMOS diode takes it and PMOS mirrors source the blocks' bias currents.
.subckt hlw_bias iref ib ita ick ifa ifb igd vdd vss
* NMOS reference: 5 composite units take the 10 uA (2 uA a unit)
XN0A iref iref n0m vss sg13_lv_nmos w=8u l=2u    $ reference, unit 1 of 5, upper: W/L 32x the lower one's, so that one stays saturated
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
XP0A pb pb vdd vdd sg13_lv_pmos w=2u l=8u   $ PMOS diode unit 1 of 2
XP0B pb pb vdd vdd sg13_lv_pmos w=2u l=8u   $ PMOS diode unit 2 of 2
XPN1 ib pb vdd vdd sg13_lv_pmos w=2u l=8u   $ regulator's bias line (its NMOS tails), unit 1 of 2
XPN2 ib pb vdd vdd sg13_lv_pmos w=2u l=8u   $ regulator's bias line, unit 2 of 2
XPA  ita pb vdd vdd sg13_lv_pmos w=2u l=32u $ replica-source amplifier tail, about 0.25 uA (a unit 4x as long; its ratio need not be exact)
XPFA ifa pb vdd vdd sg13_lv_pmos w=2u l=8u  $ conveyor A floor, 1 uA (one unit)
XPFB ifb pb vdd vdd sg13_lv_pmos w=2u l=8u  $ conveyor B floor, 1 uA (one unit)
XPK  ick pb vdd vdd sg13_lv_pmos w=2u l=8u  $ clamp reference, 1 uA: the vg sensor takes it in triode until vg nears the onset
XPG  igd pb vdd vdd sg13_lv_pmos w=2u l=8u  $ gate drive's bias, 1 uA (one unit); the gate drive copies it sixteen times for its NMOS follower
.ends hlw_bias
