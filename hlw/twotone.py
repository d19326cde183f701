"""Two-tone linearity from a coherent DFT: tones, third- and second-order intermodulation.

Both tones f1 < f2 are whole multiples of a base frequency fb, so a span of whole base periods
holds whole periods of every tone and product (no window). The record is resampled on N uniform
points of that span by a cubic spline (on two clean tones sampled at random times 5 ns apart on
average, linear interpolation left -88 dBc in the IM3 bins, the spline -148 dBc; on the deck's
fixed 2 ns step both read the same), and the amplitude of a component at f = m·fb is

    A(f) = (2/N) · |Σ_n y_n · exp(-j·2π·m·P·n/N)|,   P base periods in the span

    IM3 = 20·log10( max(A(2f1 - f2), A(2f2 - f1)) / min(A(f1), A(f2)) )   dBc
    IM2 = 20·log10( max(A(f2 - f1), A(f1 + f2)) / min(A(f1), A(f2)) )     dBc

For a memoryless y = x + k2·x² + k3·x³ with x = a·(cos w1t + cos w2t): A(2f1 - f2) = (3/4)·k3·a³,
A(f1) = a + (9/4)·k3·a³, A(f2 - f1) = k2·a². The input-referred third-order intercept (the tone
amplitude at which the products would equal the tones) is a·10^(-IM3/40).

    python3 -m hlw.twotone FOLDER     # the records of benches/model_two_tone.sp
"""
import sys
from pathlib import Path

import numpy as np

from hlw import spectrum, model_card, wrdata

F1 = 0.95e6         # Hz, the lower tone (19 x 50 kHz)
F2 = 1.05e6         # Hz, the upper tone (21 x 50 kHz)
FB = 50e3           # Hz, the base frequency: both tones and every product up to order 3 on its grid
PERIODS = 1         # base periods analysed at the end of each record (20 us)
POINTS = 4096       # uniform points over the span
CODE = 200
TONE_REF = 2.5e-6   # A, the tone amplitude of the record's headline figures
FLOOR_DBC = -140.0  # a product below this is reported as at the floor of the run (reltol 1e-7)


def amplitudes(t, y, freqs, fb=FB, periods=PERIODS, points=POINTS):
    """Peak amplitudes of the components of y(t) at freqs (each a whole multiple of fb) over the
    last `periods` base periods of the record, and its mean (hlw.spectrum.lines, resampled by a
    cubic spline)."""
    if fb <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("need fb > 0 and a whole number of base periods")
    return spectrum.lines(t, y, fb / periods, freqs, points, resample="spline", with_dc=True)


def products(t, y, f1=F1, f2=F2, fb=FB, periods=PERIODS):
    """The two tones and their products up to order 3, as amplitudes, with IM3 and IM2 in dBc."""
    if not 0 < f1 < f2:
        raise ValueError("need 0 < f1 < f2")
    names = ("f1", "f2", "2f1-f2", "2f2-f1", "f2-f1", "f1+f2", "2f1", "2f2")
    freqs = (f1, f2, 2 * f1 - f2, 2 * f2 - f1, f2 - f1, f1 + f2, 2 * f1, 2 * f2)
    if min(freqs) <= 0:
        raise ValueError("2f1 - f2 must be above zero")
    a, dc = amplitudes(t, y, freqs, fb, periods)
    amp = dict(zip(names, a))
    tone = min(amp["f1"], amp["f2"])
    if not tone > 0:
        raise ValueError("a tone is missing from the record")
    db = lambda x: float(20 * np.log10(max(x, 1e-300) / tone))
    return {
        "amps": amp, "dc": dc,
        "im3_dbc": db(max(amp["2f1-f2"], amp["2f2-f1"])),
        "im3_lo_dbc": db(amp["2f1-f2"]), "im3_hi_dbc": db(amp["2f2-f1"]),
        "im2_dbc": db(max(amp["f2-f1"], amp["f1+f2"])),
        "h2_dbc": db(max(amp["2f1"], amp["2f2"])),
    }


def iip3(a_in, im3_dbc):
    """Input-referred third-order intercept (peak amplitude of one tone) from one point."""
    return a_in * 10 ** (-im3_dbc / 40)


