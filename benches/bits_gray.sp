* Bit levels from ncode read as a position in a Gray-ordered sweep: at whole position k the bits
* are those of the code k xor (k >> 1), so one bit changes between neighbouring positions (nodes
* nb7..nb0, to the fixture's 2 kOhm). A bit that turns on rises linearly between the positions,
* so that a DC sweep in small steps passes its edge as a continuation path, one driver at a time.
* A bit that turns off falls at once just after the position, except above 60 C, where it too
* falls linearly: Newton iteration misses a different kind of step at each end of the
* temperature range (design notes, "dc bench: convergence"). The whole positions, the only
* points that the dc bench reads, do not depend on the path.
* Bit j of the Gray code of k is floor((k + 2^j)/2^(j+1)) mod 2.
.func hlwgray(k, w) {floor((k+w)/(2*w)) - 2*floor((k+w)/(4*w))}
.func hlwstep(p) {floor(p+1e-6)}
.func hlwdelta(p, w) {hlwgray(hlwstep(p)+1, w) - hlwgray(hlwstep(p), w)}
.func hlwfall(p) {temper > 60 ? p - hlwstep(p) : (p - hlwstep(p) > 1e-3 ? 1 : 0)}
.func hlwlvg(p, w) {hlwgray(hlwstep(p), w) + max(hlwdelta(p, w), 0)*(p - hlwstep(p)) + min(hlwdelta(p, w), 0)*hlwfall(p)}
bb7 nb7 0 v = {vdd}*hlwlvg(v(ncode), 128)
bb6 nb6 0 v = {vdd}*hlwlvg(v(ncode), 64)
bb5 nb5 0 v = {vdd}*hlwlvg(v(ncode), 32)
bb4 nb4 0 v = {vdd}*hlwlvg(v(ncode), 16)
bb3 nb3 0 v = {vdd}*hlwlvg(v(ncode), 8)
bb2 nb2 0 v = {vdd}*hlwlvg(v(ncode), 4)
bb1 nb1 0 v = {vdd}*hlwlvg(v(ncode), 2)
bb0 nb0 0 v = {vdd}*hlwlvg(v(ncode), 1)
