"""Variant P: the follower of n0 and a matched follower of vin (the regulator's vin brought out as
a port); an rsil / rhigh divider between their outputs drives Ca. python3 mkp.py NAME L1 L2 CA CB
writes gd_NAME.sp (gd.py adds the vin port to the regulator and the core)."""
import math, sys
from pathlib import Path
def cap(c):  # MIM side for c pF (w = l), as XCA's 64.9u for 6.33 pF
    return 64.9 * math.sqrt(c / 6.33)
def gd(l1, l2, ca, cb, w2=1.0, nrep=8, wrep='40u', ngrep=4, rmat1='rsil', w1=0.5):
    src = '\n'.join(f'XGS{i} fs gp vdd vdd sg13_lv_pmos w=4u l=8u' for i in range(1, 9))
    rep = '\n'.join(f'XGR{i} fr gp vdd vdd sg13_lv_pmos w=4u l=8u' for i in range(1, nrep + 1))
    cbs = '\n'.join(f'XCB{i} vg vss cap_cmim w={cap(cb/2):.2f}u l={cap(cb/2):.2f}u' for i in (1, 2))
    return f""".subckt hlw_gatedrive n0 vg vin igd vdd vss
XGN igd igd vss vss sg13_lv_nmos w=2u l=8u
XGN2 gp igd vss vss sg13_lv_nmos w=2u l=8u
XGP gp gp vdd vdd sg13_lv_pmos w=2u l=8u
{src}
{rep}
XF fs n0 vss fs sg13_lv_pmos w=40u l=0.5u ng=4
XFR fr vin vss fr sg13_lv_pmos w={wrep} l=0.5u ng={ngrep}
XR1 fs mid vss {rmat1} w={w1}u l={l1}u
XR2 mid fr vss rhigh w={w2}u l={l2}u
XCA vg mid cap_cmim w={cap(ca):.2f}u l={cap(ca):.2f}u
{cbs}
.ends hlw_gatedrive
"""
if __name__ == '__main__':
    name, l1, l2, ca, cb = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5])
    Path(f'gd_{name}.sp').write_text(gd(l1, l2, ca, cb))
