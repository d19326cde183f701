"""Command bench `mismatch`: fit the inversion-level mismatch law to the kit, then predict the
ladder's INL sigma.

Run as `python3 -m hlw.mismatch_bench` from the project's root with SIGNOFF_HEADER (models at
the corner, mismatch sections when the row has samples), SIGNOFF_NETLIST (the listed cells),
SIGNOFF_DIR (the only folder written), SIGNOFF_CORNER and SIGNOFF_TEMP set.

1. A DC sweep of one nominal unit (mm_ok=0: no mismatch draw) fits VT, n and ISQ of the
   all-region model (hlw.uicm) at this corner: the unit as the whole ladder sees it, source at
   vin = 0.14 V, drain 0.01 to 0.3 V above, gate 0.2 to 1.05 V.
2. One operating point of ngspice holds UNITS separate unit devices at each of the points of
   (if, ir) in GRID, from weak to strong inversion, saturated and in triode; each instance
   draws its own mismatch. sigma(ID)/ID at each point fits Eq. 3.3 (Noi/N*^2, B) and, for
   comparison, Pelgrom's law with gm/ID from nominal units at vg +- 0.5 mV.
3. The fitted law predicts the sigma of the signed end-point INL at code 128 for the ladder
   of ip/hlw_ladder.sp (its unit W and L) at the operating point of hlw.mismatch, with the
   line offset sigma(delta).
4. An AC run of nominal units gives their gate-to-channel capacitance, so the stored-charge
   model (hlw.mismatch.transfer) takes the kit's effective inversion capacitance at this
   corner; the bench prints T's pole and the 1 MHz amplitude error at codes 32 and 255.

Prints `name = number` lines; exits non-zero when a simulation fails, a number is missing or
not finite, or no mismatch acts (every sigma is zero).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hlw import mismatch, uicm

ROOT = Path(__file__).resolve().parents[1]
UNITS = 200  # instances a point: sigma to about 5 % (1/sqrt(2*200))
GRID = ((0.3, 0.003), (3.0, 0.03), (3.0, 1.5), (30.0, 0.3), (30.0, 15.0), (150.0, 1.5), (400.0, 300.0))
VS_GRID = 0.14  # source potential of every grid point: the ladder's input node
SWEEP_VS = (0.14,)  # the ladder as one unit: source at vin, drain up to the lines and beyond
SWEEP_VDS = (0.01, 0.03, 0.10, 0.20, 0.30)
SWEEP_VG = (0.20, 1.05, 0.025)
DVG = 0.5e-3
CGC_LEVELS = (3.0, 10.0, 30.0, 100.0)  # the ladder's levels at 10 uA
CGC_FREQ = 1e5
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unable to open|undefined parameter|unknown model|no such", re.I | re.M)


class BenchError(RuntimeError):
    pass


def unit_size(netlist):
    """W and L (um) of the ladder's units: from hlw_ladder in the netlist, else the ip file."""
    for path in (netlist, ROOT / "ip" / "hlw_ladder.sp"):
        if path and Path(path).is_file():
            text = Path(path).read_text()
            body = re.search(r"(?ims)^\.subckt\s+hlw_ladder\b(.*?)^\.ends", text)
            if not body:
                continue
            sizes = {(float(w), float(l)) for w, l in re.findall(
                r"(?im)^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\b.*?\bw\s*=\s*([\d.eE+-]+)u\b.*?\bl\s*=\s*([\d.eE+-]+)u\b",
                body[1])}
            if len(sizes) != 1:
                raise BenchError(f"hlw_ladder in {path} has units of {len(sizes)} sizes; the model takes one")
            # devices of the ladder; a drawn ladder's dummies (drain, gate and source on one net) aside
            count = sum(1 for d, g, s in re.findall(r"(?im)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos\b", body[1])
                        if not d == g == s)
            want = len(mismatch.Ladder(mismatch.OPERATING_POINT["grouped"]).devices)
            if count != want:
                raise BenchError(f"hlw_ladder in {path} has {count} devices; the model's ladder "
                                 f"(2x2 groups in {mismatch.OPERATING_POINT['grouped']} sections) has {want}")
            return sizes.pop()
    raise BenchError("no hlw_ladder subcircuit found to read the unit size from")


