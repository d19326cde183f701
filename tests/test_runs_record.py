"""The run record's lines (hlw.runs_record): units, corners, a known folder, and failures."""
import pytest

from hlw import runs_record as rr


def test_units_from_the_names():
    assert rr.unit("t_settle_us_127_128") == "us"
    assert rr.unit("glitch_1us_fc_127_128") == "fC"
    assert rr.unit("peak_lsb_0_255") == "LSB"
    assert rr.unit("iout_vret_lo_half_v") == "V"
    assert rr.unit("vin_v_c255") == "V"
    assert rr.unit("im3_dbc") == "dBc"
    assert rr.unit("idd_ua") == "uA"
    assert rr.unit("err_c128") == "LSB"
    assert rr.unit("f1_mhz") == "MHz"
    assert rr.unit("count") == ""


def test_where_reads_the_run_folder():
    assert rr.where("typ_iin_2e-07") == "typ iin=2e-07"
    assert rr.where("slow_cold") == "slow_cold"
    assert rr.where("x_ss_hot_lov_iin_1e-05") == "x_ss_hot_lov iin=1e-05"


def _post(folder, bench, run, text):
    d = folder / "spec" / bench / run
    d.mkdir(parents=True)
    (d / "post.log").write_text(text)


def test_lines_of_a_folder(tmp_path):
    _post(tmp_path, "idd", "typ_iin_2e-07", "idd_ua = 30.8\n")
    _post(tmp_path, "idd", "typ_iin_1e-05", "idd_ua = 74.1\n")
    got = rr.lines(tmp_path, "signoff sim C idd", "abc1234")
    assert got == ["idd.idd_ua = 74.1 uA | typ iin=1e-05 | signoff sim C idd | abc1234",
                   "idd.idd_ua = 30.8 uA | typ iin=2e-07 | signoff sim C idd | abc1234"]


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        rr.lines(tmp_path, "cmd", "c")            # no post.log at all
    _post(tmp_path, "settle", "typ", "t_settle_us = 6.7\nerror: stab: no crossover\n")
    with pytest.raises(ValueError):
        rr.lines(tmp_path, "cmd", "c")
    empty = tmp_path / "e"
    _post(empty, "settle", "typ", "\n")
    with pytest.raises(ValueError):
        rr.lines(empty, "cmd", "c")
    assert rr.main(["x", "c", str(tmp_path / "nothing")]) == 1


def test_main_reads_the_command_beside_the_folder(tmp_path, capsys):
    run = tmp_path / "sht"
    _post(run, "two_tone", "fast_hot", "im3_dbc = -63.8\n")
    assert rr.main(["x", "c0ffee0", str(run)]) == 1      # no sht.cmd yet
    (tmp_path / "sht.cmd").write_text("signoff sim C two_tone --corner fast_hot\n")
    capsys.readouterr()
    assert rr.main(["x", "c0ffee0", str(run)]) == 0
    assert capsys.readouterr().out == ("two_tone.im3_dbc = -63.8 dBc | fast_hot | "
                                       "signoff sim C two_tone --corner fast_hot | c0ffee0\n")
