"""Known-answer tests of the all-region model, the inversion-level mismatch law and the linear
ladder (hlw.uicm, hlw.mismatch, the parsing of hlw.mismatch_bench). No simulator is run."""

import math

import numpy as np
import pytest

from hlw import mismatch as mm
from hlw import mismatch_bench as bench
from hlw import uicm

UNIT = uicm.Unit(vt=0.2, n=1.2, isq=200e-9, temp_c=27.0)
LAW = mm.Law(noi_term=150e-4, b=0.5e-2)


# ---- Eq. 3.1 and 3.2 -------------------------------------------------------------------------

def test_eq32_inverted_and_back():
    levels = np.logspace(-4, 4, 41)
    assert np.allclose(uicm.level(uicm.f_level(levels)), levels, rtol=1e-9)
    # i = 3 is where the right side of Eq. 3.2 is zero: VG - VT = n*VS
    assert uicm.level(0.0) == pytest.approx(3.0, rel=1e-12)
    assert uicm.f_level(3.0) == pytest.approx(0.0, abs=1e-12)


def test_eq32_gate_and_end_potentials_round_trip():
    vg = uicm.gate_voltage(UNIT, 25.0, 0.14)
    assert uicm.level_at(UNIT, vg, 0.14) == pytest.approx(25.0, rel=1e-9)
    assert uicm.end_voltage(UNIT, 25.0, vg) == pytest.approx(0.14, abs=1e-12)
    # weak inversion: a decade of current per n*phit*ln(10) of gate voltage
    low = uicm.level_at(UNIT, np.array([0.0, UNIT.n * UNIT.phit * math.log(10)]), 0.14)
    assert low[1] / low[0] == pytest.approx(10.0, rel=2e-3)


def test_eq31_current_and_ladder_levels():
    i_f, i_r = uicm.ladder_levels(UNIT, 8.0, 8.0, 10e-6, 0.2)
    assert UNIT.isq * (i_f - i_r) == pytest.approx(10e-6, rel=1e-9)
    assert UNIT.phit * (uicm.f_level(i_f) - uicm.f_level(i_r)) == pytest.approx(0.2, rel=1e-9)
    vg = uicm.gate_voltage(UNIT, i_f, 0.14)
    assert uicm.drain_current(UNIT, 8.0, 8.0, vg, 0.14, 0.34) == pytest.approx(10e-6, rel=1e-6)
    with pytest.raises(ValueError):
        uicm.ladder_levels(UNIT, 8.0, 8.0, 10e-6, 5.0)  # more drop than a saturated ladder has


def test_gm_over_id_limits():
    assert uicm.gm_over_id(UNIT, 0.0, 0.0) == pytest.approx(1.0 / (UNIT.n * UNIT.phit))
    assert uicm.gm_over_id(UNIT, 1e6, 0.0) == pytest.approx(2.0 / (UNIT.n * UNIT.phit * 1001.0), rel=1e-6)


def test_mean_channel_charge():
    assert uicm.mean_charge_q(8.0, 8.0) == pytest.approx(2.0)  # q = sqrt(9) - 1
    # q is linear in i for small i (q ~ i/2), so the mean of a linear level is its midpoint's
    assert uicm.mean_charge_q(2e-4, 0.0) == pytest.approx(0.5e-4, rel=1e-3)


# ---- Eq. 3.5 to 3.7 --------------------------------------------------------------------------

def test_eq37_levels_and_thesis_example():
    # This ladder is fed at the sources' side: n_k = ir + (if - ir)/2^k.
    assert [uicm.node_level(k, 10.0, 2.0) for k in range(4)] == [10.0, 6.0, 4.0, 3.0]
    assert uicm.leg_level(0, 10.0, 2.0) == 6.0
    # The thesis (Section 3.4) feeds its ladder at the drains: i_k = (ir + (2^k - 1)*if)/2^k,
    # with if = 4.8 and ir = 0.002 giving i1 = 2.4 and i2 = 3.6. Exchanging the ends is this form.
    assert uicm.node_level(1, 0.002, 4.8) == pytest.approx(2.4, abs=0.005)
    assert uicm.node_level(2, 0.002, 4.8) == pytest.approx(3.6, abs=0.005)


