"""The ladder's bound: its mismatch figure against its 1 MHz error, over unit W, L and drop dV.

    python3 -m hlw.ladder_bound run OUT.txt          the scan (mismatch model, fixed seed)
    python3 -m hlw.ladder_bound plot RUN.txt OUT.png the plot, from a recorded scan
    python3 -m hlw.ladder_bound summary RUN.txt      the front and the bound, from a recorded scan
    python3 -m hlw.ladder_bound point W L DV         every figure of one unit (corners, 10/20 uA)

Both figures come from hlw.mismatch (the inversion-level model of the ladder, fitted to the
kit's mismatch runs; design notes, "Mismatch model and the ladder's operating point"):

- mismatch figure M: the worst, over the corners typ, slow_cold and fast_hot at Iin = 10 uA,
  of INL p90 / 1 LSB and DNL p90 / 0.75 LSB, where p90 is the 90th percentile of the worst of
  30 samples (the rows' run) in a Monte Carlo of the linear ladder with the line offset
  sigma(delta) = 0.3 mV. M <= 1 puts nine runs in ten inside both rows.
- 1 MHz error E: the worst of |256*|Iout/Iin| - code| at codes 32, 128 and 255 (the amplitude
  row's codes), 1 MHz, Iin = 10 uA, from the ladder's stored charge with the gate driven from a
  high impedance (as the regulator drives vg), the source's 10 MOhm || 0.5 pF, ideal lines.
  Worst of typ and slow_cold. The whole cell at typical read within 0.4 LSB of this figure at
  the 6.4u/12.8u unit (model 6.5 / 4.2 / 2.6 LSB at codes 255 / 128 / 32, cell 6.36 / 4.04 /
  2.27).

Headroom columns: vg at 10 uA (vin 0.14 V) at each corner against vdd - 0.2 V (1.0 / 0.88 /
1.12 V at typ / slow_cold / fast_hot); the drop dV20 that the clamp must give at 20 uA (vin
lowered, vx held) for vg to stay at that limit; and vg20_fh, the vg that the ladder needs at
fast_hot, 20 uA, with the clamp's deepest drop (0.27 V). The last one is the binding wall: the
ladder's gate tunnelling current there grows with vg, and the regulator's follower then cannot
lift vg past about 0.97 V (whole cell, 4.2u/12u ladder). A unit has headroom (a filled point
in the plot, a point of the front) if dV20 <= 0.27 V and vg20_fh <= 0.95 V.

The architecture's bound, sigma_u^2 * T ~ AVT^2*Cox*dV/(Iin*Veff^2), is printed as a column
(sigma_u from the slow_cold DNL sigma at code 128 over 104, T the first moment at code 255,
typical, high-impedance gate) so that the two forms can be compared along the front.
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from hlw import mismatch, uicm

VIN, VX = 0.14, 0.34
VG_MAX = {"typ": 1.2 - 0.2, "slow_cold": 1.08 - 0.2, "fast_hot": 1.32 - 0.2}
CORNERS = ("typ", "slow_cold", "fast_hot")
SIGMA_DELTA = 0.3e-3
HEADROOM_DV20 = 0.27  # the clamp's deepest drop on the cell so far (vin 0.068 V at fast_hot, 20 uA)
# vg that the regulator's follower reaches at fast_hot, 20 uA, against the ladder's gate
# tunnelling current (its integrator output at about 1.27 V, and the follower's offset growing
# with the leak): 0.973 to 0.98 V measured with a 4.2u/12u ladder (out of regulation), 0.852 V
# in regulation with 6.4u/12.8u. A unit is kept if the ladder needs at most this at dV 0.27 V.
VG_LEAK_FH20 = 0.95


def headroom(row):
    """The unit fits the cell's vg range: the clamp's drop at 20 uA and the follower at fast_hot."""
    return row["dv20"] <= HEADROOM_DV20 and row["vg20_fh"] <= VG_LEAK_FH20
SAMPLES, SEED = 12000, 1
# scan: W/L ratio, L (um), dV (V)
RATIOS = (0.15, 0.2, 0.25, 0.3, 0.35, 0.5, 0.7, 1.0)
LENGTHS = (6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 20.0)
DROPS = (0.12, 0.15, 0.2, 0.25)
EXTRA = ((6.4, 12.8, 0.2), (5.76, 12.8, 0.2))  # the unit before this scan, and W/L 0.45 at its L (W, L, dV)
COLUMNS = ("w", "l", "wl", "dv", "M", "inl_typ", "dnl_typ", "inl_sc", "dnl_sc", "inl_fh", "dnl_fh",
           "e32", "e128", "e255", "E", "f3db_255", "vg10_typ", "vg10_sc", "vg10_fh", "dv20",
           "vg20_fh", "sigu2T")


def point_at(corner, w, l, iin, dv):
    return mismatch.Point(uicm.CORNERS[corner], mismatch.LAWS[corner], w, l, iin, dv, SIGMA_DELTA, 0)


def dv_for_vg(corner, w, l, iin, vg_max, vx=VX, dv0=0.2):
    """The drop (vin = vx - dV) at which vg reaches vg_max at iin; dv0 if it stays below there."""
    def vg_at(dv):
        return mismatch.gate_levels(point_at(corner, w, l, iin, dv), vx - dv)
    if vg_at(dv0) <= vg_max:
        return dv0
    if vg_at(vx - 0.005) > vg_max:
        return math.inf
    return brentq(lambda dv: vg_at(dv) - vg_max, dv0, vx - 0.005, xtol=1e-4)


def figures(w, l, dv, samples=SAMPLES):
    row = {"w": w, "l": l, "wl": w * l, "dv": dv}
    worst_m = 0.0
    for corner, tag in zip(CORNERS, ("typ", "sc", "fh")):
        mc = mismatch.monte_carlo(point_at(corner, w, l, 10e-6, dv), samples=samples, seed=SEED)
        row[f"inl_{tag}"], row[f"dnl_{tag}"] = mc["inl_p90"], mc["dnl_p90"]
        worst_m = max(worst_m, mc["inl_p90"] / 1.0, mc["dnl_p90"] / 0.75)
        if corner == "slow_cold":
            sigma_u = mc["dnl128_sigma"] / 104.0
        row[f"vg10_{tag}"] = mismatch.gate_levels(point_at(corner, w, l, 10e-6, dv), VX - dv)
    row["M"] = worst_m
    errs = {32: 0.0, 128: 0.0, 255: 0.0}
    for corner in ("typ", "slow_cold"):
        tr = mismatch.transfer(point_at(corner, w, l, 10e-6, dv), vg_drive="hiz", freqs=np.logspace(5, 8.5, 71))
        for code in errs:
            errs[code] = max(errs[code], tr[code]["amp_err_lsb"])
        if corner == "typ":
            row["f3db_255"], t255 = tr[255]["f_3db"] / 1e6, tr[255]["t"]
    row["e32"], row["e128"], row["e255"] = errs[32], errs[128], errs[255]
    row["E"] = max(errs.values())
    row["dv20"] = max(dv_for_vg(c, w, l, 20e-6, VG_MAX[c], dv0=dv) for c in CORNERS)
    row["vg20_fh"] = mismatch.gate_levels(point_at("fast_hot", w, l, 20e-6, HEADROOM_DV20), VX - HEADROOM_DV20)
    row["sigu2T"] = sigma_u ** 2 * t255 * 1e9 * 1e6  # (%)^2 * ns / 100
    return row


def run(out):
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    lines = [f"# python3 -m hlw.ladder_bound run {out}  (worktree {commit}; OMP_NUM_THREADS=1; "
             f"{SAMPLES} Monte Carlo samples, seed {SEED}, sigma(delta) {SIGMA_DELTA * 1e3:g} mV)",
             "# M: worst over typ/slow_cold/fast_hot (10 uA) of INL p90/1 LSB and DNL p90/0.75 LSB; "
             "E: worst 1 MHz amplitude error (LSB) of codes 32/128/255, typ and slow_cold, high-impedance vg",
             "# vg10_*: vg at 10 uA (V); dv20: drop the clamp must give at 20 uA for vg <= vdd - 0.2 V (inf: none); "
             "vg20_fh: vg at fast_hot, 20 uA, dV 0.27 V; "
             "sigu2T: sigma_u^2*T in %^2*ns (x1e-4)",
             "\t".join(COLUMNS)]
    grid = [(round(ratio * l, 3), l, dv) for ratio in RATIOS for l in LENGTHS for dv in DROPS]
    for w, l, dv in grid + list(EXTRA):
        row = figures(w, l, dv)
        lines.append("\t".join(f"{row[c]:.4g}" for c in COLUMNS))
        print(lines[-1], flush=True)
    Path(out).write_text("\n".join(lines) + "\n")


def load(path):
    text = Path(path).read_text().splitlines()
    header = [k for k, line in enumerate(text) if not line.startswith("#")]
    if not header:
        raise ValueError(f"{path}: no table")
    cols = text[header[0]].split("\t")
    if tuple(cols) != COLUMNS:
        raise ValueError(f"{path}: columns {cols} are not the scan's")
    rows = [dict(zip(cols, map(float, line.split("\t")))) for line in text[header[0] + 1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def front(rows):
    """Pareto front of (E, M), both to be small: the rows no other row beats in both."""
    pts = sorted(rows, key=lambda r: (r["E"], r["M"]))
    out, best = [], math.inf
    for r in pts:
        if r["M"] < best:
            out.append(r)
            best = r["M"]
    return out


def plot(path, out, mark=((6.4, 12.8, 0.2, "6.4u/12.8u (before)", (8, 22)), (4.2, 12.0, 0.2, "4.2u/12u (3a)", (-70, 22)),
                          (5.76, 12.8, 0.2, "5.76u/12.8u (3b)", (-40, -30)))):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = load(path)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for dv, color in zip(DROPS, ("tab:blue", "tab:green", "tab:orange", "tab:red")):
        sel = [r for r in rows if abs(r["dv"] - dv) < 1e-6]
        ok = [r for r in sel if headroom(r)]
        no = [r for r in sel if r not in ok]
        ax.scatter([r["E"] for r in ok], [r["M"] for r in ok], s=14, color=color, label=f"dV {dv:g} V")
        ax.scatter([r["E"] for r in no], [r["M"] for r in no], s=14, facecolors="none", edgecolors=color, lw=0.7)
    fr = front([r for r in rows if headroom(r)])
    ax.plot([r["E"] for r in fr], [r["M"] for r in fr], "k-", lw=1, label="front (headroom met)")
    for w, l, dv, label, offset in mark:
        hit = [r for r in rows if abs(r["w"] - w) < 1e-3 and abs(r["l"] - l) < 1e-3 and abs(r["dv"] - dv) < 1e-6]
        for r in hit:
            ax.plot(r["E"], r["M"], "k*", ms=9)
            ax.annotate(label, (r["E"], r["M"]), xytext=offset,
                        textcoords="offset points", fontsize=7, arrowprops={"arrowstyle": "-", "lw": 0.5})
    ax.axhline(1.0, color="grey", ls="--", lw=0.8)
    ax.axvline(1.0, color="grey", ls="--", lw=0.8)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlim(0.3, 60)
    ax.set_ylim(0.5, 3.0)
    from matplotlib.ticker import FormatStrFormatter
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(FormatStrFormatter(""))
    ax.set_yticks([0.5, 0.7, 1.0, 1.5, 2.0, 3.0])
    ax.set_xlabel("1 MHz amplitude error, worst of codes 32/128/255 (LSB, model)")
    ax.set_ylabel("mismatch figure M (worst p90 / limit)")
    ax.set_title(f"Ladder unit scan, W/L 0.15-1, L 6-20 um (open: no vg headroom at 20 uA)", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    fig.tight_layout()
    fig.savefig(out)


def summary(path):
    """The front of (E, M) with and without the 20 uA headroom, and the least M at each E."""
    rows = load(path)
    show = ("w", "l", "wl", "dv", "M", "inl_sc", "dnl_sc", "inl_fh", "dnl_fh", "e32", "e128", "e255", "E",
            "f3db_255", "vg10_sc", "vg10_fh", "dv20", "vg20_fh", "sigu2T")
    for title, sel in (("all points", rows),
                       (f"points with vg headroom (dv20 <= {HEADROOM_DV20:g} V, vg20_fh <= {VG_LEAK_FH20:g} V)",
                        [r for r in rows if headroom(r)])):
        print(f"front of (E, M), {title}:")
        print("  " + "  ".join(f"{c:>8}" for c in show))
        for r in front(sel):
            print("  " + "  ".join(f"{r[c]:8.3g}" for c in show))
    for title, pool in (("any", rows), ("with vg headroom", [r for r in rows if headroom(r)])):
        for e_max in (1.0, 2.0, 3.0, 4.0, 7.0):
            sel = [r for r in pool if r["E"] <= e_max]
            best = min(sel, key=lambda r: r["M"]) if sel else None
            print(f"{title}: least M with E <= {e_max:g} LSB: " + (
                f"{best['M']:.3f} at {best['w']:g}u/{best['l']:g}u dV {best['dv']:g}" if best else "no point"))
        sel = [r for r in pool if r["M"] <= 1.0]
        best = min(sel, key=lambda r: r["E"])
        print(f"{title}: least E with M <= 1: {best['E']:.2f} LSB at {best['w']:g}u/{best['l']:g}u dV {best['dv']:g} "
              f"(dv20 {best['dv20']:.3f})")


def point(w, l, dv):
    """Every figure of one unit: mismatch and vg at each corner and at 10 and 20 uA."""
    print(f"unit {w:g}u/{l:g}u (WL {w * l:.1f} um^2, W/L {w / l:.3f}), dV {dv:g} V at 10 uA, "
          f"sigma(delta) {SIGMA_DELTA * 1e3:g} mV, 30000 samples seed {SEED}")
    for corner in CORNERS:
        for iin in (10e-6, 20e-6):
            d = dv if iin == 10e-6 else dv_for_vg(corner, w, l, iin, VG_MAX[corner], dv0=dv)
            p = point_at(corner, w, l, iin, d)
            mc = mismatch.monte_carlo(p, samples=30000, seed=SEED)
            i_f, i_r = p.levels()
            print(f"  {corner:9} {iin * 1e6:4.0f} uA  dV {d:.3f}  if {i_f:7.2f} ir {i_r:6.3f}  INL p90 {mc['inl_p90']:.2f}"
                  f"  DNL p90 {mc['dnl_p90']:.2f}  sINL128 {mc['inl128_sigma']:.3f}  vg {mismatch.gate_levels(p, VX - d):.3f}")
    for corner in CORNERS:
        tr = mismatch.transfer(point_at(corner, w, l, 10e-6, dv), vg_drive="hiz", freqs=np.logspace(5, 8.5, 141))
        print(f"  T {corner:9} hiz: " + "  ".join(
            f"c{c}: f3dB {v['f_3db'] / 1e6:5.2f} MHz, err {v['amp_err_lsb']:4.2f} LSB" for c, v in tr.items()))


if __name__ == "__main__":
    args = sys.argv[1:]
    if args[:1] == ["run"] and len(args) == 2:
        run(args[1])
    elif args[:1] == ["plot"] and len(args) == 3:
        plot(args[1], args[2])
    elif args[:1] == ["summary"] and len(args) == 2:
        summary(args[1])
    elif args[:1] == ["point"] and len(args) == 4:
        point(*map(float, args[1:]))
    else:
        sys.exit(__doc__.split("\n\n")[1])
