#!/usr/bin/env python3
"""Two of the kit's rules measured on a GDS: latch-up tie distance and wide-line spacing.

    $PYTHON_EXE layout/rules.py FILE.gds [TOPCELL]

Runs under KLayout's Python ($PYTHON_EXE). Prints one line a figure and a verdict line; exits 0
when every rule holds, 1 on a violation, 2 when the file, its top cell or a layer can't be read.
Layer numbers come from the kit's DRC layer table ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/
drc/rule_decks/layers_def.drc); the rule texts and values are the layout rules document's
(SG13G2_os_layout_rules.pdf, Rev. 0.4, sections 5.16, 5.17, 5.25 and 7.2.2).
"""
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

LAYERS_DEF = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
NEEDED = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "metal1_drw",
          "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw", "topmetal2_drw")

# LU.b: "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie", 20.00 um
LU_B = 20.0
# (rule, layer, a line wider than W, parallel run more than RUN, min. space) in um
WIDE = (
    ("M1.e", "metal1_drw", 0.3, 1.0, 0.22),
    ("M1.f", "metal1_drw", 10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"metal{n}_drw", 0.39, 1.0, 0.24) for n in range(2, 6)],   # Mn.e
    *[(f"M{n}.f", f"metal{n}_drw", 10.0, 10.0, 0.60) for n in range(2, 6)],  # Mn.f
    ("TM2.bR", "topmetal2_drw", 5.0, 50.0, 5.00),
)
CIRCLE = 128         # vertices of the polygon inscribed in the tie distance's circle


class Unreadable(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unreadable("PDK_ROOT is not set: no layer table")
    path = Path(root) / LAYERS_DEF
    try:
        text = path.read_text()
    except OSError as exc:
        raise Unreadable(f"layer table {path}: {exc.strerror}") from None
    found = dict((m[0], (int(m[1]), int(m[2]))) for m in
                 re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M))
    missing = [n for n in NEEDED if n not in found]
    if missing:
        raise Unreadable(f"layer table {path} has no {', '.join(missing)}")
    return {n: found[n] for n in NEEDED}


def load(gds, topname):
    if not Path(gds).is_file():
        raise Unreadable(f"{gds}: no such file")
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except RuntimeError as exc:
        raise Unreadable(f"{gds}: {str(exc).splitlines()[0]}") from None
    tops = [c for c in ly.top_cells() if topname in (None, c.name)]
    if len(tops) != 1:
        names = [c.name for c in ly.top_cells()]
        raise Unreadable(f"{gds}: top cell {topname or ''} not found among {names}")
    return ly, tops[0]


def region(ly, top, lay):
    li = ly.find_layer(*lay)
    if li is None:
        return kdb.Region()
    r = kdb.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def circle(d):
    return kdb.Polygon([kdb.Point(round(d * math.cos(2 * math.pi * k / CIRCLE)),
                                  round(d * math.sin(2 * math.pi * k / CIRCLE)))
                        for k in range(CIRCLE)])


def lu_b(ly, top, lay):
    """Largest distance from any part of N+ Activ in PWell to the nearest pSD-PWell tie, um (by
    bisection to 5 nm on the tie region grown by an inscribed circle). Derivations as the kit's
    deck: N+ = Activ not pSD (nor nSD:block), PWell = not NWell (nor PWell:block)."""
    activ = region(ly, top, lay["activ_drw"])
    psd = region(ly, top, lay["psd_drw"])
    outside = region(ly, top, lay["nwell_drw"]) + region(ly, top, lay["pwell_block"])
    nact = activ - psd - region(ly, top, lay["nsd_block"]) - outside
    ptap = (activ & psd) - outside
    if nact.is_empty():
        return None, None
    if ptap.is_empty():
        return math.inf, nact.bbox().center()
    uncovered = lambda d: nact - ptap.minkowski_sum(circle(d))
    span = nact.bbox() + ptap.bbox()
    lo, hi = 0, span.width() + span.height()
    step = round(0.005 / ly.dbu)
    where = None
    while hi - lo > step:
        mid = (lo + hi) // 2
        left = uncovered(mid)
        if left.is_empty():
            hi = mid
        else:
            lo, where = mid, left.bbox().center()
    return hi * ly.dbu, where


def _on(e, region):
    """Whether edge e lies on the boundary of region: a point 2 dbu to either side of its middle
    is inside."""
    mx, my = (e.p1.x + e.p2.x) / 2, (e.p1.y + e.p2.y) / 2
    n = math.hypot(e.dx(), e.dy())
    for s in (1, -1):
        x, y = round(mx + 2 * s * e.dy() / n), round(my - 2 * s * e.dx() / n)
        if not region.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
            return True
    return False


def wide_space(ly, top, lay, layer, width, run, space):
    """Smallest space over a parallel run of more than run between metal on the layer and a line
    wider than width (the layer opened by width / 2, as in the kit's deck), searched up to twice
    the rule's space. The kit's deck separates the layer from its wide part, which finds no pair
    of two wide lines (they overlap their own wide parts); this takes every space of the layer
    and keeps the pairs with a wide line on either side."""
    m = region(ly, top, lay[layer])
    if m.is_empty():
        return None, None
    h = round(width / 2 / ly.dbu)
    wide = m.sized(-h).sized(h)
    if wide.is_empty():
        return None, None
    pairs = m.space_check(round(2 * space / ly.dbu), False, kdb.Region.Euclidian, None,
                          round(run / ly.dbu) + 1, None)
    best = min((p for p in pairs.each() if _on(p.first, wide) or _on(p.second, wide)),
               key=lambda p: p.distance(), default=None)
    if best is None:
        return None, None
    return best.distance() * ly.dbu, best.bbox().center()


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        lay = kit_layers()
        ly, top = load(argv[1], argv[2] if len(argv) == 3 else None)
    except Unreadable as exc:
        print(f"rules: error: {exc}", file=sys.stderr)
        return 2
    um = lambda p: f"({p.x * ly.dbu:.2f}, {p.y * ly.dbu:.2f})"
    failed = []
    d, where = lu_b(ly, top, lay)
    if d is None:
        print("LU.b  no N+ Activ in PWell: nothing to check")
    else:
        ok = d <= LU_B
        print(f"LU.b  N+ Activ to substrate tie, worst {d:.2f} um at {um(where)} "
              f"(max {LU_B:.2f}): {'pass' if ok else 'FAIL'}")
        failed += [] if ok else ["LU.b"]
    for rule, layer, width, run, space in WIDE:
        s, where = wide_space(ly, top, lay, layer, width, run, space)
        head = f"{rule:5s} {layer.split('_')[0]}: lines wider than {width:g} um, run over {run:g} um,"
        if s is None:
            print(f"{head} none within {2 * space:g} um")
            continue
        ok = s >= space
        print(f"{head} least space {s:.3f} um at {um(where)} (min {space:g}): "
              f"{'pass' if ok else 'FAIL'}")
        failed += [] if ok else [rule]
    print(f"rules {argv[1]}: " + (f"FAIL {' '.join(failed)}" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
