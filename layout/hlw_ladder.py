#!/usr/bin/env python3
"""Layout of hlw_ladder (ip/hlw_ladder.sp): 34 ladder units and 10 dummies in a 4 x 11 array.

    python3 layout/hlw_ladder.py [OUT.gds]      (default build/gds/hlw_ladder.gds)

One unit transistor comes from the kit's KLayout PCell (run under $PYTHON_EXE, which has the
klayout module); this script reads it with gdstk, adds the gate contact, places the array and
wires it.

Placement and matching. Every unit is the same cell, placed with the same orientation (no
mirror, no rotation) on one regular grid. Columns are the legs: leg k's series unit M, V unit,
switch to xo and switch to xb are stacked in one column (rows M, V, SO, SB from the bottom), the
termination's three units in the column left of leg 7; legs run leg 7 .. leg 0 left to right so
that each series unit reaches its neighbour leg across one gap. A column of dummies stands at
each end of every row, and the M row has two more dummies above the termination column and leg
7 (that row has only 7 series units), so every active unit has a unit on both sides in its row.
Dummies have gate, source and drain on vss. What this gives: equal edges and etch surroundings
for every active unit, and the same orientation for all (gate direction, contact side). What it
does not give: a common centroid. A linear gradient along x shifts the legs against each other
(the MSB leg is at the right end); the units of one leg share their x. The current runs left to
right in the V and M units and right to left in the switches (source on the left in the
switches); in units of 12.8 um length the direction costs no match that the kit models.
Substrate: a ptap ring around the array (every N+ Activ within 17 um of it; rule LU.b, 20 um).
Ports: n0, xo, xb on Metal2 at the right edge; vg, s7..s0, sb7..sb0 on Metal3 at the top edge;
vss on the ring's Metal1.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

try:
    import gdstk
except ImportError:   # the PCell step runs under $PYTHON_EXE, which needs only klayout
    gdstk = None

W_UNIT = 6.4    # um, ladder unit width: as ip/hlw_ladder.sp
L_UNIT = 12.8   # um, ladder unit length: as ip/hlw_ladder.sp

ROOT = Path(os.path.abspath(__file__)).parent.parent   # no symlink resolution: a copied tree writes its own build/
NETLIST = ROOT / "ip" / "hlw_ladder.sp"

# kit layers (layer, datatype): $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map for the
# metals, the kit's DRC deck (rule_decks/layers_def.drc) for the rest
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# grid: the gap between units' Activ (1.0 um) holds the n bridges; a channel of 2.0 um above each
# row holds the gate contact row (track A, Metal2 at y = 6.75 above the row) and one more Metal2
# track (track B, y = 7.4)
GAP_X = 1.0
CHAN_Y = 2.0
TRK_A, TRK_B = 0.35, 1.0       # above the top of a row's Activ
V1_M1, V_M2 = 0.30, 0.38       # via pads: Metal1 (V1.c1 0.05 endcap), Metal2/3 (Mn.d 0.144 um^2)
WIRE = 0.30                    # Metal2/Metal3 wires (not wide: Mn.e applies above 0.39)

ROWS = ("M", "V", "SO", "SB")
NCOL = 11                      # dummy, termination, legs 7 .. 0, dummy


def unit_from_pcell(path):
    """Run under $PYTHON_EXE: the kit's nmos PCell at W_UNIT x L_UNIT into path, and a JSON of its
    Activ, GatPoly and source/drain Metal1 boxes beside it."""
    import klayout.db as kdb
    kpy = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kpy), str(kpy / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev
    ly = kdb.Layout()
    ly.dbu = 0.001
    pc = ly.create_cell("nmos", "SG13_dev", {"w": f"{W_UNIT}u", "l": f"{L_UNIT}u", "ng": "1"})
    top = ly.create_cell("hlw_unit_pcell")
    top.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans()))
    top.flatten(True)
    ly.write(str(path))

    def boxes(lay):
        li = ly.layer(*lay)
        return [[b.left / 1e3, b.bottom / 1e3, b.right / 1e3, b.top / 1e3]
                for b in (kdb.Region(top.begin_shapes_rec(li)).merged().each())
                for b in [b.bbox()]]
    info = {"activ": boxes(ACTIV), "poly": boxes(GATPOLY), "m1": boxes(M1)}
    Path(str(path) + ".json").write_text(json.dumps(info))


def check_netlist():
    text = NETLIST.read_text()
    sizes = set(re.findall(r"sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u", text))
    if sizes != {(f"{W_UNIT:g}", f"{L_UNIT:g}")}:
        sys.exit(f"hlw_ladder.py: unit {W_UNIT}u x {L_UNIT}u is not the netlist's {sorted(sizes)}")


def box(cell, lay, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=lay[0], datatype=lay[1]))


def pad(cell, lay, x, y, s):
    box(cell, lay, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def via1(cell, x, y):
    pad(cell, M1, x, y, V1_M1)
    pad(cell, VIA1, x, y, 0.19)
    pad(cell, M2, x, y, V_M2)


def via2(cell, x, y):
    pad(cell, M2, x, y, V_M2)
    pad(cell, VIA2, x, y, 0.19)
    pad(cell, M3, x, y, V_M2)


def hwire(cell, lay, x0, x1, y, w=WIRE):
    box(cell, lay, x0, y - w / 2, x1, y + w / 2)


def vwire(cell, lay, x, y0, y1, w=WIRE):
    box(cell, lay, x - w / 2, y0, x + w / 2, y1)


def port(cell, lay, name, x, y):
    pad(cell, PIN[lay], x, y, 0.2)
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[lay][0], texttype=TEXT[lay][1]))


def main(out):
    check_netlist()
    build = ROOT / "build" / "layout"
    build.mkdir(parents=True, exist_ok=True)
    ugds = build / "hlw_unit_pcell.gds"
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([py, __file__, "--unit", str(ugds)], check=True)
    info = json.loads(Path(str(ugds) + ".json").read_text())
    raw = gdstk.read_rawcells(str(ugds))["hlw_unit_pcell"]

    (ax0, ay0, ax1, ay1), = info["activ"]
    (px0, _, px1, _), = info["poly"]
    sl, sr = sorted(info["m1"])            # source/drain Metal1 strips, left and right
    aw, ah = ax1 - ax0, ay1 - ay0
    lx, rx = (sl[0] + sl[2]) / 2 - ax0, (sr[0] + sr[2]) / 2 - ax0   # strip centres in a unit
    sw = sl[2] - sl[0]                                              # strip width (0.16)

    # the unit: the PCell with a gate contact row above its Activ (Cnt.e: 0.27 from Activ)
    unit = gdstk.Cell("hlw_unit")
    unit.add(gdstk.Reference(raw, (-ax0, -ay0)))
    gy = ah + TRK_A                                  # gate contact row's centre
    box(unit, GATPOLY, px0 - ax0, ah, px1 - ax0, gy + 0.17)
    gx0, gx1 = 1.0, aw - 1.0                         # gate Metal1 bar, 0.77 from the strips
    n = int((gx1 - gx0 - 0.26) // 0.5) + 1
    for i in range(n):
        pad(unit, CONT, gx0 + 0.13 + 0.08 + i * 0.5, gy, 0.16)
    box(unit, M1, gx0, gy - 0.13, gx1, gy + 0.13)

    top = gdstk.Cell("hlw_ladder")
    px, py = aw + GAP_X, ah + CHAN_Y
    X = lambda c: c * px                             # column c: 0 dummy, 1 termination, 2..9 legs 7..0, 10 dummy
    Y = lambda r: r * py
    L = lambda c: X(c) + lx
    R = lambda c: X(c) + rx
    mid = aw / 2
    leg = lambda c: 9 - c                            # leg number of column c (2..9)
    strip = lambda x, y0, y1: box(top, M1, x - sw / 2, y0, x + sw / 2, y1)

    # ptap ring 0.9 um outside the array (pSD.d, pSD.j), Activ 0.5 wide, contacts every 0.5 um
    # (LU.d1: 6 um), Metal1 0.3 wide
    rb, rt = -1.4, Y(4) + 0.0                        # Activ band bottoms: bottom and top sides
    rl, rr = -1.4, X(NCOL - 1) + aw + 0.9            # Activ band left edges: left and right sides
    for x0, y0, x1, y1 in ((rl, rb, rr + 0.5, rb + 0.5), (rl, rt, rr + 0.5, rt + 0.5),
                           (rl, rb, rl + 0.5, rt + 0.5), (rr, rb, rr + 0.5, rt + 0.5)):
        box(top, ACTIV, x0, y0, x1, y1)
        box(top, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        if y1 - y0 < 1:                              # horizontal side
            box(top, M1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
            for i in range(int((x1 - x0 - 0.5) // 0.5) + 1):
                pad(top, CONT, x0 + 0.25 + i * 0.5, (y0 + y1) / 2, 0.16)
        else:
            box(top, M1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
            for i in range(1, int((y1 - y0 - 0.5) // 0.5)):
                pad(top, CONT, (x0 + x1) / 2, y0 + 0.25 + i * 0.5, 0.16)
    ring_y0, ring_y1 = rb + 0.25, rt + 0.25          # Metal1 centre lines of the ring

    for r in range(4):
        for c in range(NCOL):
            top.add(gdstk.Reference(unit, (X(c), Y(r))))
    ga = lambda r: Y(r) + gy                         # track A (gate row) of row r
    gb = lambda r: Y(r) + ah + TRK_B                 # track B of row r

    # dummies: columns 0 and 10 whole; in row M also columns 1 and 2. Gate bar to the strips.
    for c in (0, NCOL - 1):
        strip(L(c), ring_y0, ring_y1)
        strip(R(c), ring_y0, ring_y1)
        for r in range(4):
            box(top, M1, L(c) - sw / 2, ga(0) - 0.13 + Y(r), R(c) + sw / 2, ga(0) + 0.13 + Y(r))
    for c in (1, 2):
        strip(L(c), ring_y0, 0)
        strip(R(c), ring_y0, 0)
        strip(L(c), ah, ga(0) + 0.13)
        box(top, M1, L(c) - sw / 2, ga(0) - 0.13, X(c) + gx0, ga(0) + 0.13)

    # a_k (and the termination's): left strips of rows V, SO, SB, columns 1..9
    for c in range(1, 10):
        strip(L(c), Y(1), Y(3) + ah)
    # n_k: right strips of rows M and V of columns 3..9 joined across the channel; leg 7's n7
    # (column 2) from row V down to the bridge; each series unit's left strip bridged to the
    # next column's right (n of the leg above) on Metal1 in channel 0
    bb = gb(0)
    for c in range(3, 10):
        strip(R(c), ah, Y(1))
    strip(R(2), bb - 0.13, Y(1))
    for c in range(3, 10):
        strip(L(c), ah, bb + 0.13)
        box(top, M1, R(c - 1) - sw / 2, bb - 0.13, L(c) + sw / 2, bb + 0.13)
    # termination V unit's n7 (column 1, right strip) to n7 on Metal2 track B
    strip(R(1), bb, Y(1))
    via1(top, R(1), bb)
    via1(top, R(2), bb)
    hwire(top, M2, R(1), R(2), bb)
    # n0 out to the right edge on track B
    xe = rr + 2.0
    via1(top, R(9), bb)
    hwire(top, M2, R(9), xe, bb)
    port(top, M2, "n0", xe - 0.3, bb)

    # vg: gates of rows M (columns 3..9) and V (1..9) and the termination's switch to xb; a
    # Metal3 line over the termination column to the top edge
    ye = rt + 0.5 + 1.5
    xv = X(1) + mid
    vwire(top, M3, xv, ga(0), ye)
    for r, cols in ((0, range(3, 10)), (1, range(1, 10))):
        hwire(top, M2, xv, X(9) + mid, ga(r))
        via2(top, xv, ga(r))
        for c in cols:
            via1(top, X(c) + mid, ga(r))
    via1(top, xv, ga(3))
    via2(top, xv, ga(3))
    port(top, M3, "vg", xv, ye - 0.3)

    # switches: xo and xb buses on track B of rows SO and SB, from the right strips to the right
    # edge; each switch gate up on Metal3 to the top edge
    for r, bus in ((2, "xo"), (3, "xb")):
        for c in range(1, 10):
            strip(R(c), Y(r) + ah, gb(r))
            via1(top, R(c), gb(r))
        hwire(top, M2, R(1), xe, gb(r))
        port(top, M2, bus, xe - 0.3, gb(r))
    for c in range(2, 10):
        k = leg(c)
        for r, name, dx in ((2, f"s{7 - k}", -2.0), (3, f"sb{7 - k}", 2.0)):
            x = X(c) + mid + dx
            via1(top, x, ga(r))
            via2(top, x, ga(r))
            vwire(top, M3, x, ga(r), ye)
            port(top, M3, name, x, ye - 0.3)
    # termination's switch to xo: gate on vss, to the dummy column's right strip on Metal2
    xs = X(1) + mid - 2.0
    via1(top, xs, ga(2))
    via1(top, R(0), ga(2))
    hwire(top, M2, R(0), xs, ga(2))

    port(top, M1, "vss", rl + 0.25, ring_y0)

    lib = gdstk.Library("hlw_ladder", unit=1e-6, precision=1e-9)
    lib.add(top, unit, raw)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    bb_ = top.bounding_box()
    print(f"{out}: {len(top.references)} units, {bb_[1][0] - bb_[0][0]:.2f} x "
          f"{bb_[1][1] - bb_[0][1]:.2f} um")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--unit":
        unit_from_pcell(sys.argv[2])
    else:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "hlw_ladder.gds")
