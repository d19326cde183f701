"""Known answers of layout/rules.py (LU.b and wide-line spacing) on GDS files written here."""
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
ACTIV, PSD, NWELL, M1, M2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def gds(path, shapes, cell="t"):
    c = gdstk.Cell(cell)
    for lay, (x0, y0, x1, y1) in shapes:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay[0], datatype=lay[1]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(path))
    return path


def rules(path, env=None):
    p = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "rules.py"), str(path)],
                       capture_output=True, text=True, env=env)
    return p.returncode, p.stdout + p.stderr


def figure(out, rule):
    m = re.search(rf"^{re.escape(rule)} .*?(?:worst|least space) ([\d.]+) um", out, re.M)
    return float(m[1]) if m else None


def tie(x0, y0):
    return [(ACTIV, (x0, y0, x0 + 1, y0 + 1)), (PSD, (x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1))]


def nplus(x_far, y0=0):
    """An N+ Activ box 1 um wide whose far edge is x_far um from the tie's edge at x = 1."""
    return [(ACTIV, (1 + x_far - 1, y0, 1 + x_far, y0 + 1))]


@pytest.mark.parametrize("far, rc", [(19, 0), (21, 1)])
def test_lu_b_tie_distance(tmp_path, far, rc):
    code, out = rules(gds(tmp_path / "t.gds", tie(0, 0) + nplus(far)))
    assert code == rc, out
    assert figure(out, "LU.b") == pytest.approx(far, abs=0.01)


def test_lu_b_ignores_activ_in_nwell(tmp_path):
    shapes = tie(0, 0) + nplus(30) + [(NWELL, (25, -1, 35, 2))]
    code, out = rules(gds(tmp_path / "t.gds", shapes))
    assert code == 0 and "nothing to check" in out, out


def test_lu_b_no_tie_fails(tmp_path):
    code, out = rules(gds(tmp_path / "t.gds", nplus(5)))
    assert code == 1 and "inf" in out, out


@pytest.mark.parametrize("order", [0, 1])
def test_lu_b_takes_the_worst_in_either_order(tmp_path, order):
    a, b = nplus(19, y0=0), nplus(21, y0=0.5)
    code, out = rules(gds(tmp_path / "t.gds", tie(0, 0) + (a + b if order else b + a)))
    assert code == 1 and figure(out, "LU.b") == pytest.approx(21, abs=0.02), out


def m2_pair(y, space, width=0.5, run=3.0):
    return [(M2, (0, y, run, y + width)), (M2, (0, y + width + space, run, y + 2 * width + space))]


@pytest.mark.parametrize("space, rc", [(0.23, 1), (0.25, 0)])
def test_wide_metal2_space(tmp_path, space, rc):
    code, out = rules(gds(tmp_path / "t.gds", m2_pair(0, space)))
    assert code == rc, out
    assert figure(out, "M2.e") == pytest.approx(space, abs=1e-3)


def test_narrow_metal2_or_short_run_is_not_held_to_the_wide_space(tmp_path):
    shapes = m2_pair(0, 0.22, width=0.3) + m2_pair(5, 0.22, run=0.9)
    code, out = rules(gds(tmp_path / "t.gds", shapes))
    assert code == 0, out


@pytest.mark.parametrize("order", [0, 1])
def test_wide_space_takes_the_worst_in_either_order(tmp_path, order):
    a, b = m2_pair(0, 0.25), m2_pair(5, 0.23)
    code, out = rules(gds(tmp_path / "t.gds", a + b if order else b + a))
    assert code == 1 and figure(out, "M2.e") == pytest.approx(0.23, abs=1e-3), out


def test_wide_metal1_space(tmp_path):
    shapes = [(M1, (0, 0, 3, 0.4)), (M1, (0, 0.61, 3, 0.8))]
    code, out = rules(gds(tmp_path / "t.gds", shapes))
    assert code == 1 and figure(out, "M1.e") == pytest.approx(0.21, abs=1e-3), out


def test_missing_or_garbled_input_fails(tmp_path):
    code, out = rules(tmp_path / "none.gds")
    assert code == 2 and "no such file" in out
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 3)
    code, out = rules(bad)
    assert code == 2, out


def test_layer_table_it_cannot_read_fails(tmp_path):
    path = gds(tmp_path / "t.gds", tie(0, 0))
    table = tmp_path / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    table.parent.mkdir(parents=True)
    table.write_text("activ_drw = get_polygons(1, 0)\n")
    code, out = rules(path, env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert code == 2 and "psd_drw" in out, out


@pytest.mark.parametrize("space, rc", [(4.9, 1), (5.1, 0)])
def test_wide_topmetal2_space(tmp_path, space, rc):
    tm2 = (134, 0)
    shapes = [(tm2, (0, 0, 60, 6)), (tm2, (0, 6 + space, 60, 8 + space))]
    code, out = rules(gds(tmp_path / "t.gds", shapes))
    assert code == rc and figure(out, "TM2.bR") == pytest.approx(space, abs=1e-3), out
