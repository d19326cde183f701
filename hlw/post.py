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


def gray_plateaus(r):
    """The plateaus of benches/dc.sp's Gray-ordered staircase record r (columns code, edge): one
    for each code 0 .. 255 in Gray order, or ValueError. Returns the plateaus as (first, last)
    index pairs, each plateau's last point, and the order that puts those last points in code
    order (r[name][last][order] is a column at codes 0 .. 255)."""
    code = np.rint(r["code"]).astype(int)
    runs = _plateaus(code, r["edge"])
    gray = [k ^ (k >> 1) for k in range(linearity.CODES)]
    if [int(code[a]) for a, _ in runs] != gray:
        raise ValueError("dc record does not hold one plateau for each code 0 .. 255 in Gray order")
    last = np.array([b for _, b in runs])
    return runs, last, np.argsort(code[last])


def dc(d):
    """benches/dc.sp: a slow staircase through the codes in Gray order. Each code's plateau is a
    run of points with every bit at a full level; each of 0 .. 255 must hold exactly one, in Gray
    order. A code is read at the last point of its plateau, which must lie within DC_SETTLE_LSB
    of the point DC_SETTLE_S earlier."""
    _no_fallback(d)
    r = wrdata.read(d / "dc.dat")
    t = r["time"]
    runs, last, order = gray_plateaus(r)
    gray = [k ^ (k >> 1) for k in range(linearity.CODES)]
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


def bandwidth(r):
    """The -3 dB frequency (Hz) of |hr + j hi| against its value at the record's first (lowest)
    frequency, interpolated in log-log between the points about it, and that value."""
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
    return float(10 ** (lf[0] + x * (lf[1] - lf[0]))), float(ref)


def ac(d):
    _no_fallback(d)
    f3, ref = bandwidth(wrdata.read(d / "ac.dat"))
    out("bw_mhz", f3 / 1e6)
    out("gain_lf", ref)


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


# ---- the datasheet's user figures (benches outside CI's rows) ----------------------------

COMP_REF_V = 0.6        # V, the load's return potential at which each output is referred
COMP_SPAN = (0.2, 1.2)  # V, the compliance bench's sweep of the return potential
COMP_CODES = {"iout": 255, "ioutb": 0}   # the code at which each output carries nearly all of Iin
COMP_RLOAD = 5e3        # Ohm, the fixture's load: the pin sits this times the current below its return


def _edge(v, dev, tol):
    """Along a sweep that starts at its reference point (dev[0] = 0), the first point at which
    dev exceeds tol, interpolated linearly between the points on either side: (fraction index
    k - 1 + x, True), or (last index, False) if dev stays within tol over the whole sweep."""
    over = np.nonzero(dev > tol)[0]
    if over.size == 0:
        return float(len(v) - 1), False
    k = over[0]
    if k == 0:
        raise ValueError("the reference point itself is out of tolerance")
    return k - 1 + (tol - dev[k - 1]) / (dev[k] - dev[k - 1]), True


def _at(y, pos):
    k = int(np.floor(pos))
    if k >= len(y) - 1:
        return float(y[-1])
    return float(y[k] + (pos - k) * (y[k + 1] - y[k]))