def test_network_levels_follow_eq37():
    ladder = mm.Ladder(0)
    i_s, i_d = ladder.levels(40.0, 4.0)
    names = [dev.name for dev in ladder.devices]
    for k in range(8):
        v = names.index(f"V{k}")
        assert i_s[v] == pytest.approx(uicm.node_level(k, 40.0, 4.0))
        assert i_d[v] == pytest.approx(uicm.leg_level(k, 40.0, 4.0))
        assert i_d[names.index(f"SO{k}")] == pytest.approx(4.0)


# ---- Eq. 3.3 ---------------------------------------------------------------------------------

def test_law_weak_inversion_limit():
    # if, ir -> 0: ln((1+if)/(1+ir))/(if - ir) -> 1, so sigma^2*WL -> Noi/N*^2 + B^2
    assert mm.sigma2_wl(LAW, 1e-6, 1e-9) == pytest.approx(LAW.noi_term + LAW.b ** 2, rel=1e-5)
    assert mm.sigma_rel(LAW, 1e-6, 0.0, 64.0) == pytest.approx(math.sqrt((LAW.noi_term + LAW.b ** 2) / 64.0), rel=1e-5)


def test_law_strong_inversion_limits():
    # saturated: ln(1 + if)/if; deep triode (ir -> if): 1/(1 + i); B^2 remains
    assert mm.level_term(1000.0, 0.0) == pytest.approx(math.log(1001.0) / 1000.0)
    assert mm.level_term(500.0, 500.0) == pytest.approx(1.0 / 501.0)
    assert mm.level_term(500.0, 499.999) == pytest.approx(1.0 / 501.0, rel=1e-5)
    assert mm.sigma2_wl(LAW, 1e8, 0.0) == pytest.approx(LAW.b ** 2, rel=1e-3)
    # 1/sqrt(WL)
    assert mm.sigma_rel(LAW, 30.0, 3.0, 16.0) == pytest.approx(2.0 * mm.sigma_rel(LAW, 30.0, 3.0, 64.0))


def test_law_and_pelgrom_agree_in_weak_inversion():
    avt = 3.9e-3
    law = mm.Law((avt / (UNIT.n * UNIT.phit)) ** 2, 0.005)
    pel = mm.pelgrom_sigma_rel(uicm.gm_over_id(UNIT, 1e-4, 0.0), 64.0, avt, 0.005)
    assert mm.sigma_rel(law, 1e-4, 0.0, 64.0) == pytest.approx(pel, rel=1e-3)


def test_fits_recover_known_parameters():
    i_f = np.array([0.3, 3.0, 3.0, 30.0, 30.0, 150.0, 400.0])
    i_r = np.array([0.003, 0.03, 1.5, 0.3, 15.0, 1.5, 300.0])
    fitted = mm.fit_law(i_f, i_r, 64.0, mm.sigma_rel(LAW, i_f, i_r, 64.0))
    assert fitted.noi_term == pytest.approx(LAW.noi_term, rel=1e-6)
    assert fitted.b == pytest.approx(LAW.b, rel=1e-5)
    gm_id = uicm.gm_over_id(UNIT, i_f, i_r)
    avt, abeta = mm.fit_pelgrom(gm_id, 64.0, mm.pelgrom_sigma_rel(gm_id, 64.0, 4e-3, 0.006))
    assert (avt, abeta) == (pytest.approx(4e-3, rel=1e-6), pytest.approx(0.006, rel=1e-5))


# ---- the linear ladder -----------------------------------------------------------------------

