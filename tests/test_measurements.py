"""Known-answer tests of the project's measurements (linearity, spectrum, loop gain, posts)."""
import numpy as np
import pytest
from scipy.optimize import brentq

from hlw import linearity, loopgain, post, spectrum, wrdata


# ---- linearity ---------------------------------------------------------------------------

def test_ideal_ramp_is_linear():
    i = 1e-6 + 39e-9 * np.arange(256)
    assert linearity.summary(i) == pytest.approx({"inl_lsb": 0, "dnl_lsb": 0, "inl_mid_lsb": 0}, abs=1e-9)


@pytest.mark.parametrize("delta", [0.5, -0.3])
def test_msb_step_gives_known_dnl_and_inl(delta):
    k = np.arange(256)
    i = (k + delta * (k >= 128)) * 1e-8
    step = (255 + delta) / 255                      # the end-point LSB, in units of the ramp step
    d = linearity.dnl(i)
    assert d[127] == pytest.approx((1 + delta) / step - 1, abs=1e-12)
    assert linearity.inl(i)[128] == pytest.approx((128 + delta) / step - 128, abs=1e-12)
    assert np.sign(d[127]) == np.sign(delta)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert linearity.worst([0.2, -0.9]) == 0.9
    assert linearity.worst([-0.9, 0.2]) == 0.9
    assert linearity.worst([0.9, -0.2]) == 0.9


@pytest.mark.parametrize("bad", [np.arange(255.0), np.r_[np.arange(255.0), np.nan], np.arange(256.0)[::-1]])
def test_linearity_refuses_short_nan_or_reversed(bad):
    with pytest.raises(ValueError):
        linearity.summary(bad)


# ---- spectrum ----------------------------------------------------------------------------

def _record(f0=1e6, periods=6, n=3000):
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, periods / f0, n))
    t[0], t[-1] = 0.0, periods / f0
    w = 2 * np.pi * f0 * t
    y = 1e-5 + 5e-6 * np.sin(w) + 5e-8 * np.sin(2 * w + 0.3) + 1e-8 * np.cos(3 * w)
    return t, y


def test_harmonics_and_thd_known_answer():
    t, y = _record(n=20000)
    h = spectrum.harmonics(t, y, 1e6, 4)
    assert h["amps"][0] == pytest.approx(5e-6, rel=1e-3)
    assert h["amps"][1] == pytest.approx(5e-8, rel=2e-2)
    assert h["amps"][2] == pytest.approx(1e-8, rel=5e-2)
    assert h["dc"] == pytest.approx(1e-5, rel=1e-3)
    expect = 20 * np.log10(np.hypot(5e-8, 1e-8) / 5e-6)
    assert spectrum.thd_dbc(h["amps"]) == pytest.approx(expect, abs=0.2)


def test_harmonics_refuse_short_or_garbled_records():
    t, y = _record(periods=3)
    with pytest.raises(ValueError):
        spectrum.harmonics(t, y, 1e6, 4)
    with pytest.raises(ValueError):
        spectrum.harmonics(t[::-1], y, 1e6, 2)
    y[5] = np.nan
    with pytest.raises(ValueError):
        spectrum.harmonics(t, y, 1e6, 2)
    with pytest.raises(ValueError):
        spectrum.thd_dbc([0.0, 1e-3])


# ---- loop gain ---------------------------------------------------------------------------

def _probe_runs(ya, yb, g):
    """Probe records of a unilateral loop: A side admittance ya and transconductance g from v(B),
    B side admittance yb. Returns (V1, I2) as the bench measures them, and the true loop gain."""
    dsum = ya + yb + g
    v1 = -(yb + g) / dsum           # v(A) with the probe voltage source at 1
    i2 = yb / dsum                  # current A -> B with the probe current source at 1
    return v1, i2, g / (ya + yb)


