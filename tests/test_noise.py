import math

import pytest

from ambef import noise
from ambef.measure import MeasureError

KT_27 = noise.BOLTZMANN * 300.15


def test_compute_term_alone():
    # a compute error of 8e-8 V^2 through k = 1/4 and OSR 128 is 1e-8 V^2 in band
    terms = noise.thermal_terms(8e-8, 1e-30, 1e30, 27.0)
    assert terms["compute"] == pytest.approx(1e-8, rel=1e-9)


def test_hold_enters_at_gain_two():
    terms = noise.thermal_terms(1e-30, 2e-9, 1e30, 27.0)
    assert terms["hold"] == pytest.approx(4 * 2e-9 / 8, rel=1e-9)


def test_capacitor_terms():
    cf = 3e-12
    terms = noise.thermal_terms(1e-30, 1e-30, cf, 27.0)
    assert terms["reset"] == pytest.approx(2 * KT_27 / cf / 8, rel=1e-9)
    assert terms["sampling"] == pytest.approx(2 * KT_27 * (cf / 2) / cf ** 2 / 8, rel=1e-9)
    assert terms["sampling"] == pytest.approx(terms["reset"] / 2, rel=1e-9)


def test_total_is_sum_and_grows_with_temperature():
    args = (4e-8, 3e-9, 3e-12)
    total = noise.thermal_inband_v2(*args, 27.0)
    assert total == pytest.approx(sum(noise.thermal_terms(*args, 27.0).values()))
    assert noise.thermal_inband_v2(*args, 70.0) > total
    assert noise.thermal_inband_v2(4e-8, 3e-9, 2.7e-12, 27.0) > total


def test_swapped_compute_and_hold_differ():
    assert not math.isclose(noise.thermal_inband_v2(4e-8, 3e-9, 3e-12, 27.0),
                            noise.thermal_inband_v2(3e-9, 4e-8, 3e-12, 27.0))


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan"), float("inf")])
def test_refuses_bad_noise(bad):
    with pytest.raises(MeasureError):
        noise.thermal_inband_v2(bad, 3e-9, 3e-12, 27.0)
    with pytest.raises(MeasureError):
        noise.thermal_inband_v2(4e-8, 3e-9, bad, 27.0)


def test_refuses_absurd_temperature():
    with pytest.raises(MeasureError):
        noise.thermal_inband_v2(4e-8, 3e-9, 3e-12, 27e6)
