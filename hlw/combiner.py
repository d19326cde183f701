"""Four-tap signed combiner of weight cells: the code search that cancels an interferer, and the
figures of its model run (benches/model_combiner.sp).

Each tap k takes its own input current, which holds a wanted tone and an interferer tone with
the tap's own amplitude and phase (the phasors xw_k and xi_k), and gives Iout_k - Ioutb_k to a
shared differential load. Per unit of input signal the cell gives Iout - Ioutb = 2·G(c) - gsum
(G(c) = Σ w_j·b_j(c), hlw.model_card.weights), so the tap's signed weight is

    s(c) = 2·G(c) - gsum            ideal: (c - 128)/128, -1 at code 0 to +127/128 at code 255

and its sign is the code's MSB (offset binary). At the shared output

    W = Σ s(c_k)·xw_k   (wanted)        I = Σ s(c_k)·xi_k   (interferer)

The search, for a scenario's phasors and a card's weight law:
  1. the continuous weights in [s(0), s(255)] that null I exactly and make |W| largest: for each
     of 360 directions θ a linear program maximises Re(e^(-jθ)·W) with Re I = Im I = 0;
  2. that solution scaled by 0.5 .. 1 (a null is kept by any scale; a smaller scale moves the
     weights onto other codes), and at each scale every combination of the 2·R + 1 codes nearest
     each tap's weight: the combination with the smallest |I|/|W| wins, ties to the larger |W|,
     among those that keep |W| at half the continuous optimum or more;
  3. with four taps, also a scan of the plane of real weights that null I (two dimensions): a grid
     of a quarter LSB on it, each point rounded to its nearest codes; every combination found is
     judged as in step 2 (some 10^5 combinations, a few seconds).

    python3 -m hlw.combiner search DECK INCLUDE   # writes the codes as .param c1 .. c4
    python3 -m hlw.combiner post DECK FOLDER      # figures of the run (comb_*.dat in FOLDER)
"""
import itertools
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

from hlw import model_card, twotone, wrdata

TAPS = 4
RADIUS = 3                      # codes each side of the continuous weight
SCALES = np.linspace(0.5, 1.0, 11)
KEEP_WANTED = 0.5               # |W| kept at least this share of the continuous optimum
PLANE_STEP = 0.25               # grid spacing of the plane scan, in LSB of the weight
REF_CODES = (255, 128, 128, 128)  # the reference run: tap 1 alone at full weight
PERIODS = 4                     # base periods analysed at the end of each record


def signed_weights(params):
    """s(c) for c = 0 .. 255 from a card's parameters."""
    return 2 * model_card.weights(params) - params["gsum"]


def continuous(xw, xi, lo, hi, directions=360):
    """Real weights in [lo, hi] with Σ w·xi = 0 that make |Σ w·xw| largest."""
    xw, xi = np.asarray(xw, complex), np.asarray(xi, complex)
    a_eq = np.vstack([xi.real, xi.imag])
    best, best_w = -1.0, None
    for th in np.arange(directions) * (2 * np.pi / directions):
        c = -(np.exp(-1j * th) * xw).real
        r = linprog(c, A_eq=a_eq, b_eq=[0, 0], bounds=[(lo, hi)] * xw.size, method="highs")
        if r.status == 0 and -r.fun > best:
            best, best_w = -r.fun, r.x
    if best_w is None or best <= 0:
        raise ValueError("no weights null the interferer and pass any of the wanted tone")
    return best_w, abs(np.dot(best_w, xw))


def _nearest_codes(law, w):
    """The code whose weight is nearest each of w (any shape), for a rising law."""
    mid = (law[1:] + law[:-1]) / 2
    return np.searchsorted(mid, w)