def run_deck(folder, name, body, header, netlist):
    """Write folder/name.sp (header, cells, body), run ngspice, return the ascii raw's vectors."""
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    includes = [f'.include "{header}"'] + ([f'.include "{netlist}"'] if netlist and Path(netlist).is_file() else [])
    deck = "\n".join([f"* hacladderweight mismatch bench: {name}", *includes, body,
                      ".control", "set num_threads=1", "set filetype=ascii", "run", f"write {raw.name}", ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERRORS.search(log)
    if done.returncode != 0 or bad or not raw.is_file():
        raise BenchError(f"ngspice failed on {name}.sp: {bad[0].strip() if bad else f'exit {done.returncode}'}; see {folder / name}.log")
    return read_raw(raw)


def read_raw(path):
    """{vector name (lower case): values} of an ascii raw file with one plot."""
    lines = path.read_text().split("\n")
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables"))
    start = next(k for k, line in enumerate(lines) if line.startswith("Variables:"))
    names = [lines[start + 1 + k].split()[1].lower() for k in range(count)]
    values = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) % (count + 1):
        raise BenchError(f"{path.name} is cut short")
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:start]):
        try:
            values = [complex(*map(float, word.split(","))) if "," in word else int(word) for word in numbers]
        except ValueError:
            raise BenchError(f"{path.name} holds a value that is not a number") from None
        if len(values) % (count + 1):
            raise BenchError(f"{path.name} is cut short")
        table = np.array(values, dtype=complex).reshape(-1, count + 1)[:, 1:]
        return {name: table[:, k] for k, name in enumerate(names)}
    table = np.array(numbers, dtype=float).reshape(-1, count + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def current(vectors, source, sign=1.0):
    """Branch current of a voltage source (ngspice counts + to - through the source); sign -1
    for a source that feeds a drain from its + node, +1 for a 0 V probe in series with it."""
    for key in (f"i({source})", f"{source}#branch"):
        if key in vectors:
            return sign * vectors[key]
    raise BenchError(f"no current of {source} in the results")


def fit_corner(folder, header, netlist, w, l, temp_c):
    """Step 1: the nominal sweep and the UICM fit."""
    lines, probes = ["vg g 0 0.6"], []
    for a, vs in enumerate(SWEEP_VS):
        for b, vds in enumerate(SWEEP_VDS):
            tag = f"{a}{b}"
            lines += [f"vs{tag} s{tag} 0 {vs}", f"vd{tag} d{tag} 0 {vs + vds:.4f}",
                      f"xf{tag} d{tag} g s{tag} 0 sg13_lv_nmos w={w}u l={l}u mm_ok=0"]
            probes.append((tag, vs, vs + vds))
    start, stop, step = SWEEP_VG
    body = "\n".join(lines + [f".dc vg {start} {stop} {step}"])
    vectors = run_deck(folder, "uicm_sweep", body, header, netlist)
    vg_axis = vectors.get("v(v-sweep)", vectors.get("v-sweep"))
    if vg_axis is None:
        vg_axis = np.arange(start, stop + step / 2, step)
    vg, vs, vd, ids = [], [], [], []
    for tag, s, d in probes:
        i = current(vectors, f"vd{tag}", -1.0)
        vg.append(vg_axis)
        vs.append(np.full_like(i, s))
        vd.append(np.full_like(i, d))
        ids.append(i)
    vg, vs, vd, ids = map(np.concatenate, (vg, vs, vd, ids))
    scale = w / l
    keep = (ids > 5e-9 * scale) & (ids < 60e-6 * scale)  # about 0.03 < if < 300: the ladder's range
    if keep.sum() < 20:
        raise BenchError("the sweep left too few points in the ladder's range to fit")
    return uicm.fit_unit(w, l, vg[keep], vs[keep], vd[keep], ids[keep], temp_c)


def mismatch_run(folder, header, netlist, w, l, unit):
    """Step 2: UNITS instances at each grid point; sigma(ID)/ID and gm/ID of each point."""
    lines, saves, bias = [], [], []
    for p, (i_f, i_r) in enumerate(GRID):
        vg = float(uicm.gate_voltage(unit, i_f, VS_GRID))
        vd = float(uicm.end_voltage(unit, i_r, vg))
        if not VS_GRID < vd < 1.3:
            raise BenchError(f"grid point {p} (if {i_f}, ir {i_r}) needs vd = {vd:.3f} V")
        bias.append((vg, vd))
        lines += [f"vg{p} g{p} 0 {vg:.6f}", f"vgp{p} gp{p} 0 {vg + DVG:.6f}", f"vgm{p} gm{p} 0 {vg - DVG:.6f}",
                  f"vs{p} s{p} 0 {VS_GRID}", f"vd{p} d{p} 0 {vd:.6f}"]
        for tag, gate in (("n", f"g{p}"), ("p", f"gp{p}"), ("m", f"gm{p}")):
            lines += [f"vm{p}{tag} d{p} e{p}{tag} 0", f"xn{p}{tag} e{p}{tag} {gate} s{p} 0 sg13_lv_nmos w={w}u l={l}u mm_ok=0"]
            saves.append(f"i(vm{p}{tag})")
        for k in range(UNITS):
            lines += [f"vm{p}_{k} d{p} e{p}_{k} 0", f"xu{p}_{k} e{p}_{k} g{p} s{p} 0 sg13_lv_nmos w={w}u l={l}u"]
            saves.append(f"i(vm{p}_{k})")
    lines += [".save " + " ".join(saves[k:k + 40]) for k in range(0, len(saves), 40)]
    vectors = run_deck(folder, "unit_mismatch", "\n".join(lines + [".op"]), header, netlist)
    rows = []
    for p, (i_f, i_r) in enumerate(GRID):
        ids = np.array([current(vectors, f"vm{p}_{k}")[0] for k in range(UNITS)])
        nominal = current(vectors, f"vm{p}n")[0]
        gm_id = (current(vectors, f"vm{p}p")[0] - current(vectors, f"vm{p}m")[0]) / (2 * DVG) / nominal
        if not (np.all(np.isfinite(ids)) and np.all(ids > 0) and nominal > 0):
            raise BenchError(f"grid point {p} gave no finite positive currents")
        rows.append({"if": i_f, "ir": i_r, "vg": bias[p][0], "vd": bias[p][1], "nominal": nominal,
                     "mean": float(np.mean(ids)), "sigma": float(np.std(ids, ddof=1) / np.mean(ids)), "gm_id": gm_id})
    return rows


def channel_capacitance(folder, header, netlist, w, l, unit):
    """Step 4: the gate-to-channel capacitance of one nominal unit (source and drain tied at
    VS_GRID) at the levels CGC_LEVELS, against UICM's Cox*WL*q/(1 + q): the effective
    inversion capacitance of the stored-charge model, as a fraction of Cox."""
    lines = []
    for k, i in enumerate(CGC_LEVELS):
        vg = float(uicm.gate_voltage(unit, i, VS_GRID))
        lines += [f"vc{k} c{k} 0 dc {vg:.6f} ac 1", f"vt{k} t{k} 0 {VS_GRID}",
                  f"xc{k} t{k} c{k} t{k} 0 sg13_lv_nmos w={w}u l={l}u mm_ok=0"]
    vectors = run_deck(folder, "unit_cgc", "\n".join(lines + [f".ac lin 1 {CGC_FREQ:g} {CGC_FREQ:g}"]), header, netlist)
    ratios = []
    for k, i in enumerate(CGC_LEVELS):
        cgc = abs(np.imag(current(vectors, f"vt{k}")[0])) / (2 * math.pi * CGC_FREQ)
        q = float(uicm.charge_q(i))
        ratios.append(cgc / (uicm.COX * w * l * q / (1.0 + q)))
    return float(np.mean(ratios))


def plot(rows, unit, law, pelgrom, w, l, path, corner):
    """Left: sigma(ID)/ID of the grid points against the two fitted laws. Right: the ladder's
    predicted spread against unit area at this corner (W/L of the ladder's unit, Iin = 10 uA)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wl = w * l
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(10, 4.0), dpi=80)
    i_f = np.logspace(-1.5, 2.9, 200)
    for ratio, style, text in ((0.0, "-", "saturated"), (0.5, "--", "ir = if/2")):
        ax.semilogx(i_f, 100 * mismatch.sigma_rel(law, i_f, ratio * i_f, wl), "C0" + style, label=f"Eq. 3.3 fit, {text}")
        ax.semilogx(i_f, 100 * mismatch.pelgrom_sigma_rel(uicm.gm_over_id(unit, i_f, ratio * i_f), wl, *pelgrom),
                    "C1" + style, label=f"Pelgrom fit, {text}")
    for mark, pick, text in (("o", lambda r: r["ir"] < 0.05 * r["if"], "saturated"), ("s", lambda r: r["ir"] >= 0.05 * r["if"], "triode")):
        group = [r for r in rows if pick(r)]
        ax.errorbar([r["if"] for r in group], [100 * r["sigma"] for r in group],
                    yerr=[100 * r["sigma"] / math.sqrt(2 * (UNITS - 1)) for r in group], fmt="k" + mark, mfc="none",
                    label=f"ngspice, {UNITS} units, {text}")
    ax.set_xlabel("forward inversion level if")
    ax.set_ylabel(f"sigma(ID)/ID (%), W/L = {w:g}u/{l:g}u")
    ax.set_title(f"sg13_lv NMOS current mismatch ({corner})", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    op = mismatch.OPERATING_POINT
    areas = np.logspace(1, 2.6, 9)
    for sd, style in ((op["sigma_delta"], "-"), (0.0, ":")):
        inl, dnl = [], []
        for area in areas:
            scale = math.sqrt(area / wl)
            sig = mismatch.inl_dnl_sigma(mismatch.Point(unit, law, w * scale, l * scale, op["iin"], op["dv"], sd, op["grouped"]))
            inl.append(sig["inl"])
            dnl.append(sig["dnl"])
        tag = f"sigma(delta) = {sd * 1e3:g} mV"
        bx.loglog(areas, inl, "C0" + style, label=f"INL at 128, {tag}")
        bx.loglog(areas, dnl, "C3" + style, label=f"DNL into 128, {tag}")
    bx.axvline(wl, color="k", lw=0.8, alpha=0.5)
    bx.set_xlabel("unit area W*L (um^2), same W/L")
    bx.set_ylabel("sigma (LSB), Iin = 10 uA, model")
    bx.set_title(f"ladder prediction ({corner}, dV = {op['dv']:g} V)", fontsize=10)
    bx.grid(True, which="both", alpha=0.3)
    bx.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    plot_path = argv[argv.index("--plot") + 1] if "--plot" in argv else None
    try:
        header, folder = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "typ")
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"mismatch bench: SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_TEMP must be set ({error})", file=sys.stderr)
        return 2
    netlist = os.environ.get("SIGNOFF_NETLIST") or None
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        w, l = unit_size(netlist)
        unit, fit_rms = fit_corner(folder, header, netlist, w, l, temp_c)
        figures.update(unit_w_um=w, unit_l_um=l, uicm_vt_v=unit.vt, uicm_n=unit.n, uicm_isq_na=unit.isq * 1e9,
                       uicm_fit_rms_pct=fit_rms)
        rows = mismatch_run(folder, header, netlist, w, l, unit)
        print(f"{'if':>8} {'ir':>8} {'vg/V':>7} {'vd/V':>7} {'ID/uA':>9} {'mean-nom/%':>10} {'sigma/%':>8} {'gm/ID':>7}")
        for r in rows:
            print(f"{r['if']:8.3g} {r['ir']:8.3g} {r['vg']:7.4f} {r['vd']:7.4f} {r['nominal'] * 1e6:9.4g} "
                  f"{100 * (r['mean'] / r['nominal'] - 1):10.3f} {100 * r['sigma']:8.3f} {r['gm_id']:7.2f}")
        sig = np.array([r["sigma"] for r in rows])
        if np.all(sig < 1e-6):
            raise BenchError("every sigma is zero: the header loads no mismatch sections (a row needs samples)")
        if np.any(sig < 1e-6):
            raise BenchError("some grid points show no mismatch")
        i_f, i_r, gm_id = (np.array([r[k] for r in rows]) for k in ("if", "ir", "gm_id"))
        wl = w * l
        law = mismatch.fit_law(i_f, i_r, wl, sig)
        pelgrom = mismatch.fit_pelgrom(gm_id, wl, sig)
        figures.update(fit_noi_term=law.noi_term * 1e4, fit_b_pct=law.b * 100,
                       uicm_rms_err_pct=mismatch.rms_error_pct(mismatch.sigma_rel(law, i_f, i_r, wl), sig),
                       pelgrom_avt_mv_um=pelgrom[0] * 1e3, pelgrom_abeta_pct_um=pelgrom[1] * 100,
                       pelgrom_rms_err_pct=mismatch.rms_error_pct(mismatch.pelgrom_sigma_rel(gm_id, wl, *pelgrom), sig),
                       pelgrom_kit_rms_err_pct=mismatch.rms_error_pct(mismatch.pelgrom_sigma_rel(gm_id, wl), sig),
                       mean_shift_max_pct=100 * max(abs(r["mean"] / r["nominal"] - 1) for r in rows))
        op = mismatch.OPERATING_POINT
        point = mismatch.Point(unit, law, w, l, op["iin"], op["dv"], op["sigma_delta"], op["grouped"])
        ladder_if, ladder_ir = point.levels()
        pred = mismatch.inl_dnl_sigma(point)
        pel = mismatch.inl_dnl_sigma(mismatch.Point(unit, mismatch.PelgromLaw(*pelgrom), w, l, op["iin"], op["dv"],
                                                    op["sigma_delta"], op["grouped"]))
        figures.update(ladder_if=ladder_if, ladder_ir=ladder_ir, ladder_vg_v=mismatch.gate_levels(point, op["vin"]),
                       inl_mid_sigma_units_lsb=pred["inl_units"], inl_mid_sigma_offset_lsb=pred["inl_offset"],
                       dnl_mid_sigma_lsb=pred["dnl"], inl_mid_sigma_pelgrom_lsb=pel["inl"],
                       inl_mid_sigma_lsb=pred["inl"])
        ratio = channel_capacitance(folder, header, netlist, w, l, unit)
        figures.update(cinv_ff_um2=ratio * uicm.COX * 1e15)
        for drive in ("held", "hiz"):
            t = mismatch.transfer(point, codes=(32, 255), vg_drive=drive, cinv=ratio * uicm.COX)
            figures.update({f"t_feq_255_{drive}_mhz": t[255]["f_eq"] / 1e6, f"t_f3db_255_{drive}_mhz": t[255]["f_3db"] / 1e6,
                            f"t_amp_err_255_{drive}_lsb": t[255]["amp_err_lsb"],
                            f"t_amp_err_32_{drive}_lsb": t[32]["amp_err_lsb"]})
        if plot_path:
            plot(rows, unit, law, pelgrom, w, l, plot_path, corner)
    except (BenchError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in figures.items() if not (isinstance(value, (int, float)) and math.isfinite(value))]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if bad:
        print(f"mismatch bench failed: no finite value for {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