def compliance(d):
    """benches/compliance.sp: each output's current against its load's return potential, swept
    up and down from 0.6 V. For each output: its current and weight error at 0.6 V, and the
    return potentials (and the pin's own potentials there) at which it first leaves 0.5 LSB and
    1 % of its value at 0.6 V, going down and going up. A sweep that stays within tolerance to
    its end gives the sweep's end, and `*_open = 1` says so."""
    _no_fallback(d)
    for name, code in COMP_CODES.items():
        tag = "out" if name == "iout" else "outb"
        up = wrdata.read(d / f"comp_{tag}_up.dat")
        dn = wrdata.read(d / f"comp_{tag}_dn.dat")
        for r, end in ((up, COMP_SPAN[1]), (dn, COMP_SPAN[0])):
            v = r["v-sweep"]
            if abs(v[0] - COMP_REF_V) > 1e-6 or abs(v[-1] - end) > 1e-6 or v.size < 10:
                raise ValueError(f"comp_{tag} sweeps do not run from {COMP_REF_V} V to {end} V")
            if np.max(np.abs(v - COMP_RLOAD * r["iout"] - r["vpin"])) > 1e-3:
                raise ValueError(f"comp_{tag}: the pin's potential is not the return's less the load's drop")
        i0 = float(up["iout"][0])
        if abs(float(dn["iout"][0]) - i0) > 1e-6 * abs(i0) + 1e-12:
            raise ValueError(f"comp_{tag}: the two sweeps disagree at {COMP_REF_V} V")
        iin = float(up["iin"][0])
        lsb = iin / 256
        out(f"{name}_ref_ua", 1e6 * i0)
        out(f"{name}_err_lsb", i0 / lsb - (code if name == "iout" else 256 - code))
        for label, tol in (("half", 0.5 * lsb), ("1pct", 0.01 * abs(i0))):
            for side, r in (("lo", dn), ("hi", up)):
                pos, found = _edge(r["v-sweep"], np.abs(r["iout"] - i0), tol)
                out(f"{name}_vret_{side}_{label}_v", _at(r["v-sweep"], pos))
                out(f"{name}_vpin_{side}_{label}_v", _at(r["vpin"], pos))
                if not found:
                    out(f"{name}_vret_{side}_{label}_open", 1)
        out(f"vin_v_c{code}", float(up["viin"][0]))


SETTLE_STEPS = ((127, 128), (128, 127), (127, 0), (0, 255))
SETTLE_TOL_LSB = 0.5    # settled: within this of the final value
SETTLE_FINAL_S = 2e-6   # the final value: time average over the plateau's last 2 us
SETTLE_MARGIN_S = 10e-6 # the settling must end at least this long before the plateau does
SETTLE_FAST_S = 1e-6    # the glitch's fast part: its charge over the first 1 us
SETTLE_GUARD_S = 1e-9   # a step's edge (100 ps) starts less than this before its first point at
                        # the new code: a step's window runs from this long before its first point
                        # to this long before the next step's


def _tmean(t, y):
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


