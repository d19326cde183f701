* conveyor_step: one hlw_conveyor through line-current steps, to see its bias follow the line.
*
* The line is an ideal sink stepped in 10 ns (Iin/2 -> Iin/256 at 20 us, -> Iin at 60 us,
* -> Iin/256 at 100 us) with 111 kOhm and 3.4 pF to ground (the ladder's line conductance at
* 10 uA and its capacitance); a 0 V source reads the current out of the conveyor's x pin. The
* tail gets 1 uA + Iin/4; vx = 0.34 V behind 20 kOhm; out is loaded by 5 kOhm || 1 pF to 0.6 V.
* Prints ierr (LSB of Iin) = 256 * (Iout - pin current) / Iin before each step and 5, 15 and
* 40 us after it, x - vx (mV) at the end of two plateaus, and the largest excursions of x - vx.
* Corner: the lines below are typical (iin as set); fast_hot is mos_ff, res_bcs, cap_bcs, 85 C,
* 1.32 V; slow_cold is mos_ss, res_wcs, cap_wcs, -40 C, 1.08 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param iin=1e-5
.include ip/hlw_conveyor.sp
vdd vdd 0 {vdd}
vvx vxs 0 0.34
rvx vxs vx 20k
cvx vx 0 1p
vts vts 0 {vdd}
itl vts itail dc {1u+iin/4}
vlo nlo 0 0.6
rlo nlo out 5k
clo nlo out 1p
xcv xp out vx itail g g vdd 0 hlw_conveyor
vxp xp x 0
il x 0 pwl(0 {iin/2} 20u {iin/2} 20.01u {iin/256} 60u {iin/256} 60.01u {iin} 100u {iin} 100.01u {iin/256})
rl x 0 111k
cl x 0 3.4p
.control
set num_threads=1
tran 10n 140u
let iinv = 0*time + @itl[dc]
let ierr = 256*(-i(vlo)-i(vxp))/(4*(iinv-1e-6))
let dx = 1000*(v(x)-v(vx))
meas tran ierr_before_1 find ierr at=19.9u
meas tran ierr_fall_5us find ierr at=25u
meas tran ierr_fall_15us find ierr at=35u
meas tran ierr_fall_40us find ierr at=59.9u
meas tran dx_mv_low find dx at=59.9u
meas tran ierr_rise_5us find ierr at=65u
meas tran ierr_rise_15us find ierr at=75u
meas tran ierr_rise_40us find ierr at=99.9u
meas tran ierr_fall2_5us find ierr at=105u
meas tran ierr_fall2_15us find ierr at=115u
meas tran ierr_fall2_40us find ierr at=139.9u
meas tran dx_mv_end find dx at=139.9u
meas tran dx_mv_max max dx from=20u to=140u
meas tran dx_mv_min min dx from=20u to=140u
.endc
.end
