* ladder: the drawn ladder alone, end-point INL over 256 codes at Iin = 10 uA; hlw.post ladder
* Surroundings are ideal stand-ins (block bench): both lines held at 0.34 V, n0 held near 0.14 V
* by a servo on vg, the switch gates at vg or 0 from the code.
.param iin=10u code=0 vline=0.34 vin_nom=0.14
.option method=gear reltol=1e-5
xlad n0 xo xb vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 hlw_ladder
* both lines at one potential, each through its own source so that the currents read apart
vxo xo 0 {vline}
vxb xb 0 {vline}
* the input current leaves n0; the servo raises vg while n0 is below 0.14 V (gain 1000: n0
* within a fraction of a mV of 0.14 V at every code)
isrc n0 0 dc {iin}
bvg vg 0 v = max(0, min(1.2, 0.6 + 1000*({vin_nom} - v(n0))))
* the code, and each bit's switch pair at vg (on) or 0 (off); s7/sb7 is the MSB
vcode ncode 0 dc {code}
bs7 s7 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/128)-2*floor((floor(v(ncode)+0.5))/256))
bs6 s6 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/64)-2*floor((floor(v(ncode)+0.5))/128))
bs5 s5 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/32)-2*floor((floor(v(ncode)+0.5))/64))
bs4 s4 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/16)-2*floor((floor(v(ncode)+0.5))/32))
bs3 s3 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/8)-2*floor((floor(v(ncode)+0.5))/16))
bs2 s2 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/4)-2*floor((floor(v(ncode)+0.5))/8))
bs1 s1 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/2)-2*floor((floor(v(ncode)+0.5))/4))
bs0 s0 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/1)-2*floor((floor(v(ncode)+0.5))/2))
bsb7 sb7 0 v = v(vg) - v(s7)
bsb6 sb6 0 v = v(vg) - v(s6)
bsb5 sb5 0 v = v(vg) - v(s5)
bsb4 sb4 0 v = v(vg) - v(s4)
bsb3 sb3 0 v = v(vg) - v(s3)
bsb2 sb2 0 v = v(vg) - v(s2)
bsb1 sb1 0 v = v(vg) - v(s1)
bsb0 sb0 0 v = v(vg) - v(s0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let iout = -i(vxo)
let ioutb = -i(vxb)
let iin = 0*iout + @isrc[dc]
let vn0 = v(n0)
let vg = v(vg)
wrdata ladder.dat iout ioutb iin vn0 vg
.endc
.end
