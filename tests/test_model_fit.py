"""Known-answer tests of the model's parameter extraction (hlw.model_fit) and of the model
bench's record reading (hlw.model_bench), on synthetic records made from the model's equations."""
import numpy as np
import pytest

from hlw import model_bench, model_fit

# A cell with no two weights alike, a leak on each output, an input pin that gives way, curved
# terms of either sign and a pole: every parameter differs from its ideal value and from the
# others, so a factor of 2, a swapped sign or a swapped bit order moves some figure far off.
TRUE = model_fit.Params(
    w0=0.00381, w1=0.00797, w2=0.01549, w3=0.03162, w4=0.06211, w5=0.12560, w6=0.24870, w7=0.50125,
    gsum=0.99620, i0o=2.4e-10, i0b=-1.3e-10, vin0=0.14030, rin=35.0, fp=6.3e6, inom=10e-6,
    a2=4.0e-3, a3=-2.5e-3)


def _dc_record(p, codes, currents):
    codes, i = np.asarray(codes), np.asarray(currents, dtype=float)
    return {"code": codes.astype(float), "iout": model_fit.iout(p, codes, i), "ioutb": model_fit.ioutb(p, codes, i),
            "ipin": i, "vpin": model_fit.vpin(p, i)}


def bits_record(p=TRUE):
    codes = list(model_fit.BIT_CODES)
    # the pin's current is the source's 10 uA give or take the 10 MOhm's share
    i = p.inom * (1 + 1e-5 * np.arange(len(codes)))
    return _dc_record(p, codes, i)


def sweep_record(p=TRUE):
    i = np.array([10, 11, 12, 13, 14, 15, 9, 8, 7, 6, 5]) * 1e-6
    return _dc_record(p, [model_fit.FULL] * i.size, i)


def ac_record(p=TRUE):
    f = np.logspace(3, 9, 241)
    h = model_fit.response(p, model_fit.FULL, f)
    return {"frequency": f, "hr": h.real, "hi": h.imag}


def test_extract_recovers_every_parameter():
    got = model_fit.extract(bits_record(), sweep_record(), ac_record())
    for name, want in TRUE.items():
        assert getattr(got, name) == pytest.approx(want, rel=1e-6, abs=1e-15), name


def test_weights_keep_the_bit_order_msb_largest():
    got = model_fit.extract(bits_record(), sweep_record(), ac_record())
    assert np.all(np.diff(got.weights) > 0)                  # w0 < w1 < ... < w7
    assert got.w7 == pytest.approx(0.50125, rel=1e-9)
    assert got.w0 == pytest.approx(0.00381, rel=1e-9)


def test_ideal_ladder_gives_binary_weights():
    ideal = model_fit.Params(**{f"w{k}": 2.0 ** k / 256 for k in range(8)}, gsum=1.0, i0o=0.0, i0b=0.0,
                             vin0=0.14, rin=10.0, fp=8e6, inom=10e-6, a2=0.0, a3=0.0)
    got = model_fit.extract(bits_record(ideal), sweep_record(ideal), ac_record(ideal))
    assert got.weights * 256 == pytest.approx(2.0 ** np.arange(8), abs=1e-9)
    assert got.gsum == pytest.approx(1.0, abs=1e-12)
    assert got.a2 == pytest.approx(0.0, abs=1e-9) and got.a3 == pytest.approx(0.0, abs=1e-9)


def test_model_equations_reproduce_the_records_at_every_code():
    # the equations that the fit inverts give back the synthetic transfer at all 256 codes
    got = model_fit.extract(bits_record(), sweep_record(), ac_record())
    codes = np.arange(256)
    assert model_fit.iout(got, codes, 10e-6) == pytest.approx(model_fit.iout(TRUE, codes, 10e-6), rel=1e-9, abs=1e-18)


def test_signs_and_factors_are_caught():
    got = model_fit.extract(bits_record(), sweep_record(), ac_record())
    assert got.a2 > 0 > got.a3
    assert got.rin > 0 and got.i0o > 0 > got.i0b
    assert got.fp == pytest.approx(6.3e6, rel=1e-6)


def test_pole_fit_below_the_band_edge_of_a_two_pole_response_is_near_the_edge():
    f = np.logspace(3, 9, 241)
    h = 1 / ((1 + 1j * f / 7e6) * (1 + 1j * f / 70e6))
    fp, h0 = model_fit.fit_pole({"frequency": f, "hr": h.real, "hi": h.imag})
    assert h0 == pytest.approx(1.0, rel=1e-3)
    assert 6.3e6 < fp < 7e6


def test_card_lists_every_parameter_msb_first():
    card = TRUE.card()
    assert card.startswith(".model hlw_model hlw_cell\n")
    words = dict(w.split("=") for line in card.split("\n")[1:] if line for w in line[2:].split())
    assert set(words) == {name for name, _ in TRUE.items()}
    assert float(words["w7"]) == TRUE.w7 and float(words["a3"]) == TRUE.a3
    assert card.index("w7=") < card.index("w0=")


def _without(record, key):
    return {k: v for k, v in record.items() if k != key}


@pytest.mark.parametrize("breaks", [
    lambda b: None,
    lambda b: {k: np.array([]) for k in b},
    lambda b: _without(b, "iout"),
    lambda b: {**b, "iout": np.r_[b["iout"][:-1], np.nan]},
    lambda b: {**b, "iout": b["iout"][:-1]},
    lambda b: {**b, "code": np.where(b["code"] == 64, 128.0, b["code"])},   # 64 missing, 128 twice
    lambda b: {**b, "code": b["code"] + 0.5},
    lambda b: {**b, "ipin": -b["ipin"]},
    lambda b: {**b, "iout": np.array(["x"] * b["iout"].size)},
])
def test_bad_bits_record_raises(breaks):
    with pytest.raises(ValueError):
        model_fit.extract(breaks(bits_record()), sweep_record(), ac_record())