def predicted(params, a_in, f1=F1, f2=F2, code=CODE):
    """IM3 and IM2 that the card's second- and third-order terms give in closed form. The model's
    output is G·i_f·(1 + a2·x + a3·x²) with x = (i_f - inom)/inom, which is
    G·inom·(1 + (1 + a2)·x + (a2 + a3)·x² + a3·x³); i_f is the input through the pole fp."""
    p = params
    h = lambda f: 1 / np.sqrt(1 + (f / p["fp"]) ** 2)
    x1, x2 = a_in * h(f1) / p["inom"], a_in * h(f2) / p["inom"]
    c1, c2, c3 = 1 + p["a2"], p["a2"] + p["a3"], p["a3"]
    tone = c1 * min(x1, x2)                          # to first order
    im3 = 0.75 * abs(c3) * max(x1 * x1 * x2, x1 * x2 * x2)
    im2 = abs(c2) * x1 * x2
    db = lambda v: float(20 * np.log10(v / tone)) if v > 0 else float("-inf")
    return {"im3_dbc": db(im3), "im2_dbc": db(im2)}


def _amp_of(name):
    return wrdata.nano_in_name(name, "tt", "amplitude")


def check_log(folder):
    """ngspice's log of the run must exist and hold no error or transient-op fallback."""
    text = (Path(folder) / "run.log").read_text(errors="replace").lower()
    for bad in ("error", "transient op", "timestep too small", "singular"):
        if bad in text:
            raise ValueError(f"{folder}/run.log: ngspice says '{bad}'")


def report(folder, card):
    """The record's lines: a row per tone amplitude, then the headline figures at 2.5 uA."""
    folder = Path(folder)
    check_log(folder)
    files = sorted(folder.glob("tt_*.dat"), key=lambda p: _amp_of(p.name))
    if not files:
        raise ValueError(f"{folder}: no two-tone records (tt_*.dat)")
    if TONE_REF not in [_amp_of(p.name) for p in files]:
        raise ValueError(f"{folder}: no record at the headline amplitude {TONE_REF * 1e6:g} uA")
    lines = [f"code {CODE}, Iin 10 uA, tones {F1 / 1e6:g} and {F2 / 1e6:g} MHz of equal amplitude, "
             f"coherent DFT of Iout over the last {PERIODS / FB * 1e6:g} us (base {FB / 1e3:g} kHz); "
             f"dBc against the smaller tone at the output; products below {FLOOR_DBC:g} dBc are the run's floor",
             "tone_uA  out_f1_uA  out_f2_uA  IM3_lo_dBc  IM3_hi_dBc  IM2_dBc  H2_dBc  IIP3_uA  "
             "IM3_card_dBc  IM2_card_dBc"]
    head = None
    for p in files:
        a = _amp_of(p.name)
        r = wrdata.read(p)
        res = products(r["time"], r["iout"])
        pred = predicted(card["params"], a)
        ip3 = iip3(a, res["im3_dbc"]) if res["im3_dbc"] > FLOOR_DBC else float("inf")
        lines.append(f"{a * 1e6:7.2f}  {res['amps']['f1'] * 1e6:9.4f}  {res['amps']['f2'] * 1e6:9.4f}  "
                     f"{res['im3_lo_dbc']:10.2f}  {res['im3_hi_dbc']:10.2f}  {res['im2_dbc']:7.2f}  "
                     f"{res['h2_dbc']:6.2f}  {ip3 * 1e6:7.4g}  {pred['im3_dbc']:12.2f}  {pred['im2_dbc']:12.2f}")
        if a == TONE_REF:
            head = (res, pred, ip3)
    res, pred, ip3 = head
    lines.append(f"im3_dbc = {res['im3_dbc']:.2f}   (2.5 uA each tone; the card's a2, a3 in closed form: "
                 f"{pred['im3_dbc']:.2f})")
    lines.append(f"im2_dbc = {res['im2_dbc']:.2f}   (closed form: {pred['im2_dbc']:.2f})")
    lines.append(f"iip3_ua = {ip3 * 1e6:.4g}   (input-referred, one tone's peak)")
    if res["im3_dbc"] <= FLOOR_DBC:
        lines.append("IM3 is at the run's numerical floor: the card has no third-order term.")
    return lines


def main(argv):
    return model_card.record_main(argv, "hlw.twotone", "two-tone", report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
