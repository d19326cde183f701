"""Study (attempt 4 at the amplitude row): the whole-cell sine deck with other gate-drive values.
Not a bench; its figures are typical, schematic ladder, nominal.

    python3 doc/attempts/gate_line_sine_study.py RUN_DIR TAG CODES [NAME=VALUE ...]

RUN_DIR is the typical run folder of the sine bench (e.g. build/signoff/ampsec_3/spec/sine/typ,
made by `signoff sim build/hacladderweight_sch.toml sine --corner typ --samples 0` with
doc/attempts/sectioned_gate.patch applied and the configuration's [[cell]] layout entry removed).
The copy in build/study/cell/TAG gets a gate drive with these values (defaults: the patch's):
CaA, CbA (pF), RA (kOhm) of line A; CaB, CbB (pF) from fs and to vss on vg, RB (kOhm) in series
with CaB; Rdc (kOhm); NF the follower's 2 uA sources (8). Runs the chosen codes (e.g. 200,255)
with ngspice -b and prints each code's signed amplitude error (LSB), THD (dBc, H2 to H5) and the
ratios |vg / n0| and |vga / n0| at 1 MHz, measured as the sine post does (hlw.spectrum).
"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from hlw import spectrum, wrdata  # noqa: E402

MIM_FF_UM2 = 1.496     # cap_cmim, fF/um^2 (6.3 pF from 64.9 um square)
RHIGH_K_UM = 3.235     # rhigh w = 0.5 um, kOhm/um (220 kOhm from 68 um)


def gatedrive(CaA=4.4, CbA=1.0, RA=60, CaB=0.0, CbB=0.0, RB=0, Rdc=1000, NF=8):
    side = lambda c: math.sqrt(c * 1e3 / MIM_FF_UM2)
    # the gate drive of commit ac0a087, on which attempt 4 was made (the product's has changed since)
    text = subprocess.run(["git", "-C", str(ROOT), "show", "ac0a087:ip/hlw_gatedrive.sp"], capture_output=True, text=True, check=True).stdout
    head = re.search(r"(?ms)^\.subckt hlw_gatedrive.*?(?=^XGS1 )", text).group(0)
    head = re.sub(r"^\.subckt hlw_gatedrive .*$", ".subckt hlw_gatedrive n0 vg vga igd vdd vss", head, count=1, flags=re.M)
    s = head + "".join(f"XGS{k} fs gp vdd vdd sg13_lv_pmos w=4u l=8u\n" for k in range(1, int(NF) + 1))
    s += "XF fs n0 vss fs sg13_lv_pmos w=40u l=0.5u ng=4\n"
    s += f"XRA fs fa vss rhigh w=0.5u l={RA / RHIGH_K_UM:.2f}u\n" if RA > 0 else "VRA fs fa 0\n"
    s += f"XCA vga fa cap_cmim w={side(CaA):.2f}u l={side(CaA):.2f}u\n"
    if CbA > 0:
        s += f"XCB vga vss cap_cmim w={side(CbA):.2f}u l={side(CbA):.2f}u\n"
    s += f"XRDC vga vg vss rhigh w=0.5u l={Rdc / RHIGH_K_UM:.1f}u\n"
    if CaB > 0:
        if RB > 0:
            s += f"XRB fs fb vss rhigh w=0.5u l={RB / RHIGH_K_UM:.2f}u\n"
        s += f"XCAB vg {'fb' if RB > 0 else 'fs'} cap_cmim w={side(CaB):.2f}u l={side(CaB):.2f}u\n"
    if CbB > 0:
        s += f"XCBB vg vss cap_cmim w={side(CbB):.2f}u l={side(CbB):.2f}u\n"
    return s + ".ends hlw_gatedrive"


def main():
    src, tag, codes = Path(sys.argv[1]).resolve(), sys.argv[2], sys.argv[3].split(",")
    kw = {k: float(v) for k, v in (a.split("=") for a in sys.argv[4:])}
    var = kw.pop("VAR", 0)
    w = ROOT / "build" / "study" / "cell" / tag
    shutil.rmtree(w, ignore_errors=True)
    w.mkdir(parents=True)
    cells = (src / "cells.spice").read_text()
    cells = re.sub(r"(?ms)^\.subckt hlw_gatedrive.*?^\.ends hlw_gatedrive", lambda m: gatedrive(**kw), cells)
    (w / "cells.spice").write_text(cells)
    run = (src / "run.sp").read_text()
    run = re.sub(r"foreach c [\d ]+", "foreach c " + " ".join(codes), run)
    if var:
        run = run.replace(".ends hlw_core", f"xvar iin vx iin vss sg13_lv_nmos w={var:g}u l={var:g}u\n.ends hlw_core")
    run = run.replace("wrdata sine_{$c}.dat iout vpin vxo vxb",
                      "let vgl = v(xdut.vg)\nlet vga = v(xdut.xcore.vga)\n"
                      "wrdata sine_{$c}.dat iout vpin vxo vxb vgl vga")
    (w / "run.sp").write_text(run)
    shutil.copy(src.parent.parent.parent / "spice" / ".spiceinit", w / ".spiceinit")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=w, capture_output=True, text=True)
    (w / "run.log").write_text(p.stdout + p.stderr)
    out = []
    for code in codes:
        r = wrdata.read(w / f"sine_{code}.dat")
        a = spectrum.harmonics(r["time"], r["iout"], 1e6, 4)["amps"]
        n0 = spectrum.harmonics(r["time"], r["vpin"], 1e6, 4)["amps"][0]
        g = spectrum.harmonics(r["time"], r["vgl"], 1e6, 4)["amps"][0]
        ga = spectrum.harmonics(r["time"], r["vga"], 1e6, 4)["amps"][0]
        out.append(f"c{code} {256 * a[0] / 5e-6 - int(code):+.2f} LSB, thd {spectrum.thd_dbc(a):.1f} dBc "
                   f"(vg/n0 {g / n0:.3f}, vga/n0 {ga / n0:.3f})")
    print(tag, " | ".join(out))


if __name__ == "__main__":
    main()
