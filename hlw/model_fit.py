"""Parameters of the Verilog-A model of the cell (model/hlw_cell.va) from transistor records.

The model's DC and small-signal equations (its header holds them all):

    input pin:  V(iin) = vin0 - rin * i                     i: the current out of pin iin
    terms:      F(i)   = 1 + a2 x + a3 x^2,                 x = (i - inom) / inom
    weight:     G      = sum_k w_k b_k                      b_k: bit k of the code, w_k its weight
    outputs:    Iout   = i0o + G i F(i)
                Ioutb  = i0b + (gsum - G) i F(i)
    pole:       Iout / Iin = H0 / (1 + j f / fp)            small signal, code 255

Each parameter comes from one record of the transistor cell at one corner:

    bits   DC at the single-bit codes 0, 1, 2, 4, ..., 128 and at 255, i = inom:
           i0o = Iout(0)                                    (at code 0 no bit steers Iin to iout)
           w_k = (Iout(2^k) - i0o) / (i F(i))
           gsum = (Ioutb(0) - i0b) / (i F(i))               (i0b from the sweep)
    sweep  DC at code 255 with i stepped about inom (5 to 15 uA):
           V(iin) against i at i <= inom, a straight line:  vin0, rin
           g(i) = (Iout - i0o) / i = g0 F(i), a quadratic in x:    a2 = c1 / c0, a3 = c2 / c0
           Ioutb = i0b + s i F(i), a straight line in i F(i):      i0b (its value at i = 0)
    ac     Iout / Iin from 1 kHz up, code 255: 1 / |H|^2 = (1 + (f / fp)^2) / H0^2 is a straight
           line in f^2, fitted over the points below the -3 dB edge (the band's edge):   fp

A record is a mapping of column name to equal-length arrays (hlw.wrdata.read gives one):
bits and sweep hold code, iout, ioutb, ipin (the current out of the pin) and vpin (V(iin));
ac holds frequency, hr and hi (Iout's real and imaginary parts for 1 A of input). A missing,
empty, short or garbled record raises ValueError.
"""
from dataclasses import dataclass, fields

import numpy as np

BITS = 8
INOM = 10e-6                                                   # A, the row's input current
BIT_CODES = (0,) + tuple(1 << k for k in range(BITS)) + ((1 << BITS) - 1,)   # 0, 1, 2, ..., 128, 255
FULL = (1 << BITS) - 1
BITS_COLUMNS = ("code", "iout", "ioutb", "ipin", "vpin")
AC_COLUMNS = ("frequency", "hr", "hi")
MIN_SWEEP = 5                                                 # points of the sweep, at least


@dataclass
class Params:
    """The model card's fitted parameters (names as in model/hlw_cell.va)."""
    w0: float
    w1: float
    w2: float
    w3: float
    w4: float
    w5: float
    w6: float
    w7: float
    gsum: float
    i0o: float
    i0b: float
    vin0: float
    rin: float
    fp: float
    inom: float
    a2: float
    a3: float

    @property
    def weights(self):
        """w_0 .. w_7 (LSB first)."""
        return np.array([getattr(self, f"w{k}") for k in range(BITS)])

    def items(self):
        return [(f.name, getattr(self, f.name)) for f in fields(self)]

    def card(self, name="hlw_model"):
        """A SPICE model card for the compiled module hlw_cell: MSB weight first."""
        order = [f"w{k}" for k in reversed(range(BITS))] + ["gsum", "i0o", "i0b", "vin0", "rin", "fp", "inom", "a2", "a3"]
        words = [f"{key}={getattr(self, key):.10g}" for key in order]
        lines = [f".model {name} hlw_cell"]
        for k in range(0, len(words), 4):
            lines.append("+ " + " ".join(words[k:k + 4]))
        return "\n".join(lines) + "\n"


# ---- the model's equations -------------------------------------------------------------------

