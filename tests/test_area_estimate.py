"""The area estimate's device footprints (hlw.area_estimate): known answers and failures."""
import pytest

from hlw import area_estimate as ae


def test_device_footprints():
    assert ae.device_area("XM1 d g s b sg13_lv_nmos w=4u l=2u") == pytest.approx((4 + 0.6) * (2.6 + 0.6))
    # four fingers of 10 um: W/ng per finger, lengths side by side
    assert ae.device_area("XM2 d g s b sg13_lv_pmos w=40u l=0.5u ng=4") == pytest.approx((10 + 0.6) * (4 * 1.1 + 0.6))
    assert ae.device_area("XC a b cap_cmim w=10u l=20u") == pytest.approx(11.2 * 21.2)
    assert ae.device_area("XR a b vss rhigh w=0.5u l=100u") == pytest.approx(1.3 * 101.0)
    assert ae.device_area("XR a b vss rsil w=0.5u l=900u") == pytest.approx(1.3 * 901.0)
    assert ae.device_area("XR a b vss rppd w=1u l=120u") == pytest.approx(1.8 * 121.0)
    assert ae.device_area("XQ c b e pnpMPA a=2p p=6u") == ae.PNP_UM2
    assert ae.device_area("xsub a b hlw_driver") is None


def test_missing_size_fails():
    with pytest.raises(ValueError):
        ae.device_area("XM1 d g s b sg13_lv_nmos l=2u")


def test_the_cell_is_estimated_without_the_drawn_ladder():
    areas = ae.block_areas()
    assert "hlw_ladder" not in areas
    assert {"hlw_conveyor", "hlw_regulator", "hlw_bias", "hlw_driver", "hlw_gatedrive"} <= set(areas)
    with pytest.raises(ValueError):
        ae.block_areas("no_such_cell")
