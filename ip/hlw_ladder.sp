* hlw_ladder: 8-bit asymmetric M-2M ladder of 34 identical sg13_lv NMOS units.
* Current flows from the lines xo/xb (drains, reverse level i_r) to the input node n0
* (sources, forward level i_f). Node n_k feeds leg k: a V unit (n_k -> a_k) and a switch
* pair from a_k to xo (gate s) and to xb (gate sb); series unit n_(k+1) -> n_k. Leg k
* carries Iin/2^(k+1): the leg at n0 is the MSB (s7). The termination at n7 is a V unit and
* a switch pair whose xb side is always on and xo side always off, so every leg is loaded
* alike. Every unit is W = 6.4u, L = 12.8u (WL = 81.9 um^2, W/L = 0.5): the operating point of the
* design notes (mismatch model, "Operating point"); the gate of every ladder unit is vg.
* Junction areas come from the kit's subcircuit (as/ad = 0, ng = 1).
.subckt hlw_ladder n0 xo xb vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vss

* leg 0 (bit 7, carries Iin/2)
XV0  a0 vg n0 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO0 xo s7 a0 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB0 xb sb7 a0 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
XM0  n1 vg n0 vss sg13_lv_nmos w=6.4u l=12.8u   $ series unit n1 -> n0
* leg 1 (bit 6, carries Iin/4)
XV1  a1 vg n1 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO1 xo s6 a1 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB1 xb sb6 a1 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
XM1  n2 vg n1 vss sg13_lv_nmos w=6.4u l=12.8u   $ series unit n2 -> n1
* leg 2 (bit 5, carries Iin/8)
XV2  a2 vg n2 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO2 xo s5 a2 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB2 xb sb5 a2 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
XM2  n3 vg n2 vss sg13_lv_nmos w=6.4u l=12.8u   $ series unit n3 -> n2
* leg 3 (bit 4, carries Iin/16)
XV3  a3 vg n3 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO3 xo s4 a3 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB3 xb sb4 a3 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
XM3  n4 vg n3 vss sg13_lv_nmos w=6.4u l=12.8u   $ series unit n4 -> n3
* leg 4 (bit 3, carries Iin/32)
XV4  a4 vg n4 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO4 xo s3 a4 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB4 xb sb3 a4 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
XM4  n5 vg n4 vss sg13_lv_nmos w=6.4u l=12.8u   $ series unit n5 -> n4
* leg 5 (bit 2, carries Iin/64)
XV5  a5 vg n5 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO5 xo s2 a5 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB5 xb sb2 a5 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
XM5  n6 vg n5 vss sg13_lv_nmos w=6.4u l=12.8u   $ series unit n6 -> n5
* leg 6 (bit 1, carries Iin/128)
XV6  a6 vg n6 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO6 xo s1 a6 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB6 xb sb1 a6 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
XM6  n7 vg n6 vss sg13_lv_nmos w=6.4u l=12.8u   $ series unit n7 -> n6
* leg 7 (bit 0, carries Iin/256)
XV7  a7 vg n7 vss sg13_lv_nmos w=6.4u l=12.8u   $ V unit of the leg: one ladder unit
XSO7 xo s0 a7 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xo: a ladder unit, on at gate vg
XSB7 xb sb0 a7 vss sg13_lv_nmos w=6.4u l=12.8u   $ switch to xb: a ladder unit, on at gate vg
* termination at n7: 2M to xb, with an always-off unit to xo so the last leg is loaded alike
XVT  at vg n7 vss sg13_lv_nmos w=6.4u l=12.8u   $ termination V unit
XSOT xo vss at vss sg13_lv_nmos w=6.4u l=12.8u   $ always-off switch unit (load match)
XSBT xb vg at vss sg13_lv_nmos w=6.4u l=12.8u   $ always-on switch unit to xb
.ends hlw_ladder
