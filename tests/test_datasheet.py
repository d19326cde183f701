"""The datasheet's records: a Gray staircase read back in code order, and failures on a missing or
garbled record (hlw.datasheet). No simulator is run."""
import numpy as np
import pytest

from hlw import datasheet


def _staircase(path, iout_of_code, points=3):
    gray = [k ^ (k >> 1) for k in range(256)]
    rows = []
    t = 0.0
    for k, c in enumerate(gray):
        for _ in range(points):
            rows.append((t, c, 0.0, iout_of_code(c), 1e-5 - iout_of_code(c), 1e-5))
            t += 1e-6
        if k < 255:
            rows.append((t, c, 0.5, 0.0, 0.0, 1e-5))   # an edge point, not on a plateau
            t += 1e-6
    with open(path, "w") as fh:
        fh.write("time code edge iout ioutb ipin\n")
        for r in rows:
            fh.write(" ".join(f"{v:.12e}" for v in r) + "\n")


def test_dc_codes_come_back_in_code_order(tmp_path):
    # unequal steps: code k reads k^1.01, so a reordering error shows
    _staircase(tmp_path / "dc.dat", lambda c: 1e-8 * c ** 1.01)
    got = datasheet.dc_codes(tmp_path)
    assert np.allclose(got, 1e-8 * np.arange(256) ** 1.01, rtol=1e-9)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(OSError):
        datasheet.dc_codes(tmp_path)
    (tmp_path / "dc.dat").write_text("time code edge iout ioutb ipin\n0 0 0 1e-9\n")
    with pytest.raises(ValueError):
        datasheet.dc_codes(tmp_path)
    # a staircase that skips a code is refused
    _staircase(tmp_path / "dc.dat", lambda c: 1e-8 * c)
    lines = (tmp_path / "dc.dat").read_text().splitlines()
    (tmp_path / "dc.dat").write_text("\n".join(lines[:1] + lines[5:]) + "\n")
    with pytest.raises(ValueError):
        datasheet.dc_codes(tmp_path)
    with pytest.raises(ValueError):
        datasheet.records(tmp_path, tmp_path / "out", "test")   # no dc samples at all
    bad = tmp_path / "bad.csv"
    bad.write_text("# x\na,b\n1,2,3\n")
    with pytest.raises(ValueError):
        datasheet._read(bad)
