"""The datasheet's model curves: the two-tone spectrum at code 200 (2.5 uA each tone) and INL and
DNL against code at 0.2, 10 and 20 uA, from the records of `make two-tone` and
`make model-linearity` in build/records.

    python3 -m hlw.model_plots [OUTDIR]     # doc/plots by default
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.interpolate import CubicSpline

from hlw import model_card, model_linearity, twotone, wrdata

RECORDS = Path("build/records")


def spectrum(ax, path):
    r = wrdata.read(path)
    t, y = r["time"], r["iout"]
    span = twotone.PERIODS / twotone.FB
    n = twotone.POINTS
    ts = t[-1] - span + np.arange(n) * (span / n)
    keep = t >= ts[0] - 4 * span / n
    ys = CubicSpline(t[keep], y[keep])(ts)
    a = 2 * np.abs(np.fft.rfft(ys) / n)
    f = np.arange(a.size) * twotone.FB / twotone.PERIODS
    tone = min(a[round(twotone.F1 / twotone.FB)], a[round(twotone.F2 / twotone.FB)])
    sel = (f > 0) & (f <= 4e6)
    ax.plot(f[sel] / 1e6, 20 * np.log10(np.maximum(a[sel], 1e-30) / tone), ".-", ms=3, lw=0.6)
    ax.set_ylim(-180, 10)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("Iout (dBc, against one tone)")
    ax.set_title("two tones 0.95 / 1.05 MHz, 2.5 uA each on 10 uA, code 200")
    ax.grid(alpha=0.3)


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "doc/plots")
    card = model_card.read()
    kind = "placeholder (ideal) card" if card["placeholder"] else "extracted card, typical"
    out.mkdir(parents=True, exist_ok=True)

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    spectrum(ax, RECORDS / "two_tone" / f"tt_{round(twotone.TONE_REF * 1e9)}n.dat")
    fig.suptitle(f"Verilog-A model, {kind}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "model_two_tone.png")
    plt.close(fig)

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for na in (200, 10000, 20000):
        _, _, inl, dnl = model_linearity.sweep(RECORDS / "model_linearity" / f"lin_{na}n.dat")
        a1.plot(np.arange(256), inl, lw=0.8, label=f"{na / 1000:g} uA")
        a2.plot(np.arange(255), dnl, lw=0.8, label=f"{na / 1000:g} uA")
    a1.set_ylabel("INL (LSB)")
    a2.set_ylabel("DNL (LSB)")
    a2.set_xlabel("code")
    a1.legend(fontsize=8)
    for a in (a1, a2):
        a.grid(alpha=0.3)
        lo, hi = a.get_ylim()                      # at least +/-0.5 LSB, so that a flat curve reads flat
        a.set_ylim(min(lo, -0.5), max(hi, 0.5))
    fig.suptitle(f"Verilog-A model, {kind}: end-point INL and DNL", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "model_inl_dnl.png")
    plt.close(fig)
    print(f"wrote {out / 'model_two_tone.png'} and {out / 'model_inl_dnl.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