def test_zero_mismatch_is_exactly_linear():
    for grouped in (0, 1, 2):
        sens = mm._sensitivity(grouped)
        assert np.allclose(sens.iout0, np.arange(256) / 256.0, atol=1e-12)
        iout = mm.iout_codes(sens, np.zeros(len(mm.Ladder(grouped).devices)))
        assert np.max(np.abs(mm.end_point_inl(iout))) < 1e-9
        assert np.max(np.abs(mm.dnl(iout))) < 1e-9
        # one common relative error in every unit scales the whole ladder: still linear
        common = mm.iout_codes(sens, np.full(len(mm.Ladder(grouped).devices), 0.02))
        assert np.max(np.abs(mm.end_point_inl(common))) < 1e-9


def test_grouped_switches_to_xb_sit_at_their_conducting_levels():
    """A 2x2 group acts as one unit of four times the area (Section 3.2): its sub-devices split the
    unit's level range, for the switches to xb too, whose inner nodes float at code 255."""
    ladder = mm.Ladder(3)
    i_s, i_d = ladder.levels(100.0, 5.0)
    level = {dev.name: (s, d) for dev, s, d in zip(ladder.devices, i_s, i_d)}
    for k in range(3):
        for part in ("p1", "p2", "q1", "q2"):
            assert level[f"SB{k}.{part}"] == pytest.approx(level[f"SO{k}.{part}"], rel=1e-12)
        assert level[f"SB{k}.p2"][1] == pytest.approx(5.0, rel=1e-12)
    # a ladder grouped in every section matches one of single units of four times the area
    grouped = mm.inl_dnl_sigma(mm.Point(UNIT, LAW, 2.0, 4.0, 10e-6, 0.2, 0.0, 8))
    flat = mm.inl_dnl_sigma(mm.Point(UNIT, LAW, 4.0, 8.0, 10e-6, 0.2, 0.0, 0))
    assert grouped["dnl_units"] == pytest.approx(flat["dnl_units"], rel=2e-3)
    assert grouped["inl_units"] == pytest.approx(flat["inl_units"], rel=2e-3)


def _planted(name, eps=0.01):
    ladder = mm.Ladder(0)
    errors = np.zeros(len(ladder.devices))
    errors[[dev.name for dev in ladder.devices].index(name)] = eps
    return mm.iout_codes(mm._sensitivity(0), errors)


def test_planted_msb_unit_error_gives_the_known_dnl():
    # V0 conducting eps more: the MSB leg takes Iin/2*(1 + eps/4), the rest Iin/2*(1 - eps/4),
    # so the step into 128 is (1/256 + 255*eps/1024)/LSB with LSB = (1 + eps/1020)/256.
    eps = 0.01
    iout = _planted("V0", eps)
    expected = (1.0 + 63.75 * eps) / (1.0 + eps / 1020.0) - 1.0
    assert mm.dnl(iout)[127] == pytest.approx(expected, rel=1e-6)  # 0.6375 LSB
    assert mm.end_point_inl(iout)[128] == pytest.approx((128 + 32 * eps) / (1 + eps / 1020) - 128, rel=1e-6)
    assert mm.dnl(_planted("V0", -eps))[127] == pytest.approx(-expected, rel=2e-3)


def test_planted_msb_switch_error_acts_only_above_the_carry():
    # SO0 conducts only for codes >= 128: codes below stay exact, the step into 128 gains 32*eps
    eps = 0.01
    iout = _planted("SO0", eps)
    assert np.allclose(iout[:128], np.arange(128) / 256.0, atol=1e-12)
    assert mm.dnl(iout)[127] == pytest.approx((1.0 + 32.0 * eps) / (1.0 + eps / 1020.0) - 1.0, rel=1e-6)


def test_line_offset_peaks_near_code_85_at_227e():
    sens = mm._sensitivity(0)
    inl = mm.end_point_inl(mm.iout_codes(sens, np.zeros(sens.s.shape[1]), 1e-4))
    assert int(np.argmax(np.abs(inl))) == 85
    assert abs(inl[85]) / 1e-4 == pytest.approx(227.5, abs=1.0)
    # xo raised in potential (lower level) takes less current: the INL there is negative
    assert inl[85] < 0