@pytest.mark.parametrize("breaks", [
    lambda s: None,
    lambda s: {k: v[:3] for k, v in s.items()},
    lambda s: {**s, "code": s["code"] - 1},
    lambda s: {**s, "ipin": np.full_like(s["ipin"], 1e-5)},
    lambda s: _without(s, "vpin"),
    lambda s: {**s, "ioutb": np.r_[s["ioutb"][:-1], np.inf]},
])
def test_bad_sweep_record_raises(breaks):
    with pytest.raises(ValueError):
        model_fit.extract(bits_record(), breaks(sweep_record()), ac_record())


@pytest.mark.parametrize("breaks", [
    lambda a: None,
    lambda a: {k: v[:0] for k, v in a.items()},
    lambda a: {**a, "frequency": a["frequency"][::-1]},
    lambda a: {**a, "hr": np.ones_like(a["hr"]), "hi": np.zeros_like(a["hi"])},       # never falls
    lambda a: {k: v[::80] for k, v in a.items()},                       # too coarse: one point in the band
    lambda a: _without(a, "hi"),
])
def test_bad_ac_record_raises(breaks):
    with pytest.raises(ValueError):
        model_fit.extract(bits_record(), sweep_record(), breaks(ac_record()))


# ---- the bench's record reading --------------------------------------------------------------

def staircase_record(steps, p=TRUE, settle_tau=5e-6, glitch=None):
    """A record in time as the extraction deck writes it: each plateau of `steps` settles from the
    last one's values with time constant settle_tau."""
    period = model_bench.TPLAT + model_bench.TRAMP
    t = np.concatenate([p_ * period + np.linspace(0, model_bench.TPLAT, 40) for p_ in range(len(steps))])
    k = np.minimum((t // period).astype(int), len(steps) - 1)
    codes = np.array([c for c, _ in steps])
    i = np.array([c for _, c in steps])
    now = _dc_record(p, codes[k], i[k])
    before = _dc_record(p, codes[np.maximum(k - 1, 0)], i[np.maximum(k - 1, 0)])
    s = np.exp(-(t - k * period) / settle_tau)
    rec = {name: now[name] + (before[name] - now[name]) * s for name in ("iout", "ioutb", "ipin", "vpin")}
    rec["code"], rec["time"] = codes[k].astype(float), t
    if glitch is not None:
        rec["iout"] = rec["iout"] + glitch * (t > t[-1] - 10e-6)
    return rec


def test_staircase_reading_gives_the_records_that_the_fit_needs():
    steps = model_bench.plan()
    bits, drift = model_bench.read_staircase(staircase_record(steps), steps)
    assert drift < 1e-6
    assert bits["code"].tolist() == list(model_fit.BIT_CODES)
    i = np.array(model_bench.SWEEP_UA) * 1e-6
    sweep = model_bench.read_input_sweep(_dc_record(TRUE, [255] * i.size, i))
    got = model_fit.extract(bits, sweep, ac_record())
    for name, want in TRUE.items():
        assert getattr(got, name) == pytest.approx(want, rel=1e-5, abs=1e-15), name


def test_staircase_reading_refuses_unsettled_or_wrong_codes():
    steps = model_bench.plan()
    with pytest.raises(model_bench.BenchError):
        model_bench.read_staircase(staircase_record(steps, settle_tau=60e-6), steps)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_staircase(staircase_record(steps, glitch=1e-9), steps)
    rec = staircase_record(steps)
    rec["code"] = np.where(rec["code"] == 64, 2.0, rec["code"])      # a bit driven in the wrong place
    with pytest.raises(model_bench.BenchError):
        model_bench.read_staircase(rec, steps)
    i = np.array(model_bench.SWEEP_UA[:-1]) * 1e-6                   # a sweep cut short
    with pytest.raises(model_bench.BenchError):
        model_bench.read_input_sweep(_dc_record(TRUE, [255] * i.size, i))


def test_gray_reading_orders_codes_and_superposition_of_a_linear_cell_is_exact():
    gray = [k ^ (k >> 1) for k in range(256)]
    n = 6
    code = np.repeat(gray, n).astype(float)
    edge = np.tile([0.0] * (n - 1) + [0.3], 256)            # one point a plateau on an edge
    edge[-1] = 0.0
    ideal = model_fit.iout(TRUE, code.astype(int), 10e-6)
    rec = {"code": code, "edge": edge, "iout": ideal, "ioutb": ideal, "ipin": np.full_like(ideal, 10e-6)}
    got = model_bench.read_gray(rec)
    assert got["iout"] == pytest.approx(model_fit.iout(TRUE, np.arange(256), 10e-6), rel=1e-12)
    assert model_bench.superposition_error(got["iout"]) < 1e-9
    bent = got["iout"] + 0.3 * model_bench.LSB * (np.arange(256) == 3)
    assert model_bench.superposition_error(bent) == pytest.approx(0.3, rel=1e-6)


def test_input_fit_leaves_out_the_clamp_above_inom():
    sweep = sweep_record()
    clamp = 3000.0 * np.maximum(sweep["ipin"] - TRUE.inom, 0)      # the input clamp lowers the pin
    vin0, rin = model_fit.fit_input({**sweep, "vpin": sweep["vpin"] - clamp})
    assert vin0 == pytest.approx(TRUE.vin0, rel=1e-9)
    assert rin == pytest.approx(TRUE.rin, rel=1e-6)
