* hlw_cell: the 8-bit multiplying weight cell, the top that the benches include.
* Iout = Iin * code/256 into iout, Ioutb = Iin * (256 - code)/256 into ioutb, Iin out of iin.
* Each loop's break-point pair of hlw_core is one net here.
.include hlw_core.sp
.subckt hlw_cell iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd vss
xcore iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd vss ga ga gb gb vg vg hlw_core
.ends hlw_cell
