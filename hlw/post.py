"""Figures of the whole-cell benches, from the records that each deck writes in its run folder.

    python3 -m hlw.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else the current folder. Each bench prints `name = number` lines;
a missing or garbled record, or a figure that can't be formed, ends with an error and exit 1.
"""
import os
import sys
from pathlib import Path

import numpy as np

from hlw import linearity, loopgain, spectrum, wrdata

VIN_NOM = 0.14          # V, the fixture's fixed return node of the input source
SINE_F0 = 1e6           # Hz, the sine bench's input frequency
SINE_PEAK = 5e-6        # A, the sine bench's input amplitude
SINE_CODES = (32, 128, 200, 255)
SINE_PERIODS = 4        # whole periods analysed at the end of each record
AMP_CODES = (32, 128, 255)
THD_CODE = 200
STAB_CODES = (1, 128, 255)
FUNC_CODES = (0, 1, 32, 128, 255)


def out(name, value):
    if not np.isfinite(value):
        raise ValueError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}")


SUM_TOL = 0.01  # |Iout + Ioutb - Iin| / Iin allowed at a point: the ladder's gate tunnelling
                # current leaves through the lines, at most 0.55 % at fast_hot and 20 uA; a point
                # that ngspice solved wrongly was off by 5 % (design notes, "dc bench")


def _linearity(iout, ioutb, iin):
    """Print the dc figures of one code sweep (currents ordered by code) after checking that both
    outputs add up to the input current at every code."""
    for k, v in linearity.summary(iout).items():
        out(k, v)
    sum_err = float(np.max(np.abs((iout + ioutb) / iin - 1)))
    out("sum_err_pct", 100 * sum_err)
    if sum_err > SUM_TOL:
        raise ValueError(f"Iout + Ioutb is {100 * sum_err:.3g} % off the input current at a code "
                         f"(more than the {100 * SUM_TOL:g} % that leakage explains)")


def _no_fallback(d):
    """ngspice solves a DC point that neither Newton nor gmin or source stepping solves by a
    transient operating point and says so only in its log; such points were 80 to 120 LSB wrong.
    A run with one fails, as does a run whose log is missing."""
    text = (d / "run.log").read_text(errors="replace")
    if "transient op" in text.lower():
        raise ValueError("ngspice solved a point by a transient operating point (run.log)")


def _code_sweep(path):
    """A binary whole-code sweep: v-sweep holds the codes 0 .. 255 in order."""
    r = wrdata.read(path)
    codes = np.rint(r["v-sweep"]).astype(int)
    if not np.array_equal(codes, np.arange(linearity.CODES)):
        raise ValueError(f"{path.name} does not hold codes 0 .. 255 in order")
    _linearity(r["iout"], r["ioutb"], r["iin"])
    return r


DC_SETTLE_S = 20e-6    # each code's plateau: Iout at its end against Iout this long before
DC_SETTLE_LSB = 0.01   # must agree to within this


def _plateaus(code, edge):
    """The plateaus of a staircase record: maximal runs of consecutive points at which every bit
    sits at a full level (edge = 0) and the code stays the same, as (first, last) index pairs. A
    bit's edge may fall between two time points, so a new code can follow with no point between."""
    flat = np.abs(edge) < 1e-9
    runs, start = [], None
    for i in range(len(flat) + 1):
        if start is not None and (i == len(flat) or not flat[i] or code[i] != code[start]):
            runs.append((start, i - 1))
            start = None
        if start is None and i < len(flat) and flat[i]:
            start = i
    return runs


def dc(d):
    """benches/dc.sp: a slow staircase through the codes in Gray order. Each code's plateau is a
    run of points with every bit at a full level; each of 0 .. 255 must hold exactly one, in Gray
    order. A code is read at the last point of its plateau, which must lie within DC_SETTLE_LSB
    of the point DC_SETTLE_S earlier."""
    _no_fallback(d)
    r = wrdata.read(d / "dc.dat")
    t, code = r["time"], np.rint(r["code"]).astype(int)
    runs = _plateaus(code, r["edge"])
    gray = [k ^ (k >> 1) for k in range(linearity.CODES)]
    if [int(code[a]) for a, _ in runs] != gray:
        raise ValueError("dc record does not hold one plateau for each code 0 .. 255 in Gray order")
    last = np.array([b for _, b in runs])
    iout = r["iout"]
    full = gray.index(linearity.CODES - 1)   # the plateau of code 255
    lsb = abs(iout[last[full]] - iout[last[0]]) / (linearity.CODES - 1)
    drift = 0.0
    for a, b in runs:
        early = np.nonzero(t[a:b + 1] <= t[b] - DC_SETTLE_S)[0]
        if early.size == 0:
            raise ValueError(f"dc record: a plateau (point {a}) is shorter than {DC_SETTLE_S * 1e6:g} us")
        drift = max(drift, abs(iout[b] - iout[a + early[-1]]) / lsb)
    out("settle_lsb", drift)
    if drift > DC_SETTLE_LSB:
        raise ValueError(f"dc record: Iout still moves by {drift:.3g} LSB over the last "
                         f"{DC_SETTLE_S * 1e6:g} us of a plateau")
    order = np.argsort(code[last])
    _linearity(iout[last][order], r["ioutb"][last][order], r["ipin"][last][order])


def ladder(d):
    """The ladder alone (benches/ladder.sp): the same figures, and how far the bench's servo
    left n0 from its set point and where it put vg."""
    _no_fallback(d)
    r = _code_sweep(d / "ladder.dat")
    out("n0_err_mv", 1e3 * float(np.max(np.abs(r["vn0"] - VIN_NOM))))
    out("vg_min", float(np.min(r["vg"])))
    out("vg_max", float(np.max(r["vg"])))


