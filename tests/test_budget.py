import pytest

from mekta import budget


def test_read_margin_of_known_spreads():
    # 150 mV against a 1 mV mean offset, sigmas 3 and 4 mV: 149 / 5
    found = {"dv_min_mean_mv": 150.0, "dv_min_sigma_mv": 3.0, "offset_mean_mv": 1.0, "offset_sigma_mv": 4.0}
    assert budget.read_margin(found) == pytest.approx(29.8)
    # a mean offset of either sign costs the same, since both polarities are read
    assert budget.read_margin(found | {"offset_mean_mv": -1.0}) == pytest.approx(29.8)
    assert budget.read_margin(found | {"dv_min_sigma_mv": 4.0, "offset_sigma_mv": 3.0}) == pytest.approx(29.8)


def test_needed_differential():
    assert budget.needed_mv(5.0, -2.0, 1.0) == pytest.approx(30 + 2 + 3)


def test_kt_c_noise_of_both_latch_nodes():
    assert budget.kt_c_noise(5e-15, 27) == pytest.approx(1.287e-3, rel=1e-3)
    assert budget.kt_c_noise(10e-15, 27) == pytest.approx(1.287e-3 / 2 ** 0.5, rel=1e-3)