def terms(i, inom, a2, a3):
    """F(i) = 1 + a2 x + a3 x^2, x = (i - inom) / inom."""
    x = (np.asarray(i, dtype=float) - inom) / inom
    return 1.0 + a2 * x + a3 * x * x


def weight(code, w):
    """G = sum_k w_k b_k for each code (w: w_0 .. w_7)."""
    code = np.asarray(code, dtype=int)
    return sum(w[k] * ((code >> k) & 1) for k in range(BITS))


def iout(p, code, i):
    """Iout = i0o + G i F(i)."""
    return p.i0o + weight(code, p.weights) * i * terms(i, p.inom, p.a2, p.a3)


def ioutb(p, code, i):
    """Ioutb = i0b + (gsum - G) i F(i)."""
    return p.i0b + (p.gsum - weight(code, p.weights)) * i * terms(i, p.inom, p.a2, p.a3)


def vpin(p, i):
    """V(iin) = vin0 - rin i."""
    return p.vin0 - p.rin * np.asarray(i, dtype=float)


def response(p, code, f):
    """Small-signal Iout / Iin about i = inom: G d(i F)/di / (1 + j f / fp), where
    d(i F)/di = F + i F' = 1 + a2 at x = 0."""
    return weight(code, p.weights) * (1.0 + p.a2) / (1 + 1j * np.asarray(f, dtype=float) / p.fp)


# ---- checks on records -----------------------------------------------------------------------

def _columns(record, names, what):
    if record is None:
        raise ValueError(f"{what} record is missing")
    try:
        cols = {name: np.asarray(record[name], dtype=float) for name in names}
    except KeyError as exc:
        raise ValueError(f"{what} record has no column {exc}") from None
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{what} record holds a value that is not a number ({exc})") from None
    sizes = {c.shape for c in cols.values()}
    if len(sizes) != 1 or len(next(iter(sizes))) != 1:
        raise ValueError(f"{what} record's columns are not equal-length vectors")
    if next(iter(sizes))[0] == 0:
        raise ValueError(f"{what} record is empty")
    if not all(np.all(np.isfinite(c)) for c in cols.values()):
        raise ValueError(f"{what} record holds NaN or infinity")
    return cols


def _at_codes(bits):
    """{code: row index} of a bits record, which must hold each of BIT_CODES exactly once."""
    c = _columns(bits, BITS_COLUMNS, "bits")
    codes = np.rint(c["code"]).astype(int)
    if np.any(np.abs(c["code"] - codes) > 1e-6):
        raise ValueError("bits record holds a code that is not a whole number")
    where = {}
    for code in BIT_CODES:
        hit = np.nonzero(codes == code)[0]
        if hit.size != 1:
            raise ValueError(f"bits record holds code {code} {hit.size} times (needs once each of {BIT_CODES})")
        where[code] = int(hit[0])
    if not np.all(c["ipin"] > 0):
        raise ValueError("bits record: the input current is not positive (sign of ipin?)")
    return c, where


def _sweep(sweep):
    c = _columns(sweep, BITS_COLUMNS, "sweep")
    if c["code"].size < MIN_SWEEP:
        raise ValueError(f"sweep record holds {c['code'].size} points; needs {MIN_SWEEP} at least")
    if np.any(np.rint(c["code"]) != FULL):
        raise ValueError(f"sweep record is not at code {FULL} throughout")
    i = c["ipin"]
    if not np.all(i > 0):
        raise ValueError("sweep record: the input current is not positive (sign of ipin?)")
    if np.unique(np.round(i / INOM, 6)).size < 3:
        raise ValueError("sweep record holds fewer than three distinct input currents")
    return c


# ---- extraction ------------------------------------------------------------------------------

def fit_input(sweep, inom=INOM):
    """vin0 and rin: V(iin) = vin0 - rin i, least squares over the sweep's points at i <= inom,
    where the regulator holds the pin (above about inom the cell's input clamp lowers it, which
    the model leaves out)."""
    c = _sweep(sweep)
    held = c["ipin"] <= inom * (1 + 1e-3)
    if np.unique(np.round(c["ipin"][held] / inom, 6)).size < 3:
        raise ValueError("sweep record holds fewer than three input currents at or below inom")
    slope, icpt = np.polyfit(c["ipin"][held], c["vpin"][held], 1)
    return float(icpt), float(-slope)


