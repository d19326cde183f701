"""Tests of hlw.ladder_bound: the front, the recorded scan's reader and the clamp's drop."""
import math

import pytest

from hlw import ladder_bound, mismatch


def rows(pairs):
    return [{"E": e, "M": m, "tag": k} for k, (e, m) in enumerate(pairs)]


def test_front_keeps_only_unbeaten_points_in_either_order():
    pts = rows([(1.0, 2.0), (2.0, 1.0), (3.0, 1.5), (0.5, 3.0), (2.5, 0.8)])
    for order in (pts, pts[::-1]):
        assert [(r["E"], r["M"]) for r in ladder_bound.front(order)] == [(0.5, 3.0), (1.0, 2.0), (2.0, 1.0), (2.5, 0.8)]


def test_load_reads_a_table_and_refuses_garbled_ones(tmp_path):
    good = tmp_path / "good.txt"
    values = [str(k + 1) for k in range(len(ladder_bound.COLUMNS))]
    good.write_text("# run\n" + "\t".join(ladder_bound.COLUMNS) + "\n" + "\t".join(values) + "\n")
    (row,) = ladder_bound.load(good)
    assert row["w"] == 1.0 and row["sigu2T"] == float(len(ladder_bound.COLUMNS))
    bad = tmp_path / "bad.txt"
    bad.write_text("# run\nw\tl\n1\t2\n")
    with pytest.raises(ValueError):
        ladder_bound.load(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# only a comment\n")
    with pytest.raises(ValueError):
        ladder_bound.load(empty)
    norows = tmp_path / "norows.txt"
    norows.write_text("\t".join(ladder_bound.COLUMNS) + "\n")
    with pytest.raises(ValueError):
        ladder_bound.load(norows)


def test_clamp_drop_holds_vg_at_its_limit():
    # 6.4u/12.8u at 10 uA, typical: vg 0.718 V (design notes), under 1.0 V: no clamp needed
    assert ladder_bound.dv_for_vg("typ", 6.4, 12.8, 10e-6, 1.0) == 0.2
    # the same unit at 20 uA against a 0.9 V limit needs a larger drop, and vg sits at the limit there
    dv = ladder_bound.dv_for_vg("typ", 6.4, 12.8, 20e-6, 0.9)
    assert 0.2 < dv < 0.34
    vg = mismatch.gate_levels(ladder_bound.point_at("typ", 6.4, 12.8, 20e-6, dv), ladder_bound.VX - dv)
    assert vg == pytest.approx(0.9, abs=1e-3)
    # a limit no drop can reach
    assert math.isinf(ladder_bound.dv_for_vg("typ", 1.0, 12.0, 20e-6, 0.5))