def test_loop_gain_recovers_a_known_loop():
    f = np.logspace(2, 9, 300)
    s = 2j * np.pi * f
    ya = 1e-6 + s * 1e-12
    yb = 2e-6 + s * 3e-13
    g = 1e-3 / (1 + s / (2 * np.pi * 2e6))
    v1, i2, t_true = _probe_runs(ya, yb, g)
    np.testing.assert_allclose(loopgain.loop_gain(v1, i2), t_true, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    a0, p1, p2 = 1000.0, 1e3, 1e6
    f = np.logspace(1, 9, 4000)
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    fc = brentq(lambda x: abs(a0 / ((1 + 1j * x / p1) * (1 + 1j * x / p2))) - 1, 1e3, 1e8)
    pm_true = 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))
    pm, ugf = loopgain.phase_margin(f, t)
    assert pm == pytest.approx(pm_true, abs=0.3)
    assert ugf == pytest.approx(fc, rel=1e-2)
    # a third pole near crossover takes margin away, never adds it
    t3 = t / (1 + 1j * f / fc)
    assert loopgain.phase_margin(f, t3)[0] < pm_true - 10


def test_phase_margin_refuses_loops_it_cannot_judge():
    f = np.logspace(1, 9, 100)
    with pytest.raises(ValueError):
        loopgain.phase_margin(f, 0.5 / (1 + 1j * f / 1e3))       # never above 1
    with pytest.raises(ValueError):
        loopgain.phase_margin(f, 1e9 / (1 + 1j * f / 1e9) + 0j)  # never below 1
    with pytest.raises(ValueError):
        loopgain.phase_margin(f, -100 / (1 + 1j * f / 1e3))      # positive feedback
    with pytest.raises(ValueError):
        loopgain.loop_gain([np.nan], [1.0])


# ---- records and posts -------------------------------------------------------------------

def _write(path, cols):
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for r in rows:
            fh.write(" ".join(f"{x:.10e}" for x in r) + "\n")


def _gray_dc_record(path, iout_of_code, iin=1e-5, sum_off=0.0, tail=0.0):
    """A dc.dat as benches/dc.sp writes it: a staircase through the codes in Gray order, each
    plateau 60 us long with points 0, 5, 9 and 60 us into it, and one mid-edge point between
    plateaus (a bit half-way, edge > 0). Iout approaches its level in equal steps of `tail` (A)
    between the plateau's points, so that it still moves by `tail` between its last two points, 51 us apart."""
    rows = {"time": [], "code": [], "edge": [], "iout": [], "ioutb": [], "ipin": []}
    t0 = 0.0
    for p in range(256):
        g = p ^ (p >> 1)
        for dt, late in ((0.0, 3.0), (5e-6, 2.0), (9e-6, 1.0), (60e-6, 0.0)):
            io = iout_of_code(g) - late * tail
            rows["time"].append(t0 + dt)
            rows["code"].append(g)
            rows["edge"].append(0.0)
            rows["iout"].append(io)
            rows["ioutb"].append(iin * (1 + sum_off) - io)
            rows["ipin"].append(iin)
        if p < 255:
            rows["time"].append(t0 + 61e-6)
            rows["code"].append(g)
            rows["edge"].append(0.54)
            rows["iout"].append(0.5 * iin)      # mid-edge points must be ignored
            rows["ioutb"].append(0.5 * iin)
            rows["ipin"].append(iin)
        t0 += 62e-6
    _write(path, {k: np.array(v) for k, v in rows.items()})


