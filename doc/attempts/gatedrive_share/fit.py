"""Vertex of |H2|^2 (a parabola in Ca) per corner, from the study's runs of one family: fit.py d6c
reads d6c<Ca>/<corner>/sine_200.dat."""
import sys, glob, re, numpy as np
sys.path.insert(0, '.')
from gd import measure
fam = sys.argv[1]     # e.g. d4c  -> folders d4c<Ca>/<corner>
rows = {}
for d in glob.glob(f'{fam}*/*/sine_200.dat'):
    m = re.match(rf'{re.escape(fam)}([0-9.]+)/([a-z_]+)/', d)
    if not m: continue
    ca, c = float(m.group(1)), m.group(2)
    r = measure(d.rsplit('/', 1)[0], [200])[200]
    rows.setdefault(c, []).append((ca, r['h'][0], r['h'][1], r['thd']))
for c, pts in sorted(rows.items()):
    pts.sort()
    x = np.array([p[0] for p in pts]); h2 = 10 ** (np.array([p[1] for p in pts]) / 10)  # |H2|^2
    s = ' '.join(f'{p[0]}:{p[3]:.1f}' for p in pts)
    if len(pts) >= 3:
        a, b, cc = np.polyfit(x, h2, 2)
        x0 = -b / (2 * a); floor = cc - b * b / (4 * a)
        h3 = np.interp(x0, x, [p[2] for p in pts])
        print(f'{c:14s} H2 null at Ca {x0:6.2f}  (H2 floor {10*np.log10(max(floor,1e-12)):.1f}, H3 there {h3:.1f})  THD: {s}')
    else:
        print(f'{c:14s} (only {len(pts)}) THD: {s}')
