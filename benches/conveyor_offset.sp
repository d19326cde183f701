* conveyor_offset: offset between two hlw_conveyor instances from the kit's mismatch models.
*
* 30 pairs of conveyors in one operating point; every instance draws its own mismatch (kit
* sections mos_*_mismatch, res_*/cap_* typical), with the fixed seed below. Each conveyor holds
* its own line, an ideal 5 uA sink (the line current at Iin = 10 uA, code 128) with 9 uS and 1 pF
* to ground (the ladder's line conductance and capacitance); its tail gets 1 uA + Iin/4 = 3.5 uA
* from its own node; vx = 0.34 V behind 20 kOhm is shared; each out is loaded by 5 kOhm to 0.6 V.
* Prints the mean and the sigma of x - vx over the 60 instances and sigma_delta_mv, the sigma of
* x(a) - x(b) over the 30 pairs (the offset between the two conveyors of a cell).
* Corner: the lines below are typical; slow_cold is mos_ss_mismatch, -40 C, 1.08 V; fast_hot is
* mos_ff_mismatch, 85 C, 1.32 V.
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.option seed=1
.include ip/hlw_conveyor.sp
vdd vdd 0 {vdd}
vvx vxs 0 0.34
rvx vxs vx 20k
cvx vx 0 1p
vlo nlo 0 0.6
vts vts 0 {vdd}
.nodeset v(vx)=0.34
xa0 xa0 outa0 vx ita0 ga0 ga0 vdd 0 hlw_conveyor
ila0 xa0 0 dc 5u
rla0 xa0 0 111k
cla0 xa0 0 1p
roa0 nlo outa0 5k
ita0 vts ita0 dc 3.5u
xb0 xb0 outb0 vx itb0 gb0 gb0 vdd 0 hlw_conveyor
ilb0 xb0 0 dc 5u
rlb0 xb0 0 111k
clb0 xb0 0 1p
rob0 nlo outb0 5k
itb0 vts itb0 dc 3.5u
xa1 xa1 outa1 vx ita1 ga1 ga1 vdd 0 hlw_conveyor
ila1 xa1 0 dc 5u
rla1 xa1 0 111k
cla1 xa1 0 1p
roa1 nlo outa1 5k
ita1 vts ita1 dc 3.5u
xb1 xb1 outb1 vx itb1 gb1 gb1 vdd 0 hlw_conveyor
ilb1 xb1 0 dc 5u
rlb1 xb1 0 111k
clb1 xb1 0 1p
rob1 nlo outb1 5k
itb1 vts itb1 dc 3.5u
xa2 xa2 outa2 vx ita2 ga2 ga2 vdd 0 hlw_conveyor
ila2 xa2 0 dc 5u
rla2 xa2 0 111k
cla2 xa2 0 1p
roa2 nlo outa2 5k
ita2 vts ita2 dc 3.5u
xb2 xb2 outb2 vx itb2 gb2 gb2 vdd 0 hlw_conveyor
ilb2 xb2 0 dc 5u
rlb2 xb2 0 111k
clb2 xb2 0 1p
rob2 nlo outb2 5k
itb2 vts itb2 dc 3.5u
xa3 xa3 outa3 vx ita3 ga3 ga3 vdd 0 hlw_conveyor
ila3 xa3 0 dc 5u
rla3 xa3 0 111k
cla3 xa3 0 1p
roa3 nlo outa3 5k
ita3 vts ita3 dc 3.5u
xb3 xb3 outb3 vx itb3 gb3 gb3 vdd 0 hlw_conveyor
ilb3 xb3 0 dc 5u
rlb3 xb3 0 111k
clb3 xb3 0 1p
rob3 nlo outb3 5k
itb3 vts itb3 dc 3.5u
xa4 xa4 outa4 vx ita4 ga4 ga4 vdd 0 hlw_conveyor
ila4 xa4 0 dc 5u
rla4 xa4 0 111k
cla4 xa4 0 1p
roa4 nlo outa4 5k
ita4 vts ita4 dc 3.5u
xb4 xb4 outb4 vx itb4 gb4 gb4 vdd 0 hlw_conveyor
ilb4 xb4 0 dc 5u
rlb4 xb4 0 111k
clb4 xb4 0 1p
rob4 nlo outb4 5k
itb4 vts itb4 dc 3.5u
xa5 xa5 outa5 vx ita5 ga5 ga5 vdd 0 hlw_conveyor
ila5 xa5 0 dc 5u
rla5 xa5 0 111k
cla5 xa5 0 1p
roa5 nlo outa5 5k
ita5 vts ita5 dc 3.5u
xb5 xb5 outb5 vx itb5 gb5 gb5 vdd 0 hlw_conveyor
ilb5 xb5 0 dc 5u
rlb5 xb5 0 111k
clb5 xb5 0 1p
rob5 nlo outb5 5k
itb5 vts itb5 dc 3.5u
xa6 xa6 outa6 vx ita6 ga6 ga6 vdd 0 hlw_conveyor
ila6 xa6 0 dc 5u
rla6 xa6 0 111k
cla6 xa6 0 1p
roa6 nlo outa6 5k
ita6 vts ita6 dc 3.5u
xb6 xb6 outb6 vx itb6 gb6 gb6 vdd 0 hlw_conveyor
ilb6 xb6 0 dc 5u
rlb6 xb6 0 111k
clb6 xb6 0 1p
rob6 nlo outb6 5k
itb6 vts itb6 dc 3.5u
xa7 xa7 outa7 vx ita7 ga7 ga7 vdd 0 hlw_conveyor
ila7 xa7 0 dc 5u
rla7 xa7 0 111k
cla7 xa7 0 1p
roa7 nlo outa7 5k
ita7 vts ita7 dc 3.5u
xb7 xb7 outb7 vx itb7 gb7 gb7 vdd 0 hlw_conveyor
ilb7 xb7 0 dc 5u
rlb7 xb7 0 111k
clb7 xb7 0 1p
rob7 nlo outb7 5k
itb7 vts itb7 dc 3.5u
xa8 xa8 outa8 vx ita8 ga8 ga8 vdd 0 hlw_conveyor
ila8 xa8 0 dc 5u
rla8 xa8 0 111k
cla8 xa8 0 1p
roa8 nlo outa8 5k
ita8 vts ita8 dc 3.5u
xb8 xb8 outb8 vx itb8 gb8 gb8 vdd 0 hlw_conveyor
ilb8 xb8 0 dc 5u
rlb8 xb8 0 111k
clb8 xb8 0 1p
rob8 nlo outb8 5k
itb8 vts itb8 dc 3.5u
xa9 xa9 outa9 vx ita9 ga9 ga9 vdd 0 hlw_conveyor
ila9 xa9 0 dc 5u
rla9 xa9 0 111k
cla9 xa9 0 1p
roa9 nlo outa9 5k
ita9 vts ita9 dc 3.5u
xb9 xb9 outb9 vx itb9 gb9 gb9 vdd 0 hlw_conveyor
ilb9 xb9 0 dc 5u
rlb9 xb9 0 111k
clb9 xb9 0 1p
rob9 nlo outb9 5k
itb9 vts itb9 dc 3.5u
xa10 xa10 outa10 vx ita10 ga10 ga10 vdd 0 hlw_conveyor
ila10 xa10 0 dc 5u
rla10 xa10 0 111k
cla10 xa10 0 1p
roa10 nlo outa10 5k
ita10 vts ita10 dc 3.5u
xb10 xb10 outb10 vx itb10 gb10 gb10 vdd 0 hlw_conveyor
ilb10 xb10 0 dc 5u
rlb10 xb10 0 111k
clb10 xb10 0 1p
rob10 nlo outb10 5k
itb10 vts itb10 dc 3.5u
xa11 xa11 outa11 vx ita11 ga11 ga11 vdd 0 hlw_conveyor
ila11 xa11 0 dc 5u
rla11 xa11 0 111k
cla11 xa11 0 1p
roa11 nlo outa11 5k
ita11 vts ita11 dc 3.5u
xb11 xb11 outb11 vx itb11 gb11 gb11 vdd 0 hlw_conveyor
ilb11 xb11 0 dc 5u
rlb11 xb11 0 111k
clb11 xb11 0 1p
rob11 nlo outb11 5k
itb11 vts itb11 dc 3.5u
xa12 xa12 outa12 vx ita12 ga12 ga12 vdd 0 hlw_conveyor
ila12 xa12 0 dc 5u
rla12 xa12 0 111k
cla12 xa12 0 1p
roa12 nlo outa12 5k
ita12 vts ita12 dc 3.5u
xb12 xb12 outb12 vx itb12 gb12 gb12 vdd 0 hlw_conveyor
ilb12 xb12 0 dc 5u
rlb12 xb12 0 111k
clb12 xb12 0 1p
rob12 nlo outb12 5k
itb12 vts itb12 dc 3.5u
xa13 xa13 outa13 vx ita13 ga13 ga13 vdd 0 hlw_conveyor
ila13 xa13 0 dc 5u
rla13 xa13 0 111k
cla13 xa13 0 1p
roa13 nlo outa13 5k
ita13 vts ita13 dc 3.5u
xb13 xb13 outb13 vx itb13 gb13 gb13 vdd 0 hlw_conveyor
ilb13 xb13 0 dc 5u
rlb13 xb13 0 111k
clb13 xb13 0 1p
rob13 nlo outb13 5k
itb13 vts itb13 dc 3.5u
xa14 xa14 outa14 vx ita14 ga14 ga14 vdd 0 hlw_conveyor
ila14 xa14 0 dc 5u
rla14 xa14 0 111k
cla14 xa14 0 1p
roa14 nlo outa14 5k
ita14 vts ita14 dc 3.5u
xb14 xb14 outb14 vx itb14 gb14 gb14 vdd 0 hlw_conveyor
ilb14 xb14 0 dc 5u
rlb14 xb14 0 111k
clb14 xb14 0 1p
rob14 nlo outb14 5k
itb14 vts itb14 dc 3.5u
xa15 xa15 outa15 vx ita15 ga15 ga15 vdd 0 hlw_conveyor
ila15 xa15 0 dc 5u
rla15 xa15 0 111k
cla15 xa15 0 1p
roa15 nlo outa15 5k
ita15 vts ita15 dc 3.5u
xb15 xb15 outb15 vx itb15 gb15 gb15 vdd 0 hlw_conveyor
ilb15 xb15 0 dc 5u
rlb15 xb15 0 111k
clb15 xb15 0 1p
rob15 nlo outb15 5k
itb15 vts itb15 dc 3.5u
xa16 xa16 outa16 vx ita16 ga16 ga16 vdd 0 hlw_conveyor
ila16 xa16 0 dc 5u
rla16 xa16 0 111k
cla16 xa16 0 1p
roa16 nlo outa16 5k
ita16 vts ita16 dc 3.5u
xb16 xb16 outb16 vx itb16 gb16 gb16 vdd 0 hlw_conveyor
ilb16 xb16 0 dc 5u
rlb16 xb16 0 111k
clb16 xb16 0 1p
rob16 nlo outb16 5k
itb16 vts itb16 dc 3.5u
xa17 xa17 outa17 vx ita17 ga17 ga17 vdd 0 hlw_conveyor
ila17 xa17 0 dc 5u
rla17 xa17 0 111k
cla17 xa17 0 1p
roa17 nlo outa17 5k
ita17 vts ita17 dc 3.5u
xb17 xb17 outb17 vx itb17 gb17 gb17 vdd 0 hlw_conveyor
ilb17 xb17 0 dc 5u
rlb17 xb17 0 111k
clb17 xb17 0 1p
rob17 nlo outb17 5k
itb17 vts itb17 dc 3.5u
xa18 xa18 outa18 vx ita18 ga18 ga18 vdd 0 hlw_conveyor
ila18 xa18 0 dc 5u
rla18 xa18 0 111k
cla18 xa18 0 1p
roa18 nlo outa18 5k
ita18 vts ita18 dc 3.5u
xb18 xb18 outb18 vx itb18 gb18 gb18 vdd 0 hlw_conveyor
ilb18 xb18 0 dc 5u
rlb18 xb18 0 111k
clb18 xb18 0 1p
rob18 nlo outb18 5k
itb18 vts itb18 dc 3.5u
xa19 xa19 outa19 vx ita19 ga19 ga19 vdd 0 hlw_conveyor
ila19 xa19 0 dc 5u
rla19 xa19 0 111k
cla19 xa19 0 1p
roa19 nlo outa19 5k
ita19 vts ita19 dc 3.5u
xb19 xb19 outb19 vx itb19 gb19 gb19 vdd 0 hlw_conveyor
ilb19 xb19 0 dc 5u
rlb19 xb19 0 111k
clb19 xb19 0 1p
rob19 nlo outb19 5k
itb19 vts itb19 dc 3.5u
xa20 xa20 outa20 vx ita20 ga20 ga20 vdd 0 hlw_conveyor
ila20 xa20 0 dc 5u
rla20 xa20 0 111k
cla20 xa20 0 1p
roa20 nlo outa20 5k
ita20 vts ita20 dc 3.5u
xb20 xb20 outb20 vx itb20 gb20 gb20 vdd 0 hlw_conveyor
ilb20 xb20 0 dc 5u
rlb20 xb20 0 111k
clb20 xb20 0 1p
rob20 nlo outb20 5k
itb20 vts itb20 dc 3.5u
xa21 xa21 outa21 vx ita21 ga21 ga21 vdd 0 hlw_conveyor
ila21 xa21 0 dc 5u
rla21 xa21 0 111k
cla21 xa21 0 1p
roa21 nlo outa21 5k
ita21 vts ita21 dc 3.5u
xb21 xb21 outb21 vx itb21 gb21 gb21 vdd 0 hlw_conveyor
ilb21 xb21 0 dc 5u
rlb21 xb21 0 111k
clb21 xb21 0 1p
rob21 nlo outb21 5k
itb21 vts itb21 dc 3.5u
xa22 xa22 outa22 vx ita22 ga22 ga22 vdd 0 hlw_conveyor
ila22 xa22 0 dc 5u
rla22 xa22 0 111k
cla22 xa22 0 1p
roa22 nlo outa22 5k
ita22 vts ita22 dc 3.5u
xb22 xb22 outb22 vx itb22 gb22 gb22 vdd 0 hlw_conveyor
ilb22 xb22 0 dc 5u
rlb22 xb22 0 111k
clb22 xb22 0 1p
rob22 nlo outb22 5k
itb22 vts itb22 dc 3.5u
xa23 xa23 outa23 vx ita23 ga23 ga23 vdd 0 hlw_conveyor
ila23 xa23 0 dc 5u
rla23 xa23 0 111k
cla23 xa23 0 1p
roa23 nlo outa23 5k
ita23 vts ita23 dc 3.5u
xb23 xb23 outb23 vx itb23 gb23 gb23 vdd 0 hlw_conveyor
ilb23 xb23 0 dc 5u
rlb23 xb23 0 111k
clb23 xb23 0 1p
rob23 nlo outb23 5k
itb23 vts itb23 dc 3.5u
xa24 xa24 outa24 vx ita24 ga24 ga24 vdd 0 hlw_conveyor
ila24 xa24 0 dc 5u
rla24 xa24 0 111k
cla24 xa24 0 1p
roa24 nlo outa24 5k
ita24 vts ita24 dc 3.5u
xb24 xb24 outb24 vx itb24 gb24 gb24 vdd 0 hlw_conveyor
ilb24 xb24 0 dc 5u
rlb24 xb24 0 111k
clb24 xb24 0 1p
rob24 nlo outb24 5k
itb24 vts itb24 dc 3.5u
xa25 xa25 outa25 vx ita25 ga25 ga25 vdd 0 hlw_conveyor
ila25 xa25 0 dc 5u
rla25 xa25 0 111k
cla25 xa25 0 1p
roa25 nlo outa25 5k
ita25 vts ita25 dc 3.5u
xb25 xb25 outb25 vx itb25 gb25 gb25 vdd 0 hlw_conveyor
ilb25 xb25 0 dc 5u
rlb25 xb25 0 111k
clb25 xb25 0 1p
rob25 nlo outb25 5k
itb25 vts itb25 dc 3.5u
xa26 xa26 outa26 vx ita26 ga26 ga26 vdd 0 hlw_conveyor
ila26 xa26 0 dc 5u
rla26 xa26 0 111k
cla26 xa26 0 1p
roa26 nlo outa26 5k
ita26 vts ita26 dc 3.5u
xb26 xb26 outb26 vx itb26 gb26 gb26 vdd 0 hlw_conveyor
ilb26 xb26 0 dc 5u
rlb26 xb26 0 111k
clb26 xb26 0 1p
rob26 nlo outb26 5k
itb26 vts itb26 dc 3.5u
xa27 xa27 outa27 vx ita27 ga27 ga27 vdd 0 hlw_conveyor
ila27 xa27 0 dc 5u
rla27 xa27 0 111k
cla27 xa27 0 1p
roa27 nlo outa27 5k
ita27 vts ita27 dc 3.5u
xb27 xb27 outb27 vx itb27 gb27 gb27 vdd 0 hlw_conveyor
ilb27 xb27 0 dc 5u
rlb27 xb27 0 111k
clb27 xb27 0 1p
rob27 nlo outb27 5k
itb27 vts itb27 dc 3.5u
xa28 xa28 outa28 vx ita28 ga28 ga28 vdd 0 hlw_conveyor
ila28 xa28 0 dc 5u
rla28 xa28 0 111k
cla28 xa28 0 1p
roa28 nlo outa28 5k
ita28 vts ita28 dc 3.5u
xb28 xb28 outb28 vx itb28 gb28 gb28 vdd 0 hlw_conveyor
ilb28 xb28 0 dc 5u
rlb28 xb28 0 111k
clb28 xb28 0 1p
rob28 nlo outb28 5k
itb28 vts itb28 dc 3.5u
xa29 xa29 outa29 vx ita29 ga29 ga29 vdd 0 hlw_conveyor
ila29 xa29 0 dc 5u
rla29 xa29 0 111k
cla29 xa29 0 1p
roa29 nlo outa29 5k
ita29 vts ita29 dc 3.5u
xb29 xb29 outb29 vx itb29 gb29 gb29 vdd 0 hlw_conveyor
ilb29 xb29 0 dc 5u
rlb29 xb29 0 111k
clb29 xb29 0 1p
rob29 nlo outb29 5k
itb29 vts itb29 dc 3.5u
.control
set num_threads=1
op
let d = vector(30)
let e = vector(60)
let d[0] = 1000*(v(xa0)-v(xb0))
let e[0] = 1000*(v(xa0)-v(vx))
let e[1] = 1000*(v(xb0)-v(vx))
let d[1] = 1000*(v(xa1)-v(xb1))
let e[2] = 1000*(v(xa1)-v(vx))
let e[3] = 1000*(v(xb1)-v(vx))
let d[2] = 1000*(v(xa2)-v(xb2))
let e[4] = 1000*(v(xa2)-v(vx))
let e[5] = 1000*(v(xb2)-v(vx))
let d[3] = 1000*(v(xa3)-v(xb3))
let e[6] = 1000*(v(xa3)-v(vx))
let e[7] = 1000*(v(xb3)-v(vx))
let d[4] = 1000*(v(xa4)-v(xb4))
let e[8] = 1000*(v(xa4)-v(vx))
let e[9] = 1000*(v(xb4)-v(vx))
let d[5] = 1000*(v(xa5)-v(xb5))
let e[10] = 1000*(v(xa5)-v(vx))
let e[11] = 1000*(v(xb5)-v(vx))
let d[6] = 1000*(v(xa6)-v(xb6))
let e[12] = 1000*(v(xa6)-v(vx))
let e[13] = 1000*(v(xb6)-v(vx))
let d[7] = 1000*(v(xa7)-v(xb7))
let e[14] = 1000*(v(xa7)-v(vx))
let e[15] = 1000*(v(xb7)-v(vx))
let d[8] = 1000*(v(xa8)-v(xb8))
let e[16] = 1000*(v(xa8)-v(vx))
let e[17] = 1000*(v(xb8)-v(vx))
let d[9] = 1000*(v(xa9)-v(xb9))
let e[18] = 1000*(v(xa9)-v(vx))
let e[19] = 1000*(v(xb9)-v(vx))
let d[10] = 1000*(v(xa10)-v(xb10))
let e[20] = 1000*(v(xa10)-v(vx))
let e[21] = 1000*(v(xb10)-v(vx))
let d[11] = 1000*(v(xa11)-v(xb11))
let e[22] = 1000*(v(xa11)-v(vx))
let e[23] = 1000*(v(xb11)-v(vx))
let d[12] = 1000*(v(xa12)-v(xb12))
let e[24] = 1000*(v(xa12)-v(vx))
let e[25] = 1000*(v(xb12)-v(vx))
let d[13] = 1000*(v(xa13)-v(xb13))
let e[26] = 1000*(v(xa13)-v(vx))
let e[27] = 1000*(v(xb13)-v(vx))
let d[14] = 1000*(v(xa14)-v(xb14))
let e[28] = 1000*(v(xa14)-v(vx))
let e[29] = 1000*(v(xb14)-v(vx))
let d[15] = 1000*(v(xa15)-v(xb15))
let e[30] = 1000*(v(xa15)-v(vx))
let e[31] = 1000*(v(xb15)-v(vx))
let d[16] = 1000*(v(xa16)-v(xb16))
let e[32] = 1000*(v(xa16)-v(vx))
let e[33] = 1000*(v(xb16)-v(vx))
let d[17] = 1000*(v(xa17)-v(xb17))
let e[34] = 1000*(v(xa17)-v(vx))
let e[35] = 1000*(v(xb17)-v(vx))
let d[18] = 1000*(v(xa18)-v(xb18))
let e[36] = 1000*(v(xa18)-v(vx))
let e[37] = 1000*(v(xb18)-v(vx))
let d[19] = 1000*(v(xa19)-v(xb19))
let e[38] = 1000*(v(xa19)-v(vx))
let e[39] = 1000*(v(xb19)-v(vx))
let d[20] = 1000*(v(xa20)-v(xb20))
let e[40] = 1000*(v(xa20)-v(vx))
let e[41] = 1000*(v(xb20)-v(vx))
let d[21] = 1000*(v(xa21)-v(xb21))
let e[42] = 1000*(v(xa21)-v(vx))
let e[43] = 1000*(v(xb21)-v(vx))
let d[22] = 1000*(v(xa22)-v(xb22))
let e[44] = 1000*(v(xa22)-v(vx))
let e[45] = 1000*(v(xb22)-v(vx))
let d[23] = 1000*(v(xa23)-v(xb23))
let e[46] = 1000*(v(xa23)-v(vx))
let e[47] = 1000*(v(xb23)-v(vx))
let d[24] = 1000*(v(xa24)-v(xb24))
let e[48] = 1000*(v(xa24)-v(vx))
let e[49] = 1000*(v(xb24)-v(vx))
let d[25] = 1000*(v(xa25)-v(xb25))
let e[50] = 1000*(v(xa25)-v(vx))
let e[51] = 1000*(v(xb25)-v(vx))
let d[26] = 1000*(v(xa26)-v(xb26))
let e[52] = 1000*(v(xa26)-v(vx))
let e[53] = 1000*(v(xb26)-v(vx))
let d[27] = 1000*(v(xa27)-v(xb27))
let e[54] = 1000*(v(xa27)-v(vx))
let e[55] = 1000*(v(xb27)-v(vx))
let d[28] = 1000*(v(xa28)-v(xb28))
let e[56] = 1000*(v(xa28)-v(vx))
let e[57] = 1000*(v(xb28)-v(vx))
let d[29] = 1000*(v(xa29)-v(xb29))
let e[58] = 1000*(v(xa29)-v(vx))
let e[59] = 1000*(v(xb29)-v(vx))
let dm = mean(d)
let sigma_delta_mv = sqrt(mean((d-dm)*(d-dm)))
let em = mean(e)
let sigma_x_mv = sqrt(mean((e-em)*(e-em)))
echo "mean of x - vx (mV) = $&em"
echo "sigma of x - vx, one conveyor (mV) = $&sigma_x_mv"
echo "sigma_delta_mv = $&sigma_delta_mv"
.endc
.end