def test_uniform_unit_sigma_gives_the_known_inl_and_dnl_spread():
    point = mm.Point(UNIT, mm.Law(1e-12, 0.01), 1.0, 1.0, 10e-6, 0.2)  # sigma 1 % a device, any level
    sig = mm.inl_dnl_sigma(point)
    assert sig["inl_units"] == pytest.approx(0.5702, rel=2e-3)  # 57 sigma_u
    assert sig["dnl_units"] == pytest.approx(1.0413, rel=2e-3)  # 104 sigma_u
    mc = mm.monte_carlo(point, samples=4000, seed=3)
    assert mc["inl128_sigma"] == pytest.approx(0.5702, rel=0.06)
    assert mc["dnl128_sigma"] == pytest.approx(1.0413, rel=0.06)


def test_grouping_halves_the_top_sections_spread():
    # in weak inversion every device has the same sigma, and a 2x2 group has four of them
    point = mm.Point(UNIT, mm.Law(1e-12, 0.01), 1.0, 1.0, 10e-6, 0.2, grouped=1)
    ladder = mm.Ladder(1)
    sens = mm._sensitivity(1)
    top = [j for j, dev in enumerate(ladder.devices) if dev.name.startswith("V0.")]
    assert len(top) == 4
    one = np.zeros(len(ladder.devices))
    one[top] = 0.01  # all four of the V0 group 1 % high act as one unit 1 % high
    assert mm.dnl(mm.iout_codes(sens, one))[127] == pytest.approx(mm.dnl(_planted("V0"))[127], rel=1e-9)
    assert mm.inl_dnl_sigma(point)["dnl_units"] < 0.8 * mm.inl_dnl_sigma(
        mm.Point(UNIT, mm.Law(1e-12, 0.01), 1.0, 1.0, 10e-6, 0.2))["dnl_units"]


def test_worst_picks_the_largest_magnitude_in_either_order():
    values = np.array([0.1, -0.5, 0.3])
    assert mm.worst(values) == 0.5
    assert mm.worst(values[::-1]) == 0.5
    assert mm.worst(np.array([[0.2, -0.1], [0.05, 0.7]])).tolist() == [0.2, 0.7]
    assert mm.worst_of_runs(np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]), run=3).tolist() == [3.0, 6.0]
    assert mm.worst_of_runs(np.array([6.0, 5.0, 4.0, 3.0, 2.0, 1.0]), run=3).tolist() == [6.0, 3.0]


def test_missing_or_garbled_input_raises():
    ramp = np.arange(256) / 256.0
    bad = ramp.copy()
    bad[7] = np.nan
    for call in (lambda: mm.end_point_inl(bad), lambda: mm.dnl(bad), lambda: mm.end_point_inl(ramp[:200]),
                 lambda: mm.end_point_inl(np.array([])), lambda: mm.dnl(-ramp), lambda: mm.worst([]),
                 lambda: mm.worst([0.1, np.nan]), lambda: mm.worst_of_runs(np.ones(10), run=30),
                 lambda: mm.fit_law([], [], 64.0, []), lambda: mm.fit_law([1.0, 2.0], [0.1, 0.1], 64.0, [0.01, np.nan]),
                 lambda: mm.fit_pelgrom([30.0, 5.0], 64.0, [0.0, 0.01]), lambda: uicm.level(np.nan),
                 lambda: uicm.f_level(-1.0), lambda: mm.level_term(np.array([]), np.array([])),
                 lambda: mm.sigma_rel(LAW, 1.0, 0.1, 0.0), lambda: mm.Ladder(0).on(256),
                 lambda: mm.iout_codes(mm._sensitivity(0), np.zeros(3)),
                 lambda: uicm.fit_unit(8, 8, [0.5], [0.1], [0.3], [np.nan], 27.0)):
        with pytest.raises(ValueError):
            call()