def fit_terms(sweep, i0o, inom=INOM):
    """a2 and a3: g(i) = (Iout - i0o) / i = g0 (1 + a2 x + a3 x^2), least squares in x."""
    c = _sweep(sweep)
    x = (c["ipin"] - inom) / inom
    g = (c["iout"] - i0o) / c["ipin"]
    c2, c1, c0 = np.polyfit(x, g, 2)
    if not c0 > 0:
        raise ValueError(f"sweep record: Iout / Iin at code {FULL} is not positive")
    return float(c1 / c0), float(c2 / c0)


def fit_ioutb_offset(sweep, inom, a2, a3):
    """i0b: Ioutb = i0b + (gsum - G) i F(i) at code 255 is a straight line in i F(i); i0b is its
    value at i = 0."""
    c = _sweep(sweep)
    u = c["ipin"] * terms(c["ipin"], inom, a2, a3)
    _, i0b = np.polyfit(u, c["ioutb"], 1)
    return float(i0b)


def fit_bits(bits, i0b, inom, a2, a3):
    """i0o, w_0 .. w_7 and gsum from the DC record at the single-bit codes."""
    c, at = _at_codes(bits)
    iF = c["ipin"] * terms(c["ipin"], inom, a2, a3)
    i0o = float(c["iout"][at[0]])
    w = np.array([(c["iout"][at[1 << k]] - i0o) / iF[at[1 << k]] for k in range(BITS)])
    gsum = float((c["ioutb"][at[0]] - i0b) / iF[at[0]])
    return i0o, w, gsum


def fit_pole(ac):
    """fp (and H0): 1 / |H|^2 = (1 + (f / fp)^2) / H0^2, least squares in f^2 over the points from
    the first up to the last one above the -3 dB edge (|H| >= |H(first)| / sqrt 2)."""
    c = _columns(ac, AC_COLUMNS, "ac")
    f, mag = c["frequency"], np.hypot(c["hr"], c["hi"])
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("ac record's frequencies are not positive and rising")
    if not mag[0] > 0:
        raise ValueError("ac record: no response at the lowest frequency")
    below = np.nonzero(mag < mag[0] / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("ac record: the response never falls 3 dB")
    band = slice(0, below[0])
    if below[0] < 3:
        raise ValueError("ac record: fewer than three points below the -3 dB edge")
    b, a = np.polyfit(f[band] ** 2, 1.0 / mag[band] ** 2, 1)
    if not (a > 0 and b > 0):
        raise ValueError("ac record: the band does not fall as one pole (no positive fit)")
    return float(np.sqrt(a / b)), float(1.0 / np.sqrt(a))


def extract(bits, sweep, ac, inom=INOM):
    """Every parameter, in the order that their equations need: i0o (bits), the terms (sweep),
    i0b (sweep), the weights and gsum (bits), the input (sweep), the pole (ac)."""
    c, at = _at_codes(bits)
    i0o = float(c["iout"][at[0]])
    a2, a3 = fit_terms(sweep, i0o, inom)
    i0b = fit_ioutb_offset(sweep, inom, a2, a3)
    i0o, w, gsum = fit_bits(bits, i0b, inom, a2, a3)
    vin0, rin = fit_input(sweep, inom)
    fp, _ = fit_pole(ac)
    values = {f"w{k}": float(w[k]) for k in range(BITS)}
    values.update(gsum=gsum, i0o=i0o, i0b=i0b, vin0=vin0, rin=rin, fp=fp, inom=inom, a2=a2, a3=a3)
    bad = [k for k, v in values.items() if not np.isfinite(v)]
    if bad:
        raise ValueError(f"no finite value for {', '.join(bad)}")
    return Params(**values)
