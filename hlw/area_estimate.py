"""Estimated area of the blocks that are not drawn, from their devices in ip/*.sp.

    python3 -m hlw.area_estimate          # prints one line a block and the total

An estimate, not a layout: each device's footprint by the rules of thumb below, summed over the
hierarchy below hlw_cell, times PLACEMENT for spacing, wells, guard rings and wiring. The ladder is
drawn; its area comes from signoff (CELL.area_um2) and is not estimated here.

  MOS (sg13_lv_ and sg13_hv_ nmos/pmos, W, L, ng):  (W/ng + 0.6) * (ng * (L + 0.6) + 0.6)   um^2
      (Activ of each finger plus source/drain strips of about 0.6 um, a 0.3 um margin)
  MIM (cap_cmim, w, l):               (w + 1.2) * (l + 1.2)
  rhigh, rppd, rsil (w, l):            (w + 0.8) * (l + 1.0)   (a long resistor is folded, same area)
  pnpMPA:                              PNP_UM2 each (emitter in its base and collector rings)
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLACEMENT = 2.0      # layout area over the sum of device footprints (an assumption)
PNP_UM2 = 64.0       # um^2 a vertical PNP with its rings (an assumption: about 8 x 8 um)
DRAWN = {"hlw_ladder"}

NUM = r"([\d.]+(?:e[+-]?\d+)?)([munp]?)"
SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}   # to um


def _um(value, unit):
    return float(value) * SCALE[unit]


def _param(line, name, default=None):
    m = re.search(rf"\b{name}\s*=\s*{NUM}", line, re.I)
    if not m:
        if default is None:
            raise ValueError(f"no {name} in: {line.strip()}")
        return default
    return _um(*m.groups())


def device_area(line):
    """Footprint (um^2) of one device line, or None for a subcircuit instance."""
    words = line.split()
    kind = next((w for w in words[1:] if w.startswith(("sg13_lv_", "sg13_hv_", "cap_cmim", "rhigh", "rppd", "rsil", "pnpMPA"))), None)
    if kind is None:
        return None
    if kind.startswith(("sg13_lv_", "sg13_hv_")):
        w, l = _param(line, "w"), _param(line, "l")
        ng = int(_param(line, "ng", 1.0))
        return (w / ng + 0.6) * (ng * (l + 0.6) + 0.6)
    if kind == "cap_cmim":
        return (_param(line, "w") + 1.2) * (_param(line, "l") + 1.2)
    if kind in ("rhigh", "rppd", "rsil"):
        return (_param(line, "w") + 0.8) * (_param(line, "l") + 1.0)
    return PNP_UM2


def read_cells(folder=ROOT / "ip"):
    """{subcircuit: (own device area, [child subcircuit names])} from every .sp file."""
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        name = None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            low = line.lower()
            if low.startswith(".subckt"):
                name = line.split()[1]
                cells[name] = [0.0, []]
            elif low.startswith(".ends"):
                name = None
            elif name and low.startswith("x"):
                area = device_area(line)
                if area is None:
                    cells[name][1].append([w for w in line.split() if "=" not in w][-1])
                else:
                    cells[name][0] += area
    return cells


def block_areas(top="hlw_cell"):
    """Estimated area of each instance of a block below `top`, summed by block, in um^2."""
    cells = read_cells()
    if top not in cells:
        raise ValueError(f"no subcircuit {top} in ip/")
    total = {}

    def walk(name):
        if name not in cells:
            raise ValueError(f"subcircuit {name} is used but not defined in ip/")
        own, children = cells[name]
        if name not in DRAWN:
            total[name] = total.get(name, 0.0) + own * PLACEMENT
        for child in children:
            walk(child)

    walk(top)
    return {k: v for k, v in total.items() if v > 0}


def main():
    try:
        areas = block_areas()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, area in sorted(areas.items(), key=lambda kv: -kv[1]):
        print(f"{name} = {area:.0f}")
    print(f"undrawn_total = {sum(areas.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
