"""The README's table of results, from the values.csv files that signoff leaves.

    python3 -m hlw.results_table CONFIG.toml [CONFIG.toml ...] NAME=VALUES.csv [...] > table.md

Each NAME names the run that made its file (for example a configuration and commit). A row
that appears in a later file takes its figures from there. For each row of the limits file: its
limit, the figure at the typical corner (worst over its runs there), the worst over every corner
and where, whether that is met, and the netlist it came from (schematic or extracted).
"""
import csv
import sys
import tomllib


def _limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) or "(recorded)"


def _worse(spec, a, b):
    """The worse of two figures for this row's bound."""
    if "min" in spec and "max" not in spec:
        return min(a, b)
    if "max" in spec:
        return max(a, b)
    return a


def _met(spec, v):
    return ("min" not in spec or v >= spec["min"]) and ("max" not in spec or v <= spec["max"])


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    specs = {}
    for path in [a for a in argv[1:] if a.endswith(".toml")]:
        with open(path, "rb") as fh:
            specs.update({s["name"]: s for s in tomllib.load(fh).get("spec", [])})
    if not specs:
        raise SystemExit("no [[spec]] rows in the configurations given")
    rows = {}
    for arg in [a for a in argv[1:] if not a.endswith(".toml")]:
        name, _, path = arg.partition("=")
        found = {}
        with open(path) as fh:
            for r in csv.DictReader(fh):
                found.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["netlist"], name))
        rows.update(found)
    print("| row | limit | unit | typical | worst (where) | status | netlist | run |")
    print("|---|---|---|---|---|---|---|---|")
    for name, spec in specs.items():
        got = rows.get(name)
        if got and "at" in spec:
            want = [f"{k}={v:g}" for k, vs in spec["at"].items() for v in (vs if isinstance(vs, list) else [vs])]
            got = [g for g in got if any(w in g[0].split() for w in want)] or None
        if got and "corners" in spec:
            got = [g for g in got if g[0].split()[0].rstrip(",") in spec["corners"]] or None
        if not got:
            print(f"| {name} | {_limit(spec)} | {spec.get('unit', '')} | not measured | | open | | |")
            continue
        w = got[0]
        for g in got[1:]:
            if _worse(spec, g[1], w[1]) == g[1]:
                w = g
        typ = [g[1] for g in got if g[0].startswith("typ")]
        t = typ[0]
        for v in typ[1:]:
            t = _worse(spec, v, t)
        status = "stretch, " if spec.get("stretch") else ""
        status += ("met" if _met(spec, w[1]) else "missed") if ("min" in spec or "max" in spec) else "recorded"
        print(f"| {name} | {_limit(spec)} | {spec.get('unit', '')} | {t:.4g} | {w[1]:.4g} ({w[0]}) | {status} | {w[2]} | {w[3]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
