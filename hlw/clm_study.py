"""The ladder alone at low current, with ideal lines and an ideal vg servo (as benches/ladder.sp),
on a copy of the kit's lv MOS models in which single terms can be scaled: channel-length
modulation (alp, alp1, alp2 = PSP's ALP, ALP1, ALP2), DIBL (cf), gate tunnelling (ig), junction
leakage (jl), GIDL (gidl). Prints end-point INL/DNL, the bit weights and the code-128 split.

    python3 -m hlw.clm_study TAG IIN VLINE VIN CORNER [k_alp2=0 ...] [rw=.. rl=..]

Needs the signoff run folder's .spiceinit (build/signoff/<out>/spice/.spiceinit) and the
extracted ladder (build/signoff/<out>/spec/ladder/*/cells.spice) of a `signoff sim
signoff/hlw_ladder.toml ladder` run; writes under build/clm_study/. Study tool, not a bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hlw import linearity, wrdata

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "clm_study"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CORN = {"typ": ("mos_tt", 27), "slow_cold": ("mos_ss", -40), "fast_hot": ("mos_ff", 85)}
SCALED = {"alp2l1": "k_alp2", "alp1l1": "k_alp1", "alp1l2": "k_alp1", "alpl": "k_alp", "cfl": "k_cf",
          "iginvlw": "k_ig", "igovw": "k_ig", "idsatrbot": "k_jl", "idsatrsti": "k_jl",
          "csrhbot": "k_jl", "csrhsti": "k_jl", "csrhgat": "k_jl", "ctatbot": "k_jl",
          "ctatsti": "k_jl", "ctatgat": "k_jl", "cbbtbot": "k_jl", "cbbtsti": "k_jl",
          "cbbtgat": "k_jl", "agidlw": "k_gidl"}


def kit():
    """Copy of the lv MOS libraries; the NMOS PSP card's terms multiplied by global k_* params."""
    k = OUT / "kit"
    k.mkdir(parents=True, exist_ok=True)
    for f in MODELS.glob("sg13g2_moslv_*"):
        if not (k / f.name).exists():
            (k / f.name).symlink_to(f)
    (k / "cornerMOSlv.lib").write_text((MODELS / "cornerMOSlv.lib").read_text())
    for f in ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        if (k / f).is_symlink():
            (k / f).unlink()
    (k / "sg13g2_moslv_mod.lib").write_text((MODELS / "sg13g2_moslv_mod.lib").read_text())
    t = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    i = t.index(".model sg13g2_lv_nmos_psp psp103va")
    j = t.index(".model sg13g2_lv_nmos_psp_rf")
    blk = t[i:j]
    for p, g in SCALED.items():
        m = re.search(r"(\s%s\s*=\s*)('[^']*'|\S+)" % p, blk)
        blk = blk[:m.start()] + m.group(1) + "'(%s)*%s'" % (m.group(2).strip("'"), g) + blk[m.end():]
    (k / "sg13g2_moslv_parm.lib").write_text(t[:i] + blk + t[j:])
    return k


def run(tag, iin, vline, vin, corner="typ", **kw):
    sig = sorted((ROOT / "build" / "signoff").glob("*/spec/ladder/*/cells.spice"))
    if not sig:
        raise SystemExit("run `signoff sim signoff/hlw_ladder.toml ladder` first (extracted ladder)")
    cells, init = sig[0], sig[0].parents[3] / "spice" / ".spiceinit"
    kk = dict(rw="1.6u", rl="3.2u", k_alp2=1, k_alp1=1, k_alp=1, k_cf=1, k_ig=1, k_jl=1, k_gidl=1)
    kk.update(kw)
    lib, temp = CORN[corner]
    d = OUT / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(init.read_text())
    bits = "".join(
        f"bs{b} s{b} 0 v = v(vg)*(floor((floor(v(ncode)+0.5))/{2**b})-2*floor((floor(v(ncode)+0.5))/{2**(b+1)}))\n"
        f"bsb{b} sb{b} 0 v = v(vg) - v(s{b})\n" for b in range(8))
    chain = "".join(f"XR{k+1} {'pd' if k == 7 else f'r{k+1}'} vg {'vr' if k == 0 else f'r{k}'} 0 sg13_lv_nmos w={{rw}} l={{rl}}\n"
                    for k in range(8))
    (d / "run.sp").write_text(f"""* ladder alone, {tag}
.param {' '.join(f'{a}={b}' for a, b in kk.items())}
.lib {kit()}/cornerMOSlv.lib {lib}
.option method=gear reltol=1e-6 abstol=1e-15
.temp {temp}
.include {cells}
.param iin={iin} code=0 vline={vline} vin_nom={vin}
xlad n0 xo xb vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 hlw_ladder
vxo xo 0 {{vline}}
vxb xb 0 {{vline}}
isrc n0 0 dc {{iin}}
bvg vg 0 v = max(0, min(1.2, 0.6 + 1000*({{vin_nom}} - v(n0))))
* the regulator's replica chain (eight units, source at vin, top saturated): its tap r7
vvr vr 0 {{vin_nom}}
{chain}vpd pd 0 0.45
vcode ncode 0 dc {{code}}
{bits}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let iout = -i(vxo)
let ioutb = -i(vxb)
let vgg = v(vg)
let r7 = v(r7)
wrdata ladder.dat iout ioutb vgg r7
.endc
.end
""")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    (d / "run.log").write_text(p.stdout + p.stderr)
    r = wrdata.read(d / "ladder.dat")
    io, ib = r["iout"], r["ioutb"]
    s = linearity.summary(io)
    w = [(io[2**b] - io[0]) / (io[255] - io[0]) * 255 for b in range(8)]
    print(f"{tag}: INL {s['inl_lsb']:.3f} DNL {s['dnl_lsb']:.3f} "
          f"split128 {100 * (io[128] / (io[128] + ib[128]) - 0.5):+.3f} % "
          f"sum {100 * np.max(np.abs((io + ib) / iin - 1)):.3f} % vg {r['vgg'][0]:.4f} "
          f"r7-vin {r['r7'][0] - vin:.4f}")
    print("   weights " + " ".join(f"{x:.4f}" for x in w))


if __name__ == "__main__":
    a = sys.argv[1:]
    kw = {}
    for x in a[5:]:
        k, v = x.split("=")
        kw[k] = v if k in ("rw", "rl") else float(v)
    run(a[0], float(a[1]), float(a[2]), float(a[3]), a[4], **kw)