def ratio(d):
    _no_fallback(d)
    r = wrdata.read(d / "ratio.dat")
    iin, iout = r["iin"], r["iout"]
    if iin.size < 9 or iin.min() > 2.01e-7 or iin.max() < 1.99e-5:
        raise ValueError("ratio record does not span 0.2 to 20 uA with 4 points a decade")
    ref = np.nonzero(np.isclose(iin, 1e-5, rtol=1e-6))[0]
    if ref.size != 1:
        raise ValueError("ratio record has no single point at 10 uA")
    g = iout / iin
    out("ratio_var_pct", 100 * float((g.max() - g.min()) / g[ref[0]]))
    out("vin_err_mv", 1e3 * float(np.max(np.abs(r["viin"] - VIN_NOM))))
    out("vg_lo", float(r["vg"][np.argmin(iin)]))
    out("vg_hi", float(r["vg"][np.argmax(iin)]))


def sine(d):
    _no_fallback(d)
    amp_err = {}
    for code in SINE_CODES:
        r = wrdata.read(d / f"sine_{code}.dat")
        h = spectrum.harmonics(r["time"], r["iout"], SINE_F0, SINE_PERIODS)
        amp_err[code] = abs(256 * h["amps"][0] / SINE_PEAK - code)
        out(f"amp_err_c{code}", amp_err[code])
        for node in ("vpin", "vxo", "vxb"):   # peak-to-peak swing at 1 MHz, mV
            a1 = spectrum.harmonics(r["time"], r[node], SINE_F0, SINE_PERIODS)["amps"][0]
            out(f"{node[1:]}_swing_mvpp_c{code}", 2e3 * a1)
        if code == THD_CODE:
            out("thd_dbc", spectrum.thd_dbc(h["amps"]))
    out("amp_err_lsb", max(amp_err[c] for c in AMP_CODES))


def ac(d):
    _no_fallback(d)
    r = wrdata.read(d / "ac.dat")
    f = r["frequency"]
    mag = np.hypot(r["hr"], r["hi"])
    ref = mag[0]
    if not ref > 0:
        raise ValueError("no response at the lowest frequency")
    below = np.nonzero(mag < ref / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB over the sweep")
    k = below[0]
    if k == 0:
        raise ValueError("response is 3 dB down at the first point")
    lf, lm = np.log10(f[k - 1:k + 1]), np.log10(mag[k - 1:k + 1] / ref)
    x = (np.log10(1 / np.sqrt(2)) - lm[0]) / (lm[1] - lm[0])
    out("bw_mhz", 10 ** (lf[0] + x * (lf[1] - lf[0])) / 1e6)
    out("gain_lf", float(ref))


def _pm(d, loop):
    v = wrdata.read(d / f"stab_v_{loop}.dat")
    i = wrdata.read(d / f"stab_i_{loop}.dat")
    if not np.array_equal(v["frequency"], i["frequency"]):
        raise ValueError(f"loop {loop}: the two runs have different frequencies")
    t = loopgain.loop_gain(v["v1r"] + 1j * v["v1i"], i["i2r"] + 1j * i["i2i"])
    pm, ugf = loopgain.phase_margin(v["frequency"], t)
    out(f"pm_{loop}", pm)
    out(f"ugf_{loop}_hz", ugf)
    return pm


def stab(d):
    _no_fallback(d)
    conv = [_pm(d, f"conv{side}_c{code}") for side in "ab" for code in STAB_CODES]
    out("pm_conv_deg", min(conv))
    out("pm_reg_deg", _pm(d, "reg"))


def idd(d):
    _no_fallback(d)
    r = wrdata.read(d / "idd.dat")
    t, i = r["time"], r["idd"]
    if t[-1] - t[0] < 1e-6:
        raise ValueError("idd record is shorter than 1 us")
    w = t >= t[-1] - 1e-6
    out("idd_ua", 1e6 * float(np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0])))


def func(d):
    r = wrdata.read(d / "func.dat")
    t, code, iout, iin, vn = r["time"], r["code"], r["iout"], r["iin"], r["viin"]
    steps = np.nonzero(np.abs(np.diff(code)) > 1e-3)[0]
    if steps.size == 0:
        raise ValueError("func record holds no code step")
    # plateaus: from each step (and the start) to the next; the last 2 us of each are averaged
    edges = [0] + list(steps + 1) + [t.size]
    seen, err = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        c = int(round(code[b - 1]))
        w = (t >= t[b - 1] - 2e-6) & (t <= t[b - 1])
        w[:a] = False
        if t[b - 1] - t[a] < 4e-6:
            continue  # the intermediate codes of a multi-bit edge
        iavg = float(np.mean(iout[w]))
        seen.append(c)
        err.append(abs(256 * iavg / float(np.mean(iin[w])) - c))
        out(f"err_c{c}", err[-1])
    if sorted(set(seen)) != sorted(FUNC_CODES):
        raise ValueError(f"func record holds plateaus at codes {seen}, not {FUNC_CODES}")
    out("weight_err_lsb", max(err))
    # start-up: the last time before the first code step that the input node is 1 mV or more
    # from where it settles
    first = steps[0]
    settled = vn[first]
    off = np.nonzero(np.abs(vn[:first + 1] - settled) >= 1e-3)[0]
    out("t_start_us", 1e6 * float(t[off[-1]] if off.size else t[0]))


BENCHES = {"dc": dc, "ladder": ladder, "ratio": ratio, "sine": sine, "ac": ac, "stab": stab, "idd": idd, "func": func}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m hlw.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (OSError, ValueError, KeyError) as exc:
        print(f"error: {argv[1]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
