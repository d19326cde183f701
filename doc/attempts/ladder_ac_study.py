"""Study (attempt 4 at the amplitude row): the schematic ladder at 1 MHz with its lines held, each
leg's current against the source current, with the gates driven in groups. Not a bench.

    python3 doc/attempts/ladder_ac_study.py > doc/runs/ladder_ac_study.txt

Deck: ip/hlw_ladder.sp with every unit's gate on vg as in the ladder of commit ac0a087 (a gate
named vga is read as vg), kit models (cornerMOSlv), each switch's drain on its own 0 V source to the
line potential vin + 0.2 V, the bench's source (Iin 10 uA out of n0, 10 MOhm || 0.5 pF to vin =
0.14 V). A DC servo (gain 1e6, held by 1 F at AC) sets vg so that n0 sits at vin; at AC each gate
group g rides at beta_g x v(n0) (ideal VCVS, stand-ins of this study only), or, in part 4, the
drive's own elements (follower 0.93 x n0 with 3 kOhm, MIMs, resistors) drive the lines.
An "error" is 256 |H(1 MHz)| - code in LSB (H: the on legs' current over the source's); the legs'
complex errors are 256 (I_leg - 2^-(k+1)) in LSB. Lines held equal, so each leg's current is the
same whatever the code, and a code's current is the sum of its legs'.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VIN, DV = 0.14, 0.2
CODES = (32, 64, 128, 200, 255)
LEGS = list(range(8)) + ["T"]


def ladder(gmap):
    """Flat ladder text; gmap: unit or "legK" (leg K's on switch) -> gate line (default vg)."""
    out = []
    for ln in (ROOT / "ip" / "hlw_ladder.sp").read_text().splitlines():
        if not ln.startswith("X"):
            continue
        t = ["0" if x == "vss" else ("vg" if x == "vga" else x) for x in ln.split("$")[0].split()]
        m = re.match(r"XS([OB])(\d|T)$", t[0])
        if m:
            t[1] = f"l{m.group(1).lower()}{m.group(2)}"
        out.append(t)
    return out


def deck(code, groups, gmap, corner="mos_tt", temp=27, iin=10e-6, offsets=None, drive="", dc=False):
    bits = [(code >> b) & 1 for b in range(8)]
    lines = []
    for t in ladder(gmap):
        g = t[2]
        m = re.match(r"(sb?)(\d)$", g)
        if m:
            b = int(m.group(2))
            on = bits[b] if m.group(1) == "s" else 1 - bits[b]
            leg = re.match(r"XS[OB](\d)", t[0]).group(1)
            t[2] = gmap.get(f"leg{leg}", "vg") if on else "0"
        elif g == "vg":
            t[2] = gmap.get(t[0], "vg")
        lines.append(" ".join(t))
    src = [f"vlo{k} lo{k} 0 {VIN + DV}\nvlb{k} lb{k} 0 {VIN + DV}" for k in LEGS]
    drv = [f"gdc 0 vgdc vref n0 1\nrdc vgdc 0 1e6\ncdc vgdc 0 1\nvref vref 0 {VIN}"]
    for gl, b in groups.items():
        off = (offsets or {}).get(gl, 0.0)
        drv.append(f"e_{gl} {gl}_x vgdc n0 vref {b}\nvoff_{gl} {gl} {gl}_x dc {off}")
    meas = " ".join(f"i(vlo{k}) i(vlb{k})" for k in LEGS)
    ana = (f"op\nprint v(vgdc) {meas}" if dc else
           "op\nprint v(vgdc)\nac lin 1 1e6 1e6\nprint " +
           " ".join(f"real(i(vl{s}{k})) imag(i(vl{s}{k}))" for k in LEGS for s in "ob") +
           " real(v(n0)) imag(v(n0))" + "".join(f" real(v({g})) imag(v({g}))" for g in re.findall(r"^\S+ (vg\w*) ", drive, re.M)))
    return f"""* ladder AC study
.lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
.lib {PDK}/libs.tech/ngspice/models/cornerCAP.lib {'cap_typ' if corner == 'mos_tt' else ('cap_wcs' if corner == 'mos_ss' else 'cap_bcs')}
.lib {PDK}/libs.tech/ngspice/models/cornerRES.lib {'res_typ' if corner == 'mos_tt' else ('res_wcs' if corner == 'mos_ss' else 'res_bcs')}
.temp {temp}
.option method=gear
{chr(10).join(lines)}
{chr(10).join(src)}
{chr(10).join(drv)}
isrc n0 vn dc {iin} ac 1
rsrc n0 vn 10meg
csrc n0 vn 0.5p
vn vn 0 {VIN}
{drive}
.nodeset v(vgdc)=0.7 v(n0)={VIN}
.control
set num_threads=1
{ana}
.endc
.end
"""


def run(text):
    with tempfile.TemporaryDirectory() as w:
        init = (PDK / "libs.tech/ngspice/.spiceinit").read_text().replace("$PDK_ROOT/$PDK", str(PDK))
        (Path(w) / ".spiceinit").write_text(init)
        (Path(w) / "s.sp").write_text(text)
        p = subprocess.run(["ngspice", "-b", "s.sp"], cwd=w, capture_output=True, text=True)
    v = {m.group(1).lower(): float(m.group(2))
         for m in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    if "v(vgdc)" not in v:
        raise RuntimeError(p.stdout[-2000:] + p.stderr[-2000:])
    return v


def legs(v):
    return {k: -sum(complex(v[f"real(i(vl{s}{k}))".lower()], v[f"imag(i(vl{s}{k}))".lower()]) for s in "ob")
            for k in LEGS}


def code_err(L, code):
    return 256 * abs(sum(L[k] for k in range(8) if (code >> (7 - k)) & 1)) - code


def ac(groups, gmap, **kw):
    v = run(deck(255, groups, gmap, **kw))
    return legs(v), v


def row(label, L):
    return f"{label:44s}" + "".join(f"{code_err(L, c):+8.2f}" for c in CODES)


def weights_dc(gmap, off, corner, temp, iin):
    v = run(deck(255, {"vg": 0.0, "vs": 0.0}, gmap, corner, temp, iin, {"vs": off}, dc=True))
    return np.array([-(v[f"i(vlo{k})"] + v[f"i(vlb{k})"]) for k in range(8)]) / iin * 256


def dnl(w):
    I = np.array([sum(w[k] for k in range(8) if (c >> (7 - k)) & 1) for c in range(256)])
    return np.max(np.abs(np.diff(I) / ((I[255] - I[0]) / 255) - 1))


def deep(k0, line="vs"):
    g = {f"XM{k0 - 1}": line, "XVT": line, "XSBT": line}
    for k in range(k0, 8):
        g[f"XV{k}"] = g[f"leg{k}"] = line
        if k < 7:
            g[f"XM{k}"] = line
    return g


CORNERS = (("typ", "mos_tt", 27), ("slow_cold", "mos_ss", -40), ("fast_hot", "mos_ff", 85))


def main():
    head = f"{'':44s}" + "".join(f"{'c' + str(c):>8s}" for c in CODES)
    print("# 1. Common gate line at beta x n0 (typical): code errors (LSB), then each leg's complex error (LSB)")
    print(head)
    for b in (0.0, 0.2, 0.28):
        L, _ = ac({"vg": b}, {})
        print(row(f"beta {b:.2f}", L))
        print("    legs 0..7, T: " + "  ".join(f"{k}:{256 * (L[k] - 2.0 ** -(k + 1 if k != 'T' else 8)).real:+.1f}"
                                           f"{256 * (L[k] - 2.0 ** -(k + 1 if k != 'T' else 8)).imag:+.1f}j" for k in LEGS))
    print("\n# 2. One group on its own line (typical, the rest at beta 0.28): what each group's drive does")
    print(head)
    cases = [("common 0.28", {}, {}), ("MSB switch pair held", {"leg0": "vs"}, {"vs": 0.0}),
             ("V0 held", {"XV0": "vs"}, {"vs": 0.0}), ("M0 held", {"XM0": "vs"}, {"vs": 0.0}),
             ("V0 and M0 held", {"XV0": "vs", "XM0": "vs"}, {"vs": 0.0}),
             ("V0 and M0 at 0.7", {"XV0": "vs", "XM0": "vs"}, {"vs": 0.7}),
             ("every switch held", {f"leg{k}": "vs" for k in range(8)} | {"XSBT": "vs"}, {"vs": 0.0}),
             ("sections 6, 7 (and M5, termination) at 0.15", deep(6), {"vs": 0.15})]
    for label, g, b in cases:
        L, _ = ac({"vg": 0.28, **b}, g)
        print(row(label, L))
    print("\n# 3. DC: change of the worst DNL over 256 codes (LSB) for a gate offset of one group, 10 uA unless named")
    groups = [("MSB switch pair", {"leg0": "vs"}), ("V0", {"XV0": "vs"}), ("M0", {"XM0": "vs"}),
              ("V0 and M0", {"XV0": "vs", "XM0": "vs"}),
              ("V0, M0, V1, M1", {"XV0": "vs", "XM0": "vs", "XV1": "vs", "XM1": "vs"}),
              ("sections 6, 7 (and M5, termination)", deep(6))]
    print(f"{'group':38s}" + "".join(f"{n + ' 1 mV':>16s}{n + ' 10 mV':>16s}" for n, _, _ in CORNERS))
    for label, g in groups:
        s = f"{label:38s}"
        for _, c, t in CORNERS:
            d0 = dnl(weights_dc(g, 0.0, c, t, 10e-6))
            for off in (1e-3, 10e-3):
                s += f"{dnl(weights_dc(g, off, c, t, 10e-6)) - d0:+16.4f}"
        print(s)
    g = {"XV0": "vs", "XM0": "vs"}
    for iin in (2e-7, 2e-5):
        s = f"{'V0 and M0 at ' + format(iin * 1e6, 'g') + ' uA':38s}"
        for _, c, t in CORNERS:
            d0 = dnl(weights_dc(g, 0.0, c, t, iin))
            for off in (1e-3, 10e-3):
                s += f"{dnl(weights_dc(g, off, c, t, iin)) - d0:+16.4f}"
        print(s)
    print("\n# 4. The drive's own elements, three corners: follower 0.93 x n0 behind 3 kOhm; vg from the")
    print("#    regulator through 4 MOhm; line A (V0, M0) from fs through RA and Ca against Cb, DC from vg")
    print("#    through 1 MOhm")
    print(head + "   vg/n0    vga/n0")
    configs = [
        ("commit ac0a087: Ca 6.33 pF, Cb 13.1 pF on vg", {}, "cab fs vg 6.33p\ncbb vg 0 13.1p"),
        ("vg floating (0.5 pF of its own)", {}, "cbb vg 0 0.5p"),
        ("line A: RA 60k, Ca 4.4p, Cb 1.0p; vg floating", {"XV0": "vga", "XM0": "vga"},
         "cbb vg 0 0.5p\nrta fs fa 60k\ncaa fa vga 4.4p\ncba vga 0 1.0p\nrdca vga vg 1meg"),
        ("line A as above; vg driven by Ca 2.6 pF", {"XV0": "vga", "XM0": "vga"},
         "cab fs vg 2.6p\ncbb vg 0 0.5p\nrta fs fa 60k\ncaa fa vga 4.4p\ncba vga 0 1.0p\nrdca vga vg 1meg"),
    ]
    for label, g, el in configs:
        drive = "efs fsi 0 n0 vref 0.93\nrfo fsi fs 3k\nrreg vg vgx 4meg\n" + el
        for name, c, t in CORNERS:
            L, v = ac({"vgx": 0.0}, g, corner=c, temp=t, drive=drive)
            n0 = complex(v["real(v(n0))"], v["imag(v(n0))"])
            r = abs(complex(v["real(v(vg))"], v["imag(v(vg))"]) / n0)
            ra = (f"{abs(complex(v['real(v(vga))'], v['imag(v(vga))']) / n0):9.3f}" if "real(v(vga))" in v else "        -")
            print(row(f"{label[:34]:34s} {name}", L) + f"{r:9.3f}{ra}")


if __name__ == "__main__":
    main()
