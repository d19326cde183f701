* Bit levels for a staircase through the codes in Gray order (nodes nb7..nb0, to the fixture's
* 2 kOhm): position k holds the code k xor (k >> 1) for {tplat}, then one bit moves to its new
* level in {tramp}, so that one driver switches at a time. Bit j of the Gray code of k is
* floor((k + 2^j)/2^(j+1)) mod 2: a square wave of period 2^(j+2) positions that first rises
* after position 2^j - 1. With P = tplat + tramp a position: delay (2^j - 1) P + tplat, rise and
* fall tramp, high 2^(j+1) P - tramp, period 2^(j+2) P. Pulse sources put time points at every
* corner of the edges (a behavioural staircase without them stalled the transient at -40 C).
.param hlwp={tplat+tramp}
vb0 nb0 0 pulse(0 {vdd} {0*hlwp+tplat} {tramp} {tramp} {2*hlwp-tramp} {4*hlwp})
vb1 nb1 0 pulse(0 {vdd} {1*hlwp+tplat} {tramp} {tramp} {4*hlwp-tramp} {8*hlwp})
vb2 nb2 0 pulse(0 {vdd} {3*hlwp+tplat} {tramp} {tramp} {8*hlwp-tramp} {16*hlwp})
vb3 nb3 0 pulse(0 {vdd} {7*hlwp+tplat} {tramp} {tramp} {16*hlwp-tramp} {32*hlwp})
vb4 nb4 0 pulse(0 {vdd} {15*hlwp+tplat} {tramp} {tramp} {32*hlwp-tramp} {64*hlwp})
vb5 nb5 0 pulse(0 {vdd} {31*hlwp+tplat} {tramp} {tramp} {64*hlwp-tramp} {128*hlwp})
vb6 nb6 0 pulse(0 {vdd} {63*hlwp+tplat} {tramp} {tramp} {128*hlwp-tramp} {256*hlwp})
vb7 nb7 0 pulse(0 {vdd} {127*hlwp+tplat} {tramp} {tramp} {256*hlwp-tramp} {512*hlwp})