def _plane_candidates(xi, law, step):
    """Codes nearest the points of a square grid (spacing `step`) on the plane of real weights
    that null the interferer, inside the weights' range: every code combination within about a
    quarter of the grid's reach of that plane turns up. Returns unique rows of codes."""
    a = np.vstack([np.real(xi), np.imag(xi)])
    _, _, vt = np.linalg.svd(a)
    basis = vt[2:].T                                  # orthonormal, n x (n - 2)
    if basis.shape[1] != 2:
        raise ValueError("the plane scan needs four taps")
    reach = np.sqrt(basis.shape[0]) * max(abs(law[0]), abs(law[-1]))
    u = np.arange(-reach, reach + step, step)
    out = []
    for u0 in np.array_split(u, max(1, u.size // 256)):
        g = np.stack(np.meshgrid(u0, u, indexing="ij"), -1).reshape(-1, 2)
        w = g @ basis.T
        w = w[np.all((w >= law[0]) & (w <= law[-1]), axis=1)]
        if w.size:
            out.append(np.unique(_nearest_codes(law, w), axis=0))
    return np.unique(np.vstack(out), axis=0) if out else np.zeros((0, basis.shape[0]), int)


def search(xw, xi, law, radius=RADIUS, scales=SCALES, keep=KEEP_WANTED, plane_step=PLANE_STEP):
    """Codes (one per tap) that cancel the interferer, by the steps in the module's text.
    Returns the codes and the predicted output phasors W and I."""
    law = np.asarray(law, float)
    if law.size != 256 or not np.all(np.diff(law) > 0):
        raise ValueError("the weight law must rise over the 256 codes")
    xw, xi = np.asarray(xw, complex), np.asarray(xi, complex)
    if xw.shape != xi.shape or xw.ndim != 1:
        raise ValueError("wanted and interferer phasors must be one per tap")
    w0, wmax = continuous(xw, xi, law[0], law[-1])
    groups = []
    for s in scales:
        near = [np.argsort(np.abs(law - s * w))[:2 * radius + 1] for w in w0]
        groups.append(np.array(list(itertools.product(*near))))
    if xw.size == 4 and plane_step:
        lsb = (law[-1] - law[0]) / 255
        groups.append(_plane_candidates(xi, law, plane_step * lsb))
    combos = np.unique(np.vstack(groups), axis=0)
    wts = law[combos]
    wv, iv = np.abs(wts @ xw), np.abs(wts @ xi)
    ok = (wv >= keep * wmax) & (wv > 1e-9 * wmax)
    if not np.any(ok):
        raise ValueError("no code combination keeps enough of the wanted tone")
    ratio = np.where(ok, iv / np.where(wv > 0, wv, 1.0), np.inf)
    k = np.lexsort((-wv, ratio))[0]
    codes = tuple(int(c) for c in combos[k])
    wts = law[list(codes)]
    return codes, complex(wts @ xw), complex(wts @ xi)


def scenario(deck):
    """The deck's .param values: tone frequencies fw, fi; per tap k amplitudes awk, aik (A) and
    phases pwk, pik (degrees). Returns fw, fi and the phasors xw, xi."""
    p = {}
    for st in model_card._statements(Path(deck).read_text()):
        if st.lower().startswith(".param"):
            p.update(model_card.assignments(st[len(".param"):]))
    need = ["fw", "fi"] + [f"{n}{k}" for n in ("aw", "ai", "pw", "pi") for k in range(1, TAPS + 1)]
    miss = [n for n in need if n not in p]
    if miss:
        raise ValueError(f"{deck}: .param lacks {miss}")
    ph = lambda a, d: a * np.exp(1j * np.deg2rad(d))
    xw = np.array([ph(p[f"aw{k}"], p[f"pw{k}"]) for k in range(1, TAPS + 1)])
    xi = np.array([ph(p[f"ai{k}"], p[f"pi{k}"]) for k in range(1, TAPS + 1)])
    return p["fw"], p["fi"], xw, xi


def base_frequency(fw, fi):
    """The largest frequency of which both tones are whole multiples (to 1 Hz)."""
    g = math.gcd(int(round(fw)), int(round(fi)))
    if abs(fw - round(fw)) > 1e-6 or abs(fi - round(fi)) > 1e-6 or g == 0:
        raise ValueError("tone frequencies must be whole hertz")
    return float(g)


def db(x):
    return float(20 * np.log10(x)) if x > 0 else float("-inf")


def write_codes(deck, include, card):
    fw, fi, xw, xi = scenario(deck)
    codes, w, i = search(xw, xi, signed_weights(card["params"]))
    text = ["* Codes of the four taps, written by `python3 -m hlw.combiner search` from the scenario "
            f"of {deck} and the weight law of {model_card.CARD} "
            + ("(PLACEHOLDER card)" if card["placeholder"] else "(extracted card)") + ".",
            f"* predicted at the output: wanted {abs(w) * 1e6:.6g} uA, interferer {abs(i) * 1e6:.6g} uA",
            ".param " + " ".join(f"c{k + 1}={c}" for k, c in enumerate(codes))]
    Path(include).parent.mkdir(parents=True, exist_ok=True)
    Path(include).write_text("\n".join(text) + "\n")
    return codes, w, i


def read_codes(include):
    p = {}
    for st in model_card._statements(Path(include).read_text()):
        if st.lower().startswith(".param"):
            p.update(model_card.assignments(st[len(".param"):]))
    codes = tuple(int(p[f"c{k}"]) for k in range(1, TAPS + 1))
    if any(not 0 <= c <= 255 for c in codes):
        raise ValueError(f"{include}: a code outside 0 .. 255")
    return codes


def tones(path, fw, fi):
    r = wrdata.read(path)
    fb = base_frequency(fw, fi)
    a, _ = twotone.amplitudes(r["time"], r["iout"], (fw, fi), fb=fb, periods=PERIODS)
    return a[0], a[1]


def report(deck, folder, card):
    folder = Path(folder)
    twotone.check_log(folder)
    fw, fi, xw, xi = scenario(deck)
    codes = read_codes(folder / "codes.sp")
    law = signed_weights(card["params"])
    w_pred, i_pred = law[list(codes)] @ xw, law[list(codes)] @ xi
    wr, ir = tones(folder / "comb_ref.dat", fw, fi)
    wc, ic = tones(folder / "comb_cancel.dat", fw, fi)
    rw, ri = law[list(REF_CODES)] @ xw, law[list(REF_CODES)] @ xi
    sir_in = db(abs(xw[0]) / abs(xi[0]))
    lines = [
        f"four taps, wanted {fw / 1e6:g} MHz and interferer {fi / 1e6:g} MHz on 10 uA a tap; "
        f"per tap (amplitude uA, phase deg): wanted "
        + ", ".join(f"({abs(x) * 1e6:.3g}, {np.degrees(np.angle(x)):.0f})" for x in xw)
        + "; interferer " + ", ".join(f"({abs(x) * 1e6:.3g}, {np.degrees(np.angle(x)):.0f})" for x in xi),
        f"signed weight of a tap: (Iout - Ioutb)/Iin = 2 G(c) - gsum, sign by the MSB; "
        f"codes found: {', '.join(str(c) for c in codes)} (weights "
        + ", ".join(f"{law[c]:+.4f}" for c in codes) + ")",
        f"reference run: codes {', '.join(str(c) for c in REF_CODES)} (tap 1 alone at full weight)",
        "tone         reference_uA  cancelled_uA  change_dB  predicted_dB (search, linear)",
        f"wanted       {wr * 1e6:12.5g}  {wc * 1e6:12.5g}  {db(wc / wr):9.2f}  {db(abs(w_pred) / abs(rw)):9.2f}",
        f"interferer   {ir * 1e6:12.5g}  {ic * 1e6:12.5g}  {db(ic / ir):9.2f}  {db(abs(i_pred) / abs(ri)):9.2f}",
        f"cancellation_db = {db(ic / ir):.2f}   (interferer at the shared output, cancelled against the reference)",
        f"wanted_db = {db(wc / wr):.2f}   (wanted tone left, against the reference)",
        f"sir_out_db = {db(wc / ic):.2f}   (at the input of tap 1: {sir_in:.2f})",
    ]
    return lines


def main(argv):
    if len(argv) != 4 or argv[1] not in ("search", "post"):
        print("usage: python3 -m hlw.combiner search DECK INCLUDE | post DECK FOLDER", file=sys.stderr)
        return 2
    try:
        card = model_card.read()
        if argv[1] == "search":
            codes, w, i = write_codes(argv[2], argv[3], card)
            print(f"codes {codes}: predicted wanted {abs(w) * 1e6:.6g} uA, interferer {abs(i) * 1e6:.6g} uA")
        else:
            print("\n".join([model_card.describe(card)] + report(argv[2], argv[3], card)))
    except (OSError, ValueError, KeyError) as exc:
        print(f"error: combiner: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
