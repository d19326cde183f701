* hlw_core: the weight cell's blocks, wired, with each feedback loop's break point as a port pair
* (gaa/gca, gab/gcb, vgr/vgl; design notes, "Whole cell") that hlw_cell ties into one net.
.subckt hlw_core iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd vss gaa gca gab gcb vgr vgl
xlad iin xo xb vgl s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vss hlw_ladder
xd7 b7 s7 sb7 vgl vdd vss hlw_driver
xd6 b6 s6 sb6 vgl vdd vss hlw_driver
xd5 b5 s5 sb5 vgl vdd vss hlw_driver
xd4 b4 s4 sb4 vgl vdd vss hlw_driver
xd3 b3 s3 sb3 vgl vdd vss hlw_driver
xd2 b2 s2 sb2 vgl vdd vss hlw_driver
xd1 b1 s1 sb1 vgl vdd vss hlw_driver
xd0 b0 s0 sb0 vgl vdd vss hlw_driver
xca xo iout vx ita gaa gca vdd vss hlw_conveyor
xcb xb ioutb vx itb gab gcb vdd vss hlw_conveyor
xreg iin vgr vgl vx ita itb ib ta ick vdd vss hlw_regulator
xbias iref ib ta ick ita itb igd vdd vss hlw_bias
xgd iin vgr igd vdd vss hlw_gatedrive
* No estimated wire loads on xo, xb, n0 and vg: they were the ladder's own wiring, which the
* drawn ladder's extracted netlist now carries (signoff/hacladderweight.toml, parasitics = "c").
.ends hlw_core
