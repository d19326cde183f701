* settle: code-change settling and glitch, Iin = {iin}. The code starts at 127 (operating point)
* and steps 127 -> 128 (the major carry: every bit changes), 128 -> 127, 127 -> 0 and 0 -> 255,
* 150 us apart. Each bit is an ideal level (0 / vdd) with 100 ps edges, all bits of a step at the
* same instant, behind the fixture's 2 kOhm; this deck makes the bit levels itself (not from
* benches/bits.sp, whose code ramp would walk a 0 -> 255 step through every code between).
* By hlw.post settle, for each step: the settling time of Iout (into the fixture's load) to
* within 1/2 LSB of its final value (the mean of the last 2 us of the step's plateau), the glitch
* charge (integral of Iout minus its final value from the edge to the plateau's end) and the
* peak deviation from the final value. A plateau of 150 us leaves under 0.003 LSB of drift over
* its last 20 us (design notes, "dc bench: a staircase in time").
.param iin=10u code=127 vin_nom=0.14 iamp=0 fsig=1meg tr=100p
.param t1=20u t2=170u t3=320u t4=470u
.option method=gear reltol=1e-4
.include ip/hlw_cell.sp
xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell
.include benches/fixture.sp
vdd vdd 0 {vdd}
* b7: 0 (127), 1 (128), 0 (127), 0 (0), 1 (255)
vb7 nb7 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0 {t4} 0 {t4+tr} {vdd})
* b6 .. b0: 1 (127), 0 (128), 1 (127), 0 (0), 1 (255)
vb6 nb6 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
vb5 nb5 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
vb4 nb4 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
vb3 nb3 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
vb2 nb2 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
vb1 nb1 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
vb0 nb0 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* to the end of the last plateau; steps of at most 50 ns between the edges
tran 1n 620u 0 50n
let iout = -i(vlo)
let iin = 0*iout + @isrc[dc]
let code = 128*(v(nb7) gt v(vdd)/2) + 64*(v(nb6) gt v(vdd)/2) + 32*(v(nb5) gt v(vdd)/2) + 16*(v(nb4) gt v(vdd)/2) + 8*(v(nb3) gt v(vdd)/2) + 4*(v(nb2) gt v(vdd)/2) + 2*(v(nb1) gt v(vdd)/2) + (v(nb0) gt v(vdd)/2)
wrdata settle.dat code iout iin
.endc
.end
