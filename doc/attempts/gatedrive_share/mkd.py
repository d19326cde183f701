"""Variant D: the follower of n0 loaded by a divider to vdd (R1 rsil from fs, R2 rhigh or rppd to
vdd); an NMOS follower of the divider's tap drives Ca. python3 mkd.py NAME L1 L2 CA CB [R2KIND
[NSINK [NSRC]]] writes gd_NAME.sp (lengths in um, capacitors in pF; NSINK 2u/8u sink copies of
1 uA, NSRC 2 uA PMOS sources into fs)."""
import math, sys
from pathlib import Path
def cap(c):
    return 64.9 * math.sqrt(c / 6.33)
def gd(l1, l2, ca, cb, rmat2='rhigh', nsink=16, xn='w=10u l=0.5u ng=2', nsrc=0, w1=0.5, w2=1.0, xf='w=40u l=0.5u ng=4'):
    src = '\n'.join(f'XGS{i} fs gp vdd vdd sg13_lv_pmos w=4u l=8u' for i in range(1, nsrc + 1))
    snk = '\n'.join(f'XGK{i} fd igd vss vss sg13_lv_nmos w=2u l=8u' for i in range(1, nsink + 1))
    cbs = '\n'.join(f'XCB{i} vg vss cap_cmim w={cap(cb/2):.2f}u l={cap(cb/2):.2f}u' for i in (1, 2))
    pb = 'XGN2 gp igd vss vss sg13_lv_nmos w=2u l=8u\nXGP gp gp vdd vdd sg13_lv_pmos w=2u l=8u\n' if nsrc else ''
    return f""".subckt hlw_gatedrive n0 vg igd vdd vss
XGN igd igd vss vss sg13_lv_nmos w=2u l=8u
{pb}{src}
XF fs n0 vss fs sg13_lv_pmos {xf}
XR1 fs mid vss rsil w={w1}u l={l1}u
XR2 mid vdd vss {rmat2} w={w2}u l={l2}u
XN vdd mid fd vss sg13_lv_nmos {xn}
{snk}
XCA vg fd cap_cmim w={cap(ca):.2f}u l={cap(ca):.2f}u
{cbs}
.ends hlw_gatedrive
"""
if __name__ == '__main__':
    name = sys.argv[1]; a = [float(x) for x in sys.argv[2:6]]
    kind = sys.argv[6] if len(sys.argv) > 6 else 'rhigh'
    nsink = int(sys.argv[7]) if len(sys.argv) > 7 else 16
    nsrc = int(sys.argv[8]) if len(sys.argv) > 8 else 0
    Path(f'gd_{name}.sp').write_text(gd(*a, rmat2=kind, nsink=nsink, nsrc=nsrc))