def test_dc_post_known_answer(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    _gray_dc_record(tmp_path / "dc.dat", lambda c: 1e-5 * c / 256 + 1e-9 * (c >= 128))
    assert post.main(["post", "dc", str(tmp_path)]) == 0
    got = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    step = 1e-5 / 256
    lsb = (255 * step + 1e-9) / 255
    assert float(got["dnl_lsb"]) == pytest.approx((step + 1e-9) / lsb - 1, rel=1e-4)
    assert float(got["inl_mid_lsb"]) > 0
    assert float(got["settle_lsb"]) == pytest.approx(0.0, abs=1e-9)


def test_dc_post_reads_the_end_of_each_plateau_and_checks_it_settled(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    lsb = 1e-5 / 256
    ramp = lambda c: lsb * c
    _gray_dc_record(tmp_path / "dc.dat", ramp, tail=0.005 * lsb)   # 0.005 LSB between the last two points
    assert post.main(["post", "dc", str(tmp_path)]) == 0
    got = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(got["settle_lsb"]) == pytest.approx(0.005, rel=1e-3)
    assert float(got["inl_lsb"]) == pytest.approx(0.0, abs=1e-6)
    _gray_dc_record(tmp_path / "dc.dat", ramp, tail=0.02 * lsb)    # still moving: refused
    assert post.main(["post", "dc", str(tmp_path)]) == 1


def test_dc_post_fails_on_a_fallback_a_missing_log_a_sum_error_or_a_missing_code(tmp_path):
    ramp = lambda c: 1e-5 * c / 256
    _gray_dc_record(tmp_path / "dc.dat", ramp)
    assert post.main(["post", "dc", str(tmp_path)]) == 1          # no run.log
    (tmp_path / "run.log").write_text("Transient op started\nTransient op finished successfully\n")
    assert post.main(["post", "dc", str(tmp_path)]) == 1          # a point solved in transient
    (tmp_path / "run.log").write_text("")
    assert post.main(["post", "dc", str(tmp_path)]) == 0
    _gray_dc_record(tmp_path / "dc.dat", ramp, sum_off=0.02)
    assert post.main(["post", "dc", str(tmp_path)]) == 1          # Iout + Ioutb 2 % off Iin
    _gray_dc_record(tmp_path / "dc.dat", ramp)
    lines = (tmp_path / "dc.dat").read_text().splitlines()
    (tmp_path / "dc.dat").write_text("\n".join(lines[:-4]) + "\n")  # code 128 (position 255) lost
    assert post.main(["post", "dc", str(tmp_path)]) == 1
    _gray_dc_record(tmp_path / "dc.dat", ramp)
    lines = (tmp_path / "dc.dat").read_text().splitlines()
    del lines[3:5]                                                 # code 0's plateau under 20 us
    (tmp_path / "dc.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["post", "dc", str(tmp_path)]) == 1


def test_ladder_post_known_answer(tmp_path, capsys):
    k = np.arange(256.0)
    iin = np.full(256, 1e-5)
    iout = iin * k / 256 + 2e-9 * (k >= 128)
    vn0 = 0.14 + 2e-4 * (k == 200)
    _write(tmp_path / "ladder.dat", {"v-sweep": k, "iout": iout, "ioutb": iin - iout, "iin": iin,
                                     "vn0": vn0, "vg": np.full(256, 0.7)})
    (tmp_path / "run.log").write_text("")
    assert post.main(["post", "ladder", str(tmp_path)]) == 0
    got = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    lsb = (255 * 1e-5 / 256 + 2e-9) / 255
    assert float(got["inl_lsb"]) == pytest.approx(np.max(np.abs(iout - iout[0]) / lsb - k), rel=1e-4)
    assert float(got["n0_err_mv"]) == pytest.approx(0.2, rel=1e-4)
    (tmp_path / "ladder.dat").write_text("v-sweep iout ioutb iin\n0 0 1e-5 1e-5\n")
    assert post.main(["post", "ladder", str(tmp_path)]) == 1


def test_posts_fail_on_missing_or_garbled_records(tmp_path):
    assert post.main(["post", "dc", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("")
    (tmp_path / "dc.dat").write_text("time iout\n0 1e-6 7\n")
    assert post.main(["post", "dc", str(tmp_path)]) == 1
    (tmp_path / "ac.dat").write_text("frequency hr hi\n1e3 nan 0\n")
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    assert post.main(["post", "nosuchbench", str(tmp_path)]) == 2
    with pytest.raises(ValueError):
        wrdata.read(tmp_path / "ac.dat")


def test_ac_post_finds_a_known_pole(tmp_path, capsys):
    f = np.logspace(3, 9, 400)
    h = 0.996 / (1 + 1j * f / 7e6)
    _write(tmp_path / "ac.dat", {"frequency": f, "hr": h.real, "hi": h.imag})
    (tmp_path / "run.log").write_text("")
    assert post.main(["post", "ac", str(tmp_path)]) == 0
    got = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(got["bw_mhz"]) == pytest.approx(7.0, rel=1e-2)
    (tmp_path / "run.log").write_text("Transient op started\n")    # its operating point by fallback
    assert post.main(["post", "ac", str(tmp_path)]) == 1


def test_ratio_post_known_answer_and_refuses_a_fallback(tmp_path, capsys):
    iin = np.array([2e-7, 1e-6, 5e-6, 1e-5, 2e-5] + list(np.logspace(-6.5, -4.8, 6)))
    g = 0.5 * (1 + 0.004 * (iin == 2e-7))                          # 0.4 % high at 0.2 uA
    _write(tmp_path / "ratio.dat", {"iin": iin, "iout": g * iin, "ioutb": (1 - g) * iin,
                                    "viin": np.full(iin.size, 0.142),
                                    "vg": np.linspace(0.3, 0.8, iin.size)})
    (tmp_path / "run.log").write_text("")
    assert post.main(["post", "ratio", str(tmp_path)]) == 0
    got = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(got["ratio_var_pct"]) == pytest.approx(0.4, rel=1e-3)
    assert float(got["vin_err_mv"]) == pytest.approx(2.0, rel=1e-3)
    (tmp_path / "run.log").write_text("Note: Transient op started\n")  # a point by fallback
    assert post.main(["post", "ratio", str(tmp_path)]) == 1
    (tmp_path / "run.log").unlink()                                   # no log
    assert post.main(["post", "ratio", str(tmp_path)]) == 1


# ---- the datasheet's benches: compliance, settle, two_tone ---------------------------------

def _figures(capsys):
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}


def test_lines_known_answer_and_refusals():
    t = np.linspace(0, 13e-6, 26001)
    w = 2 * np.pi * t
    y = 7e-6 + 2e-6 * np.sin(w * 0.9e6) + 1e-6 * np.cos(w * 1.1e6) + 3e-9 * np.sin(w * 0.7e6 + 1)
    a = spectrum.lines(t, y, 1e5, [0.9e6, 1.1e6, 0.7e6, 1.3e6])
    np.testing.assert_allclose(a[:3], [2e-6, 1e-6, 3e-9], rtol=1e-3)
    assert a[3] < 1e-11
    with pytest.raises(ValueError):
        spectrum.lines(t, y, 1e5, [0.95e6])              # not on the 100 kHz grid
    with pytest.raises(ValueError):
        spectrum.lines(t[t < 9e-6], y[t < 9e-6], 1e5, [0.9e6])   # shorter than 10 us


def _compliance_records(path, i0=1e-5 * 255 / 256, g_hi=2e-7, g_lo=1e-6, sign=1.0, short=False):
    """comp_*.dat as benches/compliance.sp writes them: each output flat at i0 between 0.4 and
    0.9 V, falling by g_lo A/V below 0.4 V and moving by sign * g_hi A/V above 0.9 V."""
    def cur(v):
        return i0 - g_lo * np.clip(0.4 - v, 0, None) + sign * g_hi * np.clip(v - 0.9, 0, None)
    for tag in ("out", "outb"):
        for d, end in (("up", 1.2), ("dn", 0.3 if short else 0.2)):
            v = np.round(np.arange(0.6, end + (0.005 if d == "up" else -0.005), 0.01 if d == "up" else -0.01), 6)
            i = cur(v)
            _write(path / f"comp_{tag}_{d}.dat", {"v-sweep": v, "iout": i, "vpin": v - 5e3 * i,
                                                   "viin": np.full(v.size, 0.141), "iin": np.full(v.size, 1e-5)})


def test_compliance_post_known_answer(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    _compliance_records(tmp_path)
    assert post.main(["post", "compliance", str(tmp_path)]) == 0
    got = _figures(capsys)
    half, i0 = 0.5e-5 / 256, 1e-5 * 255 / 256
    assert got["iout_err_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert got["ioutb_err_lsb"] == pytest.approx(-1.0, abs=1e-6)        # i0 is code 255's, not 256's
    assert got["iout_vret_hi_half_v"] == pytest.approx(0.9 + half / 2e-7, abs=1e-6)
    assert got["iout_vret_lo_half_v"] == pytest.approx(0.4 - half / 1e-6, abs=1e-6)
    assert got["iout_vret_lo_1pct_v"] == pytest.approx(0.4 - 0.01 * i0 / 1e-6, abs=1e-6)
    assert got["iout_vret_hi_1pct_v"] == pytest.approx(1.2, abs=1e-9)   # still within 1 % at 1.2 V
    assert got["iout_vret_hi_1pct_open"] == 1
    assert "iout_vret_lo_1pct_open" not in got
    assert got["iout_vpin_lo_half_v"] == pytest.approx(got["iout_vret_lo_half_v"] - 5e3 * (i0 - half), abs=1e-6)
    assert got["vin_v_c255"] == pytest.approx(0.141)
    _compliance_records(tmp_path, sign=-1.0)                           # falling above 0.9 V: same edge
    assert post.main(["post", "compliance", str(tmp_path)]) == 0
    assert _figures(capsys)["iout_vret_hi_half_v"] == pytest.approx(0.9 + half / 2e-7, abs=1e-6)


def test_compliance_post_refuses_short_or_missing_sweeps(tmp_path):
    (tmp_path / "run.log").write_text("")
    _compliance_records(tmp_path, short=True)                          # stops at 0.3 V
    assert post.main(["post", "compliance", str(tmp_path)]) == 1
    _compliance_records(tmp_path)
    (tmp_path / "comp_outb_dn.dat").unlink()
    assert post.main(["post", "compliance", str(tmp_path)]) == 1
    _compliance_records(tmp_path)
    (tmp_path / "comp_out_up.dat").write_text("v-sweep iout vpin viin iin\n0.6 1e-5 0.55\n")
    assert post.main(["post", "compliance", str(tmp_path)]) == 1
    _compliance_records(tmp_path)
    r = wrdata.read(tmp_path / "comp_out_dn.dat")
    r["vpin"] = r["iout"]                                              # a current in the pin's column
    _write(tmp_path / "comp_out_dn.dat", r)
    assert post.main(["post", "compliance", str(tmp_path)]) == 1


LSB10 = 1e-5 / 256


def _settle_record(path, amps, tau=5e-6, steps=((127, 128), (128, 127), (127, 0), (0, 255)), plateau=150e-6):
    """settle.dat: code 127 for 20 us, then each step; after each, Iout = final + amp * LSB *
    exp(-(t - edge)/tau), with 1 ns points over the first us and a point 2 ns before each edge."""
    rows = {"time": [], "code": [], "iout": [], "iin": []}
    def plateau_points(t0, length, code, amp):
        dt = np.unique(np.r_[np.linspace(0, 1e-6, 1001), np.linspace(0, length - 50e-9, int(length / 50e-9)), length - 2e-9])
        rows["time"].extend(t0 + dt)
        rows["code"].extend([code] * dt.size)
        rows["iout"].extend(LSB10 * (code + amp * np.exp(-dt / tau)))
        rows["iin"].extend([1e-5] * dt.size)
    plateau_points(0.0, 20e-6, steps[0][0], 0.0)
    t0 = 20e-6
    for (a, b), amp in zip(steps, amps):
        plateau_points(t0, plateau, b, amp)
        t0 += plateau
    _write(path, {k: np.array(v) for k, v in rows.items()})


def test_settle_post_known_answer(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    _settle_record(tmp_path / "settle.dat", [4.0, -2.0, 1.0, -20.0])
    assert post.main(["post", "settle", str(tmp_path)]) == 0
    got = _figures(capsys)
    assert got["t_settle_us_127_128"] == pytest.approx(5 * np.log(8), rel=1e-3)
    assert got["t_settle_us_128_127"] == pytest.approx(5 * np.log(4), rel=1e-3)
    assert got["t_settle_us_0_255"] == pytest.approx(5 * np.log(40), rel=1e-3)
    assert got["glitch_fc_127_128"] == pytest.approx(1e15 * 4 * LSB10 * 5e-6, rel=1e-2)
    assert got["glitch_fc_128_127"] == pytest.approx(-1e15 * 2 * LSB10 * 5e-6, rel=1e-2)
    assert got["glitch_1us_fc_127_128"] == pytest.approx(1e15 * 4 * LSB10 * 5e-6 * (1 - np.exp(-0.2)), rel=1e-2)
    assert got["peak_lsb_0_255"] == pytest.approx(20.0, rel=1e-3)
    assert got["t_settle_us"] == pytest.approx(5 * np.log(40), rel=1e-3)
    assert got["glitch_carry_fc"] == pytest.approx(1e15 * 4 * LSB10 * 5e-6, rel=1e-2)


def test_settle_post_refuses_unsettled_or_wrong_steps(tmp_path):
    (tmp_path / "run.log").write_text("")
    _settle_record(tmp_path / "settle.dat", [4.0, -2.0, 1.0, -200.0], tau=200e-6)  # 4.8 LSB off 140 us on
    assert post.main(["post", "settle", str(tmp_path)]) == 1
    _settle_record(tmp_path / "settle.dat", [4.0, -2.0, 1.0], steps=((127, 128), (128, 127), (127, 0)))
    assert post.main(["post", "settle", str(tmp_path)]) == 1
    (tmp_path / "settle.dat").write_text("time code iout iin\n0 127 nan 1e-5\n")
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def _two_tone_record(path, f1=0.9e6, f2=1.1e6, im3=(1e-9, 3e-9), im2=(2e-9, 5e-10)):
    t = np.linspace(0, 13e-6, 26001)
    w = 2 * np.pi * t
    a = 2.5e-6 * 200 / 256
    y = (1e-5 * 200 / 256 + a * np.sin(w * f1) + 0.98 * a * np.sin(w * f2)
         + im3[0] * np.sin(w * (2 * f1 - f2)) + im3[1] * np.sin(w * (2 * f2 - f1))
         + im2[0] * np.sin(w * (f2 - f1)) + im2[1] * np.sin(w * (f1 + f2)))
    _write(path, {"time": t, "iout": y, "vpin": np.full(t.size, 0.14)})


def test_two_tone_post_known_answer(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    _two_tone_record(tmp_path / "two_tone.dat")
    assert post.main(["post", "two_tone", str(tmp_path)]) == 0
    got = _figures(capsys)
    tone = 0.98 * 2.5e-6 * 200 / 256                                   # the smaller tone
    assert got["im3_dbc"] == pytest.approx(20 * np.log10(3e-9 / tone), abs=0.05)
    assert got["im3_lo_dbc"] == pytest.approx(20 * np.log10(1e-9 / tone), abs=0.05)
    assert got["im2_dbc"] == pytest.approx(20 * np.log10(2e-9 / tone), abs=0.05)
    assert (got["f1_mhz"], got["f2_mhz"]) == (0.9, 1.1)
    _two_tone_record(tmp_path / "two_tone.dat", im3=(3e-9, 1e-9), im2=(5e-10, 2e-9))   # other order
    assert post.main(["post", "two_tone", str(tmp_path)]) == 0
    got = _figures(capsys)
    assert got["im3_dbc"] == pytest.approx(20 * np.log10(3e-9 / tone), abs=0.05)
    assert got["im2_dbc"] == pytest.approx(20 * np.log10(2e-9 / tone), abs=0.05)


def test_two_tone_post_refuses_other_tones_or_a_missing_record(tmp_path):
    (tmp_path / "run.log").write_text("")
    assert post.main(["post", "two_tone", str(tmp_path)]) == 1
    _two_tone_record(tmp_path / "two_tone.dat", f1=0.8e6, f2=1.2e6)   # tones not where the bench puts them
    assert post.main(["post", "two_tone", str(tmp_path)]) == 1
    _two_tone_record(tmp_path / "two_tone.dat")
    (tmp_path / "run.log").write_text("Transient op started\n")
    assert post.main(["post", "two_tone", str(tmp_path)]) == 1