def settle(d):
    """benches/settle.sp: code steps 127 -> 128 -> 127 -> 0 -> 255. Each step's window runs from
    the first point at most SETTLE_GUARD_S before its first point at the new code (so that it
    holds the whole edge) to the last point SETTLE_GUARD_S before the next step's. For each: the
    settling time from the first new-code point to within 1/2 LSB of the final value, the glitch
    charge (integral of Iout minus the final value) over the window and over its first 1 us, and
    the peak deviation after the code changed; LSB = Iin/256."""
    _no_fallback(d)
    r = wrdata.read(d / "settle.dat")
    t, iout = r["time"], r["iout"]
    c = np.rint(r["code"]).astype(int)
    starts = np.nonzero(np.diff(c))[0] + 1
    pairs = tuple((int(c[k - 1]), int(c[k])) for k in starts)
    if pairs != SETTLE_STEPS:
        raise ValueError(f"settle record holds the steps {pairs}, not {SETTLE_STEPS}")
    lsb = float(r["iin"][0]) / 256
    worst_t, carry_q = 0.0, 0.0
    for k, e, (a, b) in zip(starts, list(starts[1:]) + [None], SETTLE_STEPS):
        lo = int(np.searchsorted(t, t[k] - SETTLE_GUARD_S, side="left"))
        hi = t.size if e is None else int(np.searchsorted(t, t[e] - SETTLE_GUARD_S, side="right"))
        tw, iw = t[lo:hi], iout[lo:hi]
        span = tw[-1] - tw[0]
        if span < SETTLE_FINAL_S + SETTLE_MARGIN_S:
            raise ValueError(f"settle record: the plateau after {a} -> {b} is too short")
        final = _tmean(tw[tw >= tw[-1] - SETTLE_FINAL_S], iw[tw >= tw[-1] - SETTLE_FINAL_S])
        # points before the code changed count in the charge, not in the deviation
        dev = np.abs(iw - final) / lsb
        dev[:k - lo] = 0.0
        over = np.nonzero(dev > SETTLE_TOL_LSB)[0]
        if over.size == 0:
            ts = 0.0
        else:
            j = over[-1]
            if j + 1 >= tw.size:
                raise ValueError(f"settle record: Iout has not settled after {a} -> {b}")
            x = (dev[j] - SETTLE_TOL_LSB) / (dev[j] - dev[j + 1])
            ts = tw[j] + x * (tw[j + 1] - tw[j]) - t[k]
        if ts > span - SETTLE_MARGIN_S:
            raise ValueError(f"settle record: Iout settles after {a} -> {b} only "
                             f"{1e6 * (span - ts):.3g} us before the plateau ends")
        q = float(np.trapezoid(iw - final, tw))
        fast = tw <= tw[0] + SETTLE_FAST_S
        q_fast = float(np.trapezoid(iw[fast] - final, tw[fast]))
        out(f"t_settle_us_{a}_{b}", 1e6 * ts)
        out(f"glitch_fc_{a}_{b}", 1e15 * q)
        out(f"glitch_1us_fc_{a}_{b}", 1e15 * q_fast)
        out(f"peak_lsb_{a}_{b}", float(dev.max()))
        worst_t = max(worst_t, ts)
        if {a, b} == {127, 128}:
            carry_q = max(carry_q, abs(q))
    out("t_settle_us", 1e6 * worst_t)
    out("glitch_carry_fc", 1e15 * carry_q)


TT_F1, TT_F2 = 0.9e6, 1.1e6   # Hz, the two_tone bench's tones
TT_FRES = 1e5                 # Hz, their common divisor: the DFT spans the record's last 10 us
TT_PEAK = 2.5e-6              # A, each tone's peak at the input
TT_CODE = 200
TT_TONE_TOL = 0.2             # each output tone within 20 % of code/256 of its input


def two_tone(d):
    """benches/two_tone.sp: coherent DFT of Iout over the last 10 us. im3_dbc is the larger of
    the lines at 2f1 - f2 and 2f2 - f1 against the smaller output tone, im2_dbc the larger of
    f2 - f1 and f1 + f2 against it."""
    _no_fallback(d)
    r = wrdata.read(d / "two_tone.dat")
    f1, f2 = TT_F1, TT_F2
    a = spectrum.lines(r["time"], r["iout"], TT_FRES,
                       [f1, f2, 2 * f1 - f2, 2 * f2 - f1, f2 - f1, f1 + f2])
    expect = TT_CODE / 256 * TT_PEAK
    if np.any(np.abs(a[:2] / expect - 1) > TT_TONE_TOL):
        raise ValueError(f"two_tone: output tones {a[0]:.3g} and {a[1]:.3g} A are not near "
                         f"{expect:.3g} A at {f1:g} and {f2:g} Hz")
    tone = min(a[0], a[1])
    out("f1_mhz", f1 / 1e6)
    out("f2_mhz", f2 / 1e6)
    out("tone1_ua", 1e6 * a[0])
    out("tone2_ua", 1e6 * a[1])
    out("im3_lo_dbc", 20 * np.log10(a[2] / tone))
    out("im3_hi_dbc", 20 * np.log10(a[3] / tone))
    out("im3_dbc", 20 * np.log10(max(a[2], a[3]) / tone))
    out("im2_dbc", 20 * np.log10(max(a[4], a[5]) / tone))


BENCHES = {"dc": dc, "ladder": ladder, "ratio": ratio, "sine": sine, "ac": ac, "stab": stab, "idd": idd, "func": func,
           "compliance": compliance, "settle": settle, "two_tone": two_tone}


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
