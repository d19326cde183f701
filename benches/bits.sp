* Bit levels from the code node ncode, binary: b_j = bit j of the code, times vdd (nodes nb7..nb0,
* to the fixture's 2 kOhm). At a whole code each bit is exactly its level; between codes k and
* k+1 each bit moves linearly from its level at k to its level at k+1, so that a PWL step of the
* code is a real edge of each bit that changes.
.func hlwbin(k, w) {floor(k/w) - 2*floor(k/(2*w))}
.func hlwlvl(p, w) {hlwbin(floor(p+1e-6), w) + (hlwbin(floor(p+1e-6)+1, w) - hlwbin(floor(p+1e-6), w))*(p - floor(p+1e-6))}
bb7 nb7 0 v = {vdd}*hlwlvl(v(ncode), 128)
bb6 nb6 0 v = {vdd}*hlwlvl(v(ncode), 64)
bb5 nb5 0 v = {vdd}*hlwlvl(v(ncode), 32)
bb4 nb4 0 v = {vdd}*hlwlvl(v(ncode), 16)
bb3 nb3 0 v = {vdd}*hlwlvl(v(ncode), 8)
bb2 nb2 0 v = {vdd}*hlwlvl(v(ncode), 4)
bb1 nb1 0 v = {vdd}*hlwlvl(v(ncode), 2)
bb0 nb0 0 v = {vdd}*hlwlvl(v(ncode), 1)