# ---- stored charge ---------------------------------------------------------------------------

def test_transfer_with_no_channel_charge_is_the_input_node_pole(monkeypatch):
    monkeypatch.setattr(uicm, "CINV", 0.0)
    point = mm.Point(UNIT, LAW, 8.0, 8.0, 10e-6, 0.2)
    i_f, _ = point.levels()
    r_in = UNIT.phit / (2.0 * uicm.charge_q(i_f)) / (UNIT.isq * 8.0 / 8.0)  # dV0/dIin of the ladder
    r_par = r_in * 10e6 / (r_in + 10e6)
    result = mm.transfer(point, codes=(255,), cin=0.5e-12, freqs=np.logspace(5, 9, 81))[255]
    assert result["t"] == pytest.approx(0.5e-12 * r_par, rel=1e-4)
    assert result["f_3db"] == pytest.approx(1.0 / (2 * math.pi * 0.5e-12 * r_par), rel=0.02)
    held = mm.transfer(point, codes=(128,), c_vg=1e-9)[128]["t"]
    assert mm.transfer(point, codes=(128,), vg_drive="hiz", c_vg=1e-9)[128]["t"] == pytest.approx(held, rel=1e-3)


def test_transfer_charge_slows_and_hiz_gate_helps_at_full_scale():
    point = mm.Point(UNIT, LAW, 8.0, 8.0, 10e-6, 0.2)
    held = mm.transfer(point, codes=(255,))[255]
    hiz = mm.transfer(point, codes=(255,), vg_drive="hiz")[255]
    assert held["f_eq"] < 4e6 and hiz["f_eq"] > 1.5 * held["f_eq"]
    assert 0.0 < held["h_1mhz"] < hiz["h_1mhz"] < 1.0


# ---- the bench's own parsing -----------------------------------------------------------------

def test_unit_size_is_read_from_the_ladder(tmp_path):
    cell = tmp_path / "cells.spice"
    units = "".join(f"X{k} d{k} vg s{k} vss sg13_lv_nmos w=6u l=9u\n" for k in range(34))
    dummies = "X99 vss vss vss vss sg13_lv_nmos w=6u l=9u\n"   # a drawn ladder's dummy: not counted
    cell.write_text(".subckt other a b\nX1 a b a b sg13_lv_nmos w=1u l=1u\n.ends\n"
                    ".subckt hlw_ladder n0 xo xb vg vss\n" + units + dummies +
                    "XM0 n1 vg n0 vss sg13_lv_nmos w=6u l=9u   $ series\n.ends hlw_ladder\n")
    with pytest.raises(bench.BenchError, match="35 devices"):   # one more than the model's 34
        bench.unit_size(cell)
    cell.write_text(".subckt hlw_ladder n0 xo xb vg vss\n" + units + dummies + ".ends hlw_ladder\n")
    assert bench.unit_size(cell) == (6.0, 9.0)
    cell.write_text(".subckt hlw_ladder n0 vg vss\nXV0 a vg n0 vss sg13_lv_nmos w=6u l=9u\n"
                    "XV1 b vg n0 vss sg13_lv_nmos w=4u l=9u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.unit_size(cell)


def test_raw_reader_and_its_failures(tmp_path):
    raw = tmp_path / "r.raw"
    raw.write_text("Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\tv(v-sweep)\tvoltage\n\t1\ti(vd1)\tcurrent\nValues:\n 0\t0.2\n\t-1e-6\n 1\t0.3\n\t-2e-6\n")
    vectors = bench.read_raw(raw)
    assert vectors["v(v-sweep)"].tolist() == [0.2, 0.3]
    assert bench.current(vectors, "vd1", -1.0).tolist() == [1e-6, 2e-6]
    with pytest.raises(bench.BenchError):
        bench.current(vectors, "vd9")
    raw.write_text(raw.read_text()[:-8])
    with pytest.raises(bench.BenchError):
        bench.read_raw(raw)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
